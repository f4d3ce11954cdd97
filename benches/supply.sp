Leywake second boost and AVDD step

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp
.include cdac_idle.sp

* clock stopped, except in the second boost
.param clk_start=1 clk_pulses=1

* EN rises at en_on, falls at en_off and rises again at en_again
.param en_on=8u en_off=1 en_again=2
ven en_src 0 PWL(0 0 {en_on} 0 {en_on+5n} {dvdd} {en_off} {dvdd} {en_off+5n} 0 {en_again} 0 {en_again+5n} {dvdd})
ren en_src EN 1k

.control
set wr_singlescale
set wr_vecnames

* a second boost onto a charged VREF: EN raised again 1 us after falling, clock running
alterparam en_on=8u
alterparam en_off=20u
alterparam en_again=21u
alterparam avdd_start=1u
alterparam avdd_ramp=4u
alterparam clk_start=7.5u
alterparam clk_pulses=200
reset
tran 1n 30u 0 50n uic
wrdata reboost.txt v(avdd) v(en) v(boost) v(vref) v(xdut.vbg)

* AVDD stepping from 2.7 to 3.6 V in 100 ns while enabled
alterparam en_off=1
alterparam en_again=2
alterparam clk_start=1
alterparam clk_pulses=1
alterparam avdd_first=2.7
alterparam avdd_second=3.6
alterparam avdd_step_at=20u
reset
tran 1n 26u 0 50n uic
wrdata step.txt v(avdd) v(en) v(vref) v(xdut.vbg)
.endc
.end
