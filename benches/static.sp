* Leywake static harness: enabled, boost off, idle CDAC

vavdd AVDD 0 DC {vdd} AC 1
vdvdd DVDD 0 {dvdd}
ven en_src 0 {dvdd}
ren en_src EN 1k
rbst 0 BOOST 1k
xdut AVDD 0 DVDD EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 ALIVE VREF leywake

* hold the idle CDAC's top plate, which has no other DC path
.param idle_samp_start=1.2

* Give every node 1 TOhm to ground. The amplifier's degeneration network and
* the Miller node's zero resistor float while Newton iteration has the tail or
* the pair off, and the singular matrix sends ngspice to its transient fallback.
.option rshunt=1e12

* start the operating point in the live state, not the zero-current one
* The cascodes isolate the Brokaw collectors and emitters from the rest of the
* loop, so these nodes need their own node sets, or Newton iteration starts the
* core in its zero-current state and ngspice falls back to a transient.
.nodeset v(xdut.xcore.c1)=1.2 v(xdut.xcore.c2)=1.2 v(xdut.xcore.vb)=1.04 v(xdut.xcore.e)=0.33 v(xdut.xcore.e2)=0.37
.nodeset v(xdut.vbg)=1.2 v(xdut.g)=2.2 v(xdut.pb)={vdd-1.2} v(vref)=1.2
.nodeset v(xdut.xstart.kickb)={vdd} v(xdut.alive_hv)={vdd} v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0
.nodeset v(xdut.boost_hv)=0 v(xdut.boostb_hv)={vdd}
.nodeset v(xdut.xstart.done)={vdd} v(xdut.xstart.doneb)=0 v(xdut.xstart.u)={vdd} v(xdut.xstart.ub)=0

* hold every start-up node at its rail, where the finished start-up leaves it
.nodeset v(xdut.xstart.hs)=0 v(xdut.xstart.k1)={vdd} v(xdut.xstart.kick)=0 v(xdut.xstart.kx)=0 v(xdut.xstart.ky)=0 v(xdut.xstart.oc)={vdd} v(xdut.xstart.oc1)={vdd} v(xdut.xstart.q1)=0 v(xdut.xstart.q2)=0 v(xdut.xstart.ramp)=0 v(xdut.xstart.rck_3)=0 v(xdut.xstart.sn)=0 v(xdut.xstart.sp)={vdd} v(xdut.xstart.steady)={vdd} v(xdut.xstart.stop)=0 v(xdut.xstart.stopb)={vdd} v(xdut.xstart.sx)=0 v(xdut.xstart.v1)={vdd} v(xdut.xstart.v2)={vdd}
