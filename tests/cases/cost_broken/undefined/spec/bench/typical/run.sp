* undefined subcircuit
.include ../../../../cells.spice
xbuffer in out vdd 0 bufer
.control
tran 100p 1u
.endc
.end
