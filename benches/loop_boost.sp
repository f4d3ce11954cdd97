Leywake loop gain of the loop that holds x through M2 during the boost

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp

* parsed with BOOST high so that the node sets start the boost's state
.param load=0 boosting=1

.include loop_circuit.sp

* Solve this deck with Sparse 1.3
* With KLU, gmin stepping, source stepping and the transient fallback all fail
* to find the boost's operating point at tt, while Sparse finds it by gmin stepping.
.option sparse

.control
* hold loop of x during the boost, CDAC at its lightest
alter vboost acmag = 1
ac dec 10 1 1g
let v1 = v(bx_sense)
let i1 = i(vboost)
set first = $curplot
alter vboost acmag = 0
alter iboost acmag = 1
ac dec 10 1 1g
let loop = -1 / (1 - 1 / (2 * ({$first}.i1 * v(bx_sense) - {$first}.v1 * i(vboost)) + {$first}.v1 + i(vboost)))
let size = mag(loop)
let phase = 180 / pi * cph(loop)
meas ac boost_cross when size=1 fall=1
meas ac boost_phase find phase at=boost_cross
let phase_margin_boost_deg = 180 + boost_phase
echo "phase_margin_boost_deg = $&phase_margin_boost_deg"
.endc
.end
