Leywake supply rejection at DC

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp
.include static.sp
.include cdac_idle.sp

* mid trim code
rtr0 0 TRIM0 1k
rtr1 0 TRIM1 1k
rtr2 0 TRIM2 1k
vtr3 tr3_src 0 {dvdd}
rtr3 tr3_src TRIM3 1k

.control
let g_headroom_v = 0
let vref_v = 0
op
let g_headroom_v = v(avdd) - v(xdut.g)
let vref_v = v(vref)
ac dec 10 1 10meg
wrdata psrr.txt vdb(vref)
meas ac gain_dc_db find vdb(vref) at=1
meas ac gain_100k_db find vdb(vref) at=100k
let psrr_dc_db = -gain_dc_db
let psrr_100k_db = -gain_100k_db
echo "vref_v = $&vref_v"
echo "g_headroom_v = $&g_headroom_v"
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_100k_db = $&psrr_100k_db"
.endc
.end
