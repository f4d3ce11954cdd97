Leywake conversion burst after wake-up

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include ../rtl/leywake_sequencer_cosim.sp
.include cdac.sp
.include harness.sp

* EN rises 7 us after the AVDD ramp, once every node has settled
ven en_src 0 PWL(0 0 12u 0 12.005u {dvdd})
ren en_src EN 1k

* three conversions from 20 us, then 20 us idle for the static value
.include burst_gates.sp
xcdac VREF 0 top samp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 cdac

.control
set wr_singlescale
set wr_vecnames
tran 1n 70u 0 5n uic
wrdata burst.txt v(en) v(ready) v(vref) i(vavdd) i(vdvdd)
.endc
.end
