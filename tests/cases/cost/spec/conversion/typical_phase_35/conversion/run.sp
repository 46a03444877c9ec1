* conversion
.include "../../../../cells.spice"
.model control d_cosim simulation="logic.so"
vdd vdd 0 1.2
xbuffer in out vdd 0 buffer
.control
stop when time > 1n when d_done > 0.5
tran 100p 1.54e-05
let reached = time[length(time) - 1]
print reached
.endc
.end
