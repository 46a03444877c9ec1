* trim search
.include "../../../../cells.spice"
vdd vdd 0 1.2
xinverter in out vdd 0 inverter
.end
