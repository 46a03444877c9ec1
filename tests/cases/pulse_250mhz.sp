* wrdata test records

* 250 MHz clock at 30 percent duty and its complement
va a 0 pulse(0 1.2 1n 100p 100p 1.1n 4n)
vb b 0 pulse(1.2 0 1n 100p 100p 1.1n 4n)
ra a 0 1k
rb b 0 1k

.control
set num_threads=1
tran 0.1n 13n

* pairs of time and value
wrdata pulse_250mhz.txt v(a) v(b)

* one time column and a names line
set wr_singlescale
set wr_vecnames
wrdata pulse_250mhz_named.txt v(a) v(b)
.endc

.end
