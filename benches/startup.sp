Leywake start-up cases

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp
.include cdac_idle.sp

* no clock: the start-up alone is judged
.include enable.sp

* force the core monitor to its core-up state in the first half of the AVDD ramp, for the last case
.param force=0
vforce force_window 0 PWL(0 0 {avdd_start} 0 {avdd_start+1n} {force} {avdd_start+avdd_ramp/2} {force} {avdd_start+avdd_ramp/2+1n} 0)
bforce xdut.xstart.low 0 I = v(force_window) * v(xdut.xstart.low) / 10k

.control
set wr_singlescale
set wr_vecnames

* EN after the ramp
tran 1n 14u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_en_after_ramp.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN raised again 1 us after falling
alterparam en_off=12u
alterparam en_again=13u
reset
tran 1n 18u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_en_again.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN high through a 1 us ramp
alterparam en_on=2u
alterparam en_off=1
alterparam en_again=2
alterparam avdd_start=3u
alterparam avdd_ramp=1u
reset
tran 1n 10u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_ramp_1us.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN high through 2 us and 4 us ramps, near the first stage's old slew limit
alterparam avdd_ramp=2u
reset
tran 1n 11u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_ramp_2us.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)
alterparam avdd_ramp=4u
reset
tran 1n 13u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_ramp_4us.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN high through a 1 ms ramp
alterparam avdd_ramp=1m
reset
tran 10n 1.01m 0 1u uic
let icore = v(xdut.xcore.e)
wrdata startup_ramp_1ms.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN high through a 1 us ramp with the monitor forced to core-up
alterparam avdd_ramp=1u
alterparam force=1
reset
tran 1n 10u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_ramp_forced_up.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)

* EN high through an AVDD dip to 0.8 V for 20 us, back over 50 us
alterparam force=0
alterparam avdd_ramp=4u
alterparam avdd_step_at=20u
alterparam dip_at=25u
reset
tran 1n 110u 0 50n uic
let icore = v(xdut.xcore.e)
wrdata startup_dip.txt v(avdd) v(en) icore v(vref) v(xdut.vbg) v(xdut.alive_hv)
.endc
.end
