Leywake second boost and AVDD step

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp
.include cdac_idle.sp

* clock stopped, except from the first EN to the second READY in the second boost case
.include enable.sp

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
