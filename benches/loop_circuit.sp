* Leywake loop benches: the blocks as the top level wires them, with a probe in each loop
* The including deck sets vdd, dvdd, load and boosting, and alters the probes' AC levels.

* AVDD ramps in 1 us only in a transient with uic; the operating point takes the DC value
vavdd AVDD 0 DC {vdd} PWL(0 0 1u {vdd})
vdvdd DVDD 0 {dvdd}
ven en_src 0 {dvdd}
ren en_src EN 1k
vbst bst_src 0 {dvdd*boosting}
rbst bst_src BOOST 1k
rtr0 0 TRIM0 1k
rtr1 0 TRIM1 1k
rtr2 0 TRIM2 1k
vtr3 tr3_src 0 {dvdd}
rtr3 tr3_src TRIM3 1k

* the blocks
xen  DVDD AVDD 0 EN en_hv enb_hv leywake_shifter_up
xbst DVDD AVDD 0 BOOST boost_hv boostb_hv leywake_shifter_up
xtr0 DVDD AVDD 0 TRIM0 trim0_hv short0 leywake_shifter_up
xtr1 DVDD AVDD 0 TRIM1 trim1_hv short1 leywake_shifter_up
xtr2 DVDD AVDD 0 TRIM2 trim2_hv short2 leywake_shifter_up
xtr3 DVDD AVDD 0 TRIM3 trim3_hv short3 leywake_shifter_up
xwrap  AVDD 0 vbg g n1 n2 short0 short1 short2 short3 dd loop_core
xamp   AVDD 0 en_hv enb_hv pb n1 n2 o1 vbg_amp leywake_amp
xbias  AVDD 0 en_hv enb_hv g pb dd leywake_bias
xstart AVDD 0 en_hv enb_hv g o1 n2 alive_hv leywake_startup
xbuf   AVDD 0 en_hv enb_hv boost_hv boostb_hv pb vbg g vref_sense VREF bx bx_sense leywake_buffer
xboost AVDD 0 boost_hv g VREF leywake_boost
xdecap VREF 0 leywake_decap
cw_vbg  vbg  0 20f
cw_g    g    0 20f
cw_pb   pb   0 30f
cw_vref VREF 0 50f

* the core one level down, as in the whole circuit, so that node sets reach
* its extracted devices' inner nodes by the same names
.subckt loop_core AVDD AVSS vbg g n1 n2 short0 short1 short2 short3 dd
xcore AVDD AVSS vbg g n1 n2 short0 short1 short2 short3 dd leywake_core
.ends loop_core

* reference loop broken at the amplifier's output, buffer loop at M1's source,
* and the loop that holds x during the boost at M2's drain switch
vcore vbg vbg_amp DC 0 AC 0
icore 0 vbg DC 0 AC 0
vbuffer vref_sense VREF DC 0 AC 0
ibuffer 0 vref_sense DC 0 AC 0
vboost bx_sense bx DC 0 AC 0
iboost 0 bx_sense DC 0 AC 0

* CDAC at its lightest (bottom plates at AVSS) or heaviest (all at VREF), top plate held
vgate gate_src 0 {1.2*load}
rgate gate_src bits 1k
vsamp samp_src 0 1.2
rsamp samp_src samp 1k
xcdac VREF 0 top samp bits bits bits bits bits bits bits bits bits bits cdac
rtop top 0 1k

* start the CDAC's switches where the load puts them
.nodeset v(xcdac.p0)={1.2*load} v(xcdac.n0)={1.2-1.2*load} v(xcdac.p1)={1.2*load} v(xcdac.n1)={1.2-1.2*load} v(xcdac.p2)={1.2*load} v(xcdac.n2)={1.2-1.2*load} v(xcdac.p3)={1.2*load} v(xcdac.n3)={1.2-1.2*load} v(xcdac.p4)={1.2*load} v(xcdac.n4)={1.2-1.2*load} v(xcdac.p5)={1.2*load} v(xcdac.n5)={1.2-1.2*load} v(xcdac.p6)={1.2*load} v(xcdac.n6)={1.2-1.2*load} v(xcdac.p7)={1.2*load} v(xcdac.n7)={1.2-1.2*load} v(xcdac.p8)={1.2*load} v(xcdac.n8)={1.2-1.2*load} v(xcdac.p9)={1.2*load} v(xcdac.n9)={1.2-1.2*load}

* start in the live state, as the static benches do
.nodeset v(vbg)=1.2 v(vbg_amp)=1.2 v(g)=2.2 v(pb)={vdd-0.9} v(VREF)=1.2 v(vref_sense)=1.2
.nodeset v(xstart.low)=0 v(xstart.lowb)={vdd} v(alive_hv)={vdd} v(en_hv)={vdd} v(enb_hv)=0
.nodeset v(boost_hv)={vdd*boosting} v(boostb_hv)={vdd-vdd*boosting}

* start the amplifier near its working point, as the static benches do
.nodeset v(o1)={vdd-1.5} v(xamp.f1)={vdd-0.33} v(xamp.f2)={vdd-0.33} v(xamp.fr)={vdd-0.33} v(xamp.pc)={vdd-1.4}
.nodeset v(xamp.d)=1.25 v(xamp.dl)=0.9 v(xamp.b1)=0.4 v(xamp.b2)=0.4 v(xamp.s5)={vdd-0.04}
.nodeset v(xamp.s1)={vdd-1.95} v(xamp.s2)={vdd-1.95} v(xamp.tail)={vdd-2.1} v(xamp.nb)=0.79
.nodeset v(xstart.nref)={vdd-0.5} v(xstart.sd)=0.9 v(xstart.dt)={vdd-1.55}

* start the buffer's x, as the static benches do
.nodeset v(bx)=2.0 v(bx_sense)=2.0

* start c1 and c2 near the cascodes' sources, as the static benches do
.nodeset v(xwrap.xcore.c1)=1.21 v(xwrap.xcore.c2)=1.21 v(n1)={vdd-0.8} v(n2)={vdd-0.8}

