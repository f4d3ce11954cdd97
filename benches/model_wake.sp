Leywake model comparison: whole-circuit wake-up from all nodes at zero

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
.param clk_start=7.5u clk_pulses=100

.control
set wr_singlescale
set wr_vecnames
tran 1n 24u 0 50n uic
wrdata model_wake.txt v(en) v(clk) v(alive) v(boost) v(ready) v(vref) v(xdut.vbg)
.endc
.end
