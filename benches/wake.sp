Leywake wake-up from all nodes at zero

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp
.include cdac_idle.sp

* EN rises 3 us after the AVDD ramp, once every node has settled
ven en_src 0 PWL(0 0 8u 0 8.005u {dvdd})
ren en_src EN 1k

* run the clock from just before EN until READY has risen at every corner
* The sequencer holds its outputs without a clock, and the stopped clock lets the
* time step grow while VREF settles.
.param clk_start=7.5u clk_pulses=100

.control
set wr_singlescale
set wr_vecnames
tran 1n 24u 0 50n uic

* VCE of Q1, of Q2 and of the dummies, whose collector and base are dd
let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
let vce3 = v(xdut.dd)
wrdata wake.txt v(en) v(ready) v(boost) v(vref) v(xdut.vbg) vce1 vce2 vce3
.endc
.end
