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
let top = 0
let bottom = 0
let tc_ppm = 0

* every code at 27 C, swept out from the mid code, where the node sets hold
let vrefs = vector(16)
let vbgs = vector(16)
dc vcode 8 15 1
wrdata trim_codes_up.txt v(vref)
let step = 0
while step < 8
  let vrefs[8 + step] = v(vref)[step]
  let vbgs[8 + step] = v(xdut.vbg)[step]
  let step = step + 1
end
dc vcode 8 0 -1
wrdata trim_codes_down.txt v(vref)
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

* box method at the kept code, with the temperature swept alone
* A sweep that steps the code at every temperature, or a temperature step much
* above 7 C near -40 C, can lose the operating point.
alter vcode dc = $&best
dc temp 27 -40 -6.7
wrdata trim_cold.txt v(vref)
let top = maximum(v(vref))
let bottom = minimum(v(vref))
dc temp 27 105 6.5
wrdata trim_hot.txt v(vref)
if maximum(v(vref)) > top
  let top = maximum(v(vref))
end
if minimum(v(vref)) < bottom
  let bottom = minimum(v(vref))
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
