Leywake model fit: static VREF against trim code, temperature and AVDD

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp
.include static.sp
.include cdac_idle.sp

* trim pins from one swept code, rounded because a sweep lands just off each integer
vcode code 0 8
btr0 tr0_src 0 V = {dvdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
btr1 tr1_src 0 V = {dvdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btr2 tr2_src 0 V = {dvdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btr3 tr3_src 0 V = {dvdd} * floor((v(code) + 0.5) / 8)
rtr0 tr0_src TRIM0 1k
rtr1 tr1_src TRIM1 1k
rtr2 tr2_src TRIM2 1k
rtr3 tr3_src TRIM3 1k

* one unit of the CDAC fixture, for the charge that the model's bursts draw
vunit unit 0 DC 0 AC 1
xunit unit 0 cap_cmim w=3.6u l=3.6u

.control
set wr_singlescale
set wr_vecnames

* operating point and DC supply rejection at the corner, mid code
op
let vref_v = v(vref)
let idd_on_a = -(i(vavdd) + i(vdvdd))
let vbg_v = v(xdut.vbg)
echo "static_vref_v = $&vref_v"
echo "static_vbg_v = $&vbg_v"
echo "static_idd_on_a = $&idd_on_a"
ac lin 1 1 1
let slope = real(v(vref))
let unit_f = abs(imag(i(vunit))) / (2 * pi)
echo "static_supply_slope = $&slope"
echo "static_unit_capacitance_f = $&unit_f"

* every code at the corner, swept out from the mid code, where the node sets hold
dc vcode 8 15 1
wrdata static_codes_up.txt v(vref)
dc vcode 8 0 -1
wrdata static_codes_down.txt v(vref)

* temperature alone at the mid code and at the top code
* A temperature step much above 7 C near -40 C can lose the operating point.
dc temp 27 -40 -6.7
wrdata static_cold_8.txt v(vref)
dc temp 27 105 6.5
wrdata static_hot_8.txt v(vref)
alter vcode dc = 15
dc temp 27 -40 -6.7
wrdata static_cold_15.txt v(vref)
dc temp 27 105 6.5
wrdata static_hot_15.txt v(vref)

.endc
.end
