* noise
.include ../../../cells.spice
vdd vdd 0 1.2
vin in 0 dc 0.6 ac 1
xinverter in out vdd 0 inverter
.control
noise v(out) vin dec 10 1k 1g
.endc
.end
