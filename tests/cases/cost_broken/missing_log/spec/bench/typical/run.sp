* missing log
.include ../../../../cells.spice
xbuffer in out vdd 0 buffer
.control
tran 100p 1u
.endc
.end
