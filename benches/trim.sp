Leywake trim search and temperature coefficient

.param vdd=3.3 dvdd=1.2
.include ../analog/leywake.sp
.include cdac.sp
.include static.sp
.include cdac_idle.sp

* trim pins from one swept code, rounded because a sweep lands just off each integer
vcode code 0 8
btr0 tr0_src 0 V = {dvdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
btr1 tr1_src 0 V = {dvdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btr2 tr2_src 0 V = {dvdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btr3 tr3_src 0 V = {dvdd} * floor((v(code) + 0.5) / 8)
rtr0 tr0_src TRIM0 1k
rtr1 tr1_src TRIM1 1k
rtr2 tr2_src TRIM2 1k
rtr3 tr3_src TRIM3 1k

.control
* results live in the constants plot, which every analysis can reach
let best = 0
let vref_untrimmed_pct = 0
let vref_error_pct = 0
let trim_step_mv = 0
let vref_trimmed_v = 0
let vbg_v = 0
let hot_max = 0
let hot_min = 0
let tc_ppm = 0
let direction = 1
let inner = 1
let kept = vector(13)
let kept_cold = vector(11)

* every code at 27 C, swept out from the mid code, where the node sets hold
let vrefs = vector(16)
let vbgs = vector(16)
dc vcode 8 15 1
let step = 0
while step < 8
  let vrefs[8 + step] = v(vref)[step]
  let vbgs[8 + step] = v(xdut.vbg)[step]
  let step = step + 1
end
dc vcode 8 0 -1
let step = 0
while step < 9
  let vrefs[8 - step] = v(vref)[step]
  let vbgs[8 - step] = v(xdut.vbg)[step]
  let step = step + 1
end

* keep the code nearest 1.2 V
let error = abs(vrefs - 1.2)
let code = 0
while code < 16
  if error[code] < error[best]
    let best = code
  end
  let code = code + 1
end
let vref_untrimmed_pct = (vrefs[8] - 1.2) / 1.2 * 100
let vref_error_pct = (vrefs[best] - 1.2) / 1.2 * 100
let trim_step_mv = (vrefs[15] - vrefs[0]) / 15 * 1000
let vref_trimmed_v = vrefs[best]
let vbg_v = vbgs[best]

* box method at the kept code, outwards from 27 C to both ends of the range
* Each sweep starts from the mid code at 27 C, where the node sets hold, and
* steps to the kept code at every temperature (the inner sweep), because an
* operating point started at another code can fall back to a transient.
if best < 8
  let direction = -1
end
let inner = abs(best - 8) + 1
dc vcode 8 $&best $&direction temp 27 105 6.5
let step = 0
while step < 13
  let kept[step] = v(vref)[step * inner + inner - 1]
  let step = step + 1
end
let hot_max = maximum(kept)
let hot_min = minimum(kept)
dc vcode 8 $&best $&direction temp 27 -40 -6.7
let step = 0
while step < 11
  let kept_cold[step] = v(vref)[step * inner + inner - 1]
  let step = step + 1
end
let top = hot_max
if maximum(kept_cold) > hot_max
  let top = maximum(kept_cold)
end
let bottom = hot_min
if minimum(kept_cold) < hot_min
  let bottom = minimum(kept_cold)
end
let tc_ppm = (top - bottom) / (vref_trimmed_v * 145) * 1e6

echo "trim_code = $&best"
echo "trim_step_mv = $&trim_step_mv"
echo "vbg_v = $&vbg_v"
echo "vref_trimmed_v = $&vref_trimmed_v"
echo "vref_untrimmed_pct = $&vref_untrimmed_pct"
echo "vref_error_pct = $&vref_error_pct"
echo "tc_ppm = $&tc_ppm"
.endc
.end
