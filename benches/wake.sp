Leywake wake-up from all nodes at zero

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp
.include cdac_idle.sp

* EN rises 7 us after the AVDD ramp, once every node has settled
ven en_src 0 PWL(0 0 12u 0 12.005u {dvdd})
ren en_src EN 1k

.control
set wr_singlescale
set wr_vecnames
tran 1n 46u 0 5n uic
* vce1 covers Q1 and the 56 dummies, vce2 covers Q2: every npn13G2 of the core
let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.e)
let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
wrdata wake.txt v(en) v(ready) v(boost) v(vref) v(xdut.vbg) vce1 vce2
.endc
.end
