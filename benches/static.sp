* Leywake static harness: enabled, boost off, idle CDAC

vavdd AVDD 0 DC {vdd} AC 1
vdvdd DVDD 0 {dvdd}
ven en_src 0 {dvdd}
ren en_src EN 1k
rbst 0 BOOST 1k
xdut AVDD 0 DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF leywake

* hold the idle CDAC's top plate, which has no other DC path
.param idle_samp_start=1.2

* Allow Newton iteration many steps. The reference loop's gain makes it slow to
* converge from node sets, and a run that falls back to a transient operating
* point fails (benches.measure oplog).
.option itl1=3000 itl2=3000

* start the operating point in the live state, not the zero-current one
.nodeset v(xdut.vbg)=1.2 v(xdut.g)=2.2 v(xdut.pb)={vdd-1.2} v(vref)=1.2
.nodeset v(xdut.xstart.kickb)={vdd} v(xdut.alive_hv)={vdd} v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0
.nodeset v(xdut.boost_hv)=0 v(xdut.boostb_hv)={vdd}
.nodeset v(xdut.xstart.done)={vdd} v(xdut.xstart.doneb)=0 v(xdut.xstart.u)={vdd} v(xdut.xstart.ub)=0
