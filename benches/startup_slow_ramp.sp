Leywake start-up on the 1 ms ramp

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp
.include cdac_idle.sp

* no clock: the start-up alone is judged
.include enable.sp

.control
set wr_singlescale
set wr_vecnames

* EN after the ramp, the reference for the core's on level
tran 1n 14u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_en_after_ramp.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN high through a 1 ms ramp, where the loop once held a second low state
alterparam en_on=2u
alterparam avdd_start=3u
alterparam avdd_ramp=1m
reset
tran 10n 1.01m 0 1u uic
let icore = v(xdut.xcore.e)
wrdata startup_ramp_1ms.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)
.endc
.end
