rc pole driven by a sine
* ----------------------------------------------------------------------
* rc_sine.sp  50 ohm and 1 pF pole, transient and ac
* ----------------------------------------------------------------------

* The 1 GHz sine starts at 30 degrees of sin(), which is -60 degrees of
* cos(). The transient step of 1/30 ns prints inexactly in wrdata.
V1 src 0 dc 0 ac 1 sin(0.1 0.2 1e9 0 0 30)
R1 src out 50
C1 out 0   1p

.control
set wr_singlescale
set wr_vecnames
tran 33.333333333333p 30n 0 10p
linearize v(src) v(out)
let vs = v(src)
let vout = v(out)
wrdata tran.data vs vout
ac dec 20 1e8 1e11
let h = v(out)/v(src)
wrdata ac.data h
.endc

.end
