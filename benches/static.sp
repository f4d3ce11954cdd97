* Leywake static harness: enabled, boost off, idle CDAC

vavdd AVDD 0 DC {vdd} AC 1
vdvdd DVDD 0 {dvdd}
ven en_src 0 {dvdd}
ren en_src EN 1k
rbst 0 BOOST 1k
xdut AVDD 0 DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF leywake

* hold the idle CDAC's top plate, which has no other DC path
.param idle_samp_start=1.2

* start the operating point in the live state, not the zero-current one
* ngspice's default limits apply. A run whose operating point falls back to a
* transient fails (benches.measure oplog), because the transient can end in a
* state that is not the DC solution.
.nodeset v(xdut.vbg)=1.2 v(xdut.g)=2.2 v(xdut.pb)={vdd-0.9} v(vref)=1.2
.nodeset v(xdut.xstart.low)=0 v(xdut.xstart.lowb)={vdd} v(xdut.alive_hv)={vdd} v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0
.nodeset v(xdut.boost_hv)=0 v(xdut.boostb_hv)={vdd}

* start c1 and c2 near the cascodes' sources
.nodeset v(xdut.xcore.c1)=1.21 v(xdut.xcore.c2)=1.21 v(xdut.n1)={vdd-0.8} v(xdut.n2)={vdd-0.8}

* start the amplifier near its working point
* o1 and the folded branches are high impedance, and Newton steps from zero
* throw them far off, so the iteration fails without these.
.nodeset v(xdut.o1)={vdd-1.5} v(xdut.xamp.f1)={vdd-0.33} v(xdut.xamp.f2)={vdd-0.33} v(xdut.xamp.fr)={vdd-0.33} v(xdut.xamp.pc)={vdd-1.4}
.nodeset v(xdut.xamp.d)=1.25 v(xdut.xamp.dl)=0.9 v(xdut.xamp.b1)=0.4 v(xdut.xamp.b2)=0.4 v(xdut.xamp.s5)={vdd-0.04}
.nodeset v(xdut.xamp.s1)={vdd-1.95} v(xdut.xamp.s2)={vdd-1.95} v(xdut.xamp.tail)={vdd-2.1} v(xdut.xamp.nb)=0.79
.nodeset v(xdut.xstart.nref)={vdd-0.5} v(xdut.xstart.sd)=0.9 v(xdut.xstart.dt)={vdd-1.55}

* start the buffer's x, which follows VREF and not vdd
.nodeset v(xdut.bx)=2.0
