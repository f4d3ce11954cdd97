Leywake model fit: VREF against charge drawn and a steady load, from the operating point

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

* the largest charge of a SAR trial drawn in 1 ns, then a steady load
.param draw_at=0.5u draw=7.7p charge_time=1n load_at=4u load_end=6u load=20u
vmeter VREF load 0
iload load 0 PWL(0 0 {draw_at} 0 {draw_at+0.1n} {draw/charge_time} {draw_at+charge_time} {draw/charge_time}
+ {draw_at+charge_time+0.1n} 0 {load_at} 0 {load_at+10n} {load} {load_end} {load} {load_end+10n} 0)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 7u 0 10n
wrdata load.txt v(vref) i(vmeter) v(xdut.vbg)
.endc
.end
