* an include into a deleted copy of the project whose file is under no path of the project
.include /var/tmp/signoff-gone/main/benches/no_such_model.spice
xbuffer in out vdd 0 buffer
.control
tran 100p 1u
.endc
.end
