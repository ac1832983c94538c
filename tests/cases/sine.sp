* generator of sine.wrdata for the measure tests, run in tests/cases as ngspice -b sine.sp
va a 0 sin(0 1 1g)
vb b 0 sin(0.9 0.3 1g 0 0 90)
ra a 0 1k
rb b 0 1k
.control
set wr_vecnames
set wr_singlescale
tran 25p 3n 0 25p
wrdata sine.wrdata v(a) v(b)
.endc
.end
