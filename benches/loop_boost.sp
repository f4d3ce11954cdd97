Leywake loop gain of the loop that holds x through M2 during the boost

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp

* probe levels, parsed with BOOST high so that the node sets start the boost's state
.param core_v=0 core_i=0 buffer_v=0 buffer_i=0 boost_v=0 boost_i=0 load=0 boosting=1

.include loop_circuit.sp

.control
* hold loop of x during the boost, CDAC at its lightest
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
echo "phase_margin_boost_deg = $&phase_margin_boost_deg"
.endc
.end
