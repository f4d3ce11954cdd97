Leywake model fit: supply current with EN low, after every node has settled

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp
.include cdac_idle.sp
.param idle_samp_start=0

* supplies from zero as in the wake, EN and BOOST low, mid trim code
* A failed operating point falls back to a transient that can leave a latch between its states, so
* the current comes from a transient of 1 ms, as in the off bench.
vavdd AVDD 0 PWL(0 0 1u 0 5u {vdd})
vdvdd DVDD 0 PWL(0 0 2u {dvdd})
ren 0 EN 1k
rbst 0 BOOST 1k
rtr0 0 TRIM0 1k
rtr1 0 TRIM1 1k
rtr2 0 TRIM2 1k
vtr3 tr3_src 0 PWL(0 0 2u {dvdd})
rtr3 tr3_src TRIM3 1k
xdut AVDD 0 DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF leywake

.control
tran 10n 1m 0 1u uic
meas tran avdd_a avg i(vavdd) from=0.9m to=1m
meas tran dvdd_a avg i(vdvdd) from=0.9m to=1m
let idd_off_a = -(avdd_a + dvdd_a)
echo "off_idd_a = $&idd_off_a"
.endc
.end
