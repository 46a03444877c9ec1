* mosfet title line, not a device
.include ../../../cells.spice
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 0 100p 100p 1n 2n)
xbuffer in out vdd 0 buffer
xinverter out out2 vdd 0 inverter
mextra out2 in 0 0 nmos_model w=1u l=1u
.control
tran 100p 2u
meas tran late find v(out) at=1u
.endc
.end
