Leywake loop gains of the reference loop, the buffer and the boost's hold loop

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp

* probe levels: Tian's method takes a voltage run and a current run for each loop
.param core_v=0 core_i=0 buffer_v=0 buffer_i=0 boost_v=0 boost_i=0 load=0 boosting=0

vavdd AVDD 0 {vdd}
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

* the blocks as the top level wires them, with a probe in each loop
xen  DVDD AVDD 0 EN en_hv enb_hv leywake_shifter_up
xbst DVDD AVDD 0 BOOST boost_hv boostb_hv leywake_shifter_up
xtr0 DVDD AVDD 0 TRIM0 trim0_hv short0 leywake_shifter_up
xtr1 DVDD AVDD 0 TRIM1 trim1_hv short1 leywake_shifter_up
xtr2 DVDD AVDD 0 TRIM2 trim2_hv short2 leywake_shifter_up
xtr3 DVDD AVDD 0 TRIM3 trim3_hv short3 leywake_shifter_up
xcore  AVDD 0 vbg g n1 n2 short0 short1 short2 short3 dd leywake_core
xamp   AVDD 0 en_hv enb_hv pb n1 n2 o1 vbg_amp leywake_amp
xbias  AVDD 0 en_hv enb_hv g pb dd leywake_bias
xstart AVDD 0 en_hv enb_hv pb g o1 vbg n1 n2 alive_hv leywake_startup
xbuf   AVDD 0 en_hv enb_hv boost_hv boostb_hv pb vbg g vref_sense VREF bx bx_sense leywake_buffer
xboost AVDD 0 boost_hv g VREF leywake_boost
xdecap VREF 0 leywake_decap
cw_vbg  vbg  0 20f
cw_g    g    0 20f
cw_pb   pb   0 30f
cw_vref VREF 0 50f

* reference loop broken at the amplifier's output, buffer loop at M1's source,
* and the loop that holds x during the boost at M2's drain switch
vcore vbg vbg_amp DC 0 AC {core_v}
icore 0 vbg DC 0 AC {core_i}
vbuffer vref_sense VREF DC 0 AC {buffer_v}
ibuffer 0 vref_sense DC 0 AC {buffer_i}
vboost bx_sense bx DC 0 AC {boost_v}
iboost 0 bx_sense DC 0 AC {boost_i}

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
.nodeset v(vbg)=1.2 v(vbg_amp)=1.2 v(g)=2.2 v(pb)={vdd-1.2} v(VREF)=1.2 v(vref_sense)=1.2
.nodeset v(xstart.kickb)={vdd} v(alive_hv)={vdd} v(en_hv)={vdd} v(enb_hv)=0
.nodeset v(boost_hv)={vdd*boosting} v(boostb_hv)={vdd-vdd*boosting}
.nodeset v(xstart.done)={vdd} v(xstart.doneb)=0 v(xstart.u)={vdd} v(xstart.ub)=0

* start c1 and c2 near the cascodes' sources, as the static benches do
.nodeset v(xcore.c1)=1.21 v(xcore.c2)=1.21 v(n1)={vdd-0.8} v(n2)={vdd-0.8}

.control
let margins_core = vector(2)
let margins_buffer = vector(2)
let light = 0
while light < 2
  alterparam load = $&light

  * reference loop
  alterparam core_v = 1
  alterparam core_i = 0
  reset
  ac dec 20 1 1g
  let v1 = v(vbg)
  let i1 = i(vcore)
  set first = $curplot
  alterparam core_v = 0
  alterparam core_i = 1
  reset
  ac dec 20 1 1g
  let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v(vbg) - {$first}.v1 * i(vcore)) + {$first}.v1 + i(vcore)))
  let size = mag(loop)
  let phase = 180 / pi * cph(loop)
  meas ac core_cross when size=1 fall=1
  meas ac core_phase find phase at=core_cross
  meas ac core_gain_db find vdb(loop) at=1
  let margins_core[light] = 180 + core_phase
  alterparam core_i = 0

  * buffer loop
  alterparam buffer_v = 1
  alterparam buffer_i = 0
  reset
  ac dec 20 1 1g
  let v1 = v(vref_sense)
  let i1 = i(vbuffer)
  set first = $curplot
  alterparam buffer_v = 0
  alterparam buffer_i = 1
  reset
  ac dec 20 1 1g
  let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v(vref_sense) - {$first}.v1 * i(vbuffer)) + {$first}.v1 + i(vbuffer)))
  let size = mag(loop)
  let phase = 180 / pi * cph(loop)
  meas ac buffer_cross when size=1 fall=1
  meas ac buffer_phase find phase at=buffer_cross
  let margins_buffer[light] = 180 + buffer_phase
  alterparam buffer_i = 0
  let light = light + 1
end

* hold loop of x during the boost, CDAC at its lightest
alterparam load = 0
alterparam boosting = 1
alterparam boost_v = 1
alterparam boost_i = 0
reset
ac dec 20 1 1g
let v1 = v(bx_sense)
let i1 = i(vboost)
set first = $curplot
alterparam boost_v = 0
alterparam boost_i = 1
reset
ac dec 20 1 1g
let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v(bx_sense) - {$first}.v1 * i(vboost)) + {$first}.v1 + i(vboost)))
let size = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac boost_cross when size=1 fall=1
meas ac boost_phase find phase at=boost_cross
let phase_margin_boost_deg = 180 + boost_phase

let phase_margin_core_deg = minimum(margins_core)
let phase_margin_buffer_deg = minimum(margins_buffer)
echo "phase_margin_core_deg = $&phase_margin_core_deg"
echo "phase_margin_buffer_deg = $&phase_margin_buffer_deg"
echo "phase_margin_boost_deg = $&phase_margin_boost_deg"
.endc
.end
