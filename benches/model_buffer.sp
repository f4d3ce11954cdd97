Leywake model fit: boost and buffer onto 100 pF, driven from the reference's nodes

* The command sets vbg_level, g_level and pb_level from the reference's own run at the same corner.
.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp
.include cdac_idle.sp

* the idle CDAC's sample switch closes with the supplies, from zero
.param idle_samp_start=0

* events: a long boost, then charge given to VREF, then EN low
.param en_on=2u boost_off=6u give_at=8u give=8p charge_time=1n en_off=9u

* supplies from zero, one AVDD source for each block so that each current reads apart
vavdd AVDD 0 PWL(0 0 1u {vdd})
vavdd_buf AVDD_BUF 0 PWL(0 0 1u {vdd})
vavdd_bst AVDD_BST 0 PWL(0 0 1u {vdd})
vdvdd DVDD 0 {dvdd}

* the reference's nodes, at their settled levels while EN is high and held as the bias holds them while it is low
vvbg vbg 0 PWL(0 0 {en_on} 0 {en_on+10n} {vbg_level} {en_off} {vbg_level} {en_off+10n} 0)
vg g 0 PWL(0 0 {en_on} 0 {en_on+10n} {g_level} {en_off} {g_level} {en_off+10n} 0)
vpb pb 0 PWL(0 0 1u {vdd} {en_on} {vdd} {en_on+10n} {pb_level} {en_off} {pb_level} {en_off+10n} {vdd})

* EN and BOOST through 1 kOhm and the shifters, the boost from EN on
ven en_src 0 PWL(0 0 {en_on} 0 {en_on+5n} {dvdd} {en_off} {dvdd} {en_off+5n} 0)
ren en_src EN 1k
vbst bst_src 0 PWL(0 0 {en_on} 0 {en_on+5n} {dvdd} {boost_off} {dvdd} {boost_off+5n} 0)
rbst bst_src BOOST 1k
xen  DVDD AVDD 0 EN en_hv enb_hv leywake_shifter_up
xbst DVDD AVDD 0 BOOST boost_hv boostb_hv leywake_shifter_up

* buffer, boost and decoupling as the top level wires them
xbuf   AVDD_BUF 0 en_hv enb_hv boost_hv boostb_hv pb vbg g VREF VREF bx bx leywake_buffer
xboost AVDD_BST 0 boost_hv g VREF leywake_boost
xdecap VREF 0 leywake_decap
cw_vref VREF 0 50f

* the charge given, read through vmeter
vmeter VREF load 0
iload load 0 PWL(0 0 {give_at} 0 {give_at+0.1n} {-give/charge_time} {give_at+charge_time} {-give/charge_time}
+ {give_at+charge_time+0.1n} 0)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 10u 0 10n uic
wrdata buffer.txt v(en) v(boost) v(vref) i(vmeter) i(vavdd_buf) i(vavdd_bst)
.endc
.end
