* a run whose include named the sign-off's temporary copy of the project, deleted since
.include /var/tmp/signoff-gone/main/tests/cases/cost_moved/cells.spice
xbuffer in out vdd 0 moved_buffer
.control
tran 100p 2u
.endc
.end
