Leywake loop gains of the reference loop and the buffer

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp

* probe levels: Tian's method takes a voltage run and a current run for each loop
.param core_v=0 core_i=0 buffer_v=0 buffer_i=0 boost_v=0 boost_i=0 load=0 boosting=0

.include loop_circuit.sp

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

let phase_margin_core_deg = minimum(margins_core)
let phase_margin_buffer_deg = minimum(margins_buffer)
echo "phase_margin_core_deg = $&phase_margin_core_deg"
echo "phase_margin_buffer_deg = $&phase_margin_buffer_deg"
.endc
.end
