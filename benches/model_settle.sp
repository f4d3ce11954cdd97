Leywake model fit: vbg's start-up ring from all nodes at zero, boost held on

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp
.include cdac_idle.sp

* the idle CDAC's sample switch closes with the supplies, from zero
.param idle_samp_start=0

* supplies from zero as in the wake, EN 3 us after the AVDD ramp
vavdd AVDD 0 PWL(0 0 1u 0 5u {vdd})
vdvdd DVDD 0 PWL(0 0 2u {dvdd})
ven en_src 0 PWL(0 0 8u 0 8.005u {dvdd})
ren en_src EN 1k

* Hold BOOST high with DVDD to keep the buffer from slewing VREF from zero, because the slew's overshoot
* kicks vbg while it still rings.
vbst bst_src 0 PWL(0 0 2u {dvdd})
rbst bst_src BOOST 1k

* mid trim code
vtr3 tr3_src 0 PWL(0 0 2u {dvdd})
rtr3 tr3_src TRIM3 1k
rtr2 0 TRIM2 1k
rtr1 0 TRIM1 1k
rtr0 0 TRIM0 1k

xdut AVDD 0 DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF leywake

.control
set wr_singlescale
set wr_vecnames
tran 1n 16u 0 50n uic
wrdata settle.txt v(en) v(xdut.vbg)
.endc
.end
