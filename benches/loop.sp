Leywake loop gains of the reference loop and the buffer

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp

* Tian's method takes a voltage run and a current run for each loop
.param load=0 boosting=0

.include loop_circuit.sp

.control
let margins_core = vector(2)
let margins_buffer = vector(2)
let light = 0
while light < 2
  * Only the load moves the operating point, so the circuit is parsed again only
  * when the load changes, and the probes' AC levels are altered in between.
  alterparam load = $&light
  reset

  * reference loop
  alter vcore acmag = 1
  ac dec 10 1 1g
  let v1 = v(vbg)
  let i1 = i(vcore)
  set first = $curplot
  alter vcore acmag = 0
  alter icore acmag = 1
  ac dec 10 1 1g
  let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v(vbg) - {$first}.v1 * i(vcore)) + {$first}.v1 + i(vcore)))
  let size = mag(loop)
  let phase = 180 / pi * cph(loop)
  meas ac core_cross when size=1 fall=1
  meas ac core_phase find phase at=core_cross
  meas ac core_gain_db find vdb(loop) at=1
  let margins_core[light] = 180 + core_phase
  alter icore acmag = 0

  * buffer loop
  alter vbuffer acmag = 1
  ac dec 10 1 1g
  let v1 = v(vref_sense)
  let i1 = i(vbuffer)
  set first = $curplot
  alter vbuffer acmag = 0
  alter ibuffer acmag = 1
  ac dec 10 1 1g
  let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v(vref_sense) - {$first}.v1 * i(vbuffer)) + {$first}.v1 + i(vbuffer)))
  let size = mag(loop)
  let phase = 180 / pi * cph(loop)
  meas ac buffer_cross when size=1 fall=1
  meas ac buffer_phase find phase at=buffer_cross
  let margins_buffer[light] = 180 + buffer_phase
  alter ibuffer acmag = 0
  let light = light + 1
end

let phase_margin_core_deg = minimum(margins_core)
let phase_margin_buffer_deg = minimum(margins_buffer)
echo "phase_margin_core_deg = $&phase_margin_core_deg"
echo "phase_margin_buffer_deg = $&phase_margin_buffer_deg"
.endc
.end
