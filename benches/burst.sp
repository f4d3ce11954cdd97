Leywake conversion burst after wake-up

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp

* EN rises 3 us after the AVDD ramp, once every node has settled
ven en_src 0 PWL(0 0 8u 0 8.005u {dvdd})
ren en_src EN 1k

* run the clock from just before EN until READY has risen at every corner
.param clk_start=7.5u clk_pulses=100

* three conversions from 20 us, then 8 us idle for the static value
.include burst_gates.sp
xcdac VREF 0 top samp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac

.control
set wr_singlescale
set wr_vecnames
tran 1n 58u 0 20n uic
wrdata burst.txt v(en) v(ready) v(vref) i(vavdd) i(vdvdd)
.endc
.end
