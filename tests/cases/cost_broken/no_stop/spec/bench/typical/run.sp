* tran without a stop time
.include ../../../../cells.spice
xbuffer in out vdd 0 buffer
.control
tran 100p
.endc
.end
