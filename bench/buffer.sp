Tutrin output buffer edges, duty and trim
* ==============================================================================
* buffer.sp - output buffer edges, duty and trim at 500 MHz
* ==============================================================================

.include ../spice/tutrin_buffer.spice

.param per=2n edge=60p
.param half={vdd/2}
.param dtrim=0.2

Vdd vdd 0 {vdd}
Vmid tmid 0 {half}
Vtup tup 0 {half+dtrim}
Vtdn tdn 0 {half-dtrim}
Vtop ttop 0 {vdd}
Vbot tbot 0 0

* ------------------------------------------------------------------------------
* Inputs, 200 ohm with 60 ps edges
* ------------------------------------------------------------------------------
* Complementary pairs at 50, 42 and 58% duty, then both inputs at 45% and 55%
Vp50 sp50 0 pulse(0 {vdd} 0 {edge} {edge} {0.50*per-edge} {per})
Vn50 sn50 0 pulse({vdd} 0 0 {edge} {edge} {0.50*per-edge} {per})
Vp42 sp42 0 pulse(0 {vdd} 0 {edge} {edge} {0.42*per-edge} {per})
Vn42 sn42 0 pulse({vdd} 0 0 {edge} {edge} {0.42*per-edge} {per})
Vp58 sp58 0 pulse(0 {vdd} 0 {edge} {edge} {0.58*per-edge} {per})
Vn58 sn58 0 pulse({vdd} 0 0 {edge} {edge} {0.58*per-edge} {per})
Vp45 sp45 0 pulse(0 {vdd} 0 {edge} {edge} {0.45*per-edge} {per})
Vn45 sn45 0 pulse(0 {vdd} {per/2} {edge} {edge} {0.45*per-edge} {per})
Vp55 sp55 0 pulse(0 {vdd} 0 {edge} {edge} {0.55*per-edge} {per})
Vn55 sn55 0 pulse(0 {vdd} {per/2} {edge} {edge} {0.55*per-edge} {per})

Rp50 sp50 ip50 200
Rn50 sn50 in50 200
Rp42 sp42 ip42 200
Rn42 sn42 in42 200
Rp58 sp58 ip58 200
Rn58 sn58 in58 200
Rp45 sp45 ip45 200
Rn45 sn45 in45 200
Rp55 sp55 ip55 200
Rn55 sn55 in55 200
* the trimmed copies share the 50% sources through their own resistors
Rpa sp50 ipa 200
Rna sn50 ina 200
Rpb sp50 ipb 200
Rnb sn50 inb 200
Rpc sp50 ipc 200
Rnc sn50 inc 200

* ------------------------------------------------------------------------------
* Buffers, 200 fF on every output
* ------------------------------------------------------------------------------
XB50 vdd 0 ip50 in50 tmid tmid op50 on50 tutrin_buffer
XB42 vdd 0 ip42 in42 tmid tmid op42 on42 tutrin_buffer
XB58 vdd 0 ip58 in58 tmid tmid op58 on58 tutrin_buffer
XB45 vdd 0 ip45 in45 tmid tmid op45 on45 tutrin_buffer
XB55 vdd 0 ip55 in55 tmid tmid op55 on55 tutrin_buffer
XBA  vdd 0 ipa  ina  tup  tmid opa  ona  tutrin_buffer
XBB  vdd 0 ipb  inb  ttop tbot opb  onb  tutrin_buffer
XBC  vdd 0 ipc  inc  tbot ttop opc  onc  tutrin_buffer
Cp50 op50 0 200f
Cn50 on50 0 200f
Cp42 op42 0 200f
Cn42 on42 0 200f
Cp58 op58 0 200f
Cn58 on58 0 200f
Cp45 op45 0 200f
Cn45 on45 0 200f
Cp55 op55 0 200f
Cn55 on55 0 200f
Cpa  opa  0 200f
Cna  ona  0 200f
Cpb  opb  0 200f
Cnb  onb  0 200f
Cpc  opc  0 200f
Cnc  onc  0 200f

.options method=trap
.control
set num_threads=1
tran 1p 14n 0 2p
let vh = vdd/2
let vl10 = 0.1*vdd
let vl90 = 0.9*vdd
let per = 2e-9

* duty from the vdd/2 crossings of the 5th and 6th periods
meas tran r5_op50 when v(op50)=vh rise=5
meas tran f5_op50 when v(op50)=vh fall=5
meas tran r6_op50 when v(op50)=vh rise=6
meas tran f6_op50 when v(op50)=vh fall=6
let h_op50 = (f5_op50 - r5_op50 + f6_op50 - r6_op50)/2
if h_op50 < 0
  let h_op50 = h_op50 + per
end
let duty_op50 = 100*h_op50/per
echo "duty_op50_pct = $&duty_op50"
meas tran r5_on50 when v(on50)=vh rise=5
meas tran f5_on50 when v(on50)=vh fall=5
meas tran r6_on50 when v(on50)=vh rise=6
meas tran f6_on50 when v(on50)=vh fall=6
let h_on50 = (f5_on50 - r5_on50 + f6_on50 - r6_on50)/2
if h_on50 < 0
  let h_on50 = h_on50 + per
end
let duty_on50 = 100*h_on50/per
echo "duty_on50_pct = $&duty_on50"
meas tran r5_op42 when v(op42)=vh rise=5
meas tran f5_op42 when v(op42)=vh fall=5
meas tran r6_op42 when v(op42)=vh rise=6
meas tran f6_op42 when v(op42)=vh fall=6
let h_op42 = (f5_op42 - r5_op42 + f6_op42 - r6_op42)/2
if h_op42 < 0
  let h_op42 = h_op42 + per
end
let duty_op42 = 100*h_op42/per
echo "duty_op42_pct = $&duty_op42"
meas tran r5_on42 when v(on42)=vh rise=5
meas tran f5_on42 when v(on42)=vh fall=5
meas tran r6_on42 when v(on42)=vh rise=6
meas tran f6_on42 when v(on42)=vh fall=6
let h_on42 = (f5_on42 - r5_on42 + f6_on42 - r6_on42)/2
if h_on42 < 0
  let h_on42 = h_on42 + per
end
let duty_on42 = 100*h_on42/per
echo "duty_on42_pct = $&duty_on42"
meas tran r5_op58 when v(op58)=vh rise=5
meas tran f5_op58 when v(op58)=vh fall=5
meas tran r6_op58 when v(op58)=vh rise=6
meas tran f6_op58 when v(op58)=vh fall=6
let h_op58 = (f5_op58 - r5_op58 + f6_op58 - r6_op58)/2
if h_op58 < 0
  let h_op58 = h_op58 + per
end
let duty_op58 = 100*h_op58/per
echo "duty_op58_pct = $&duty_op58"
meas tran r5_on58 when v(on58)=vh rise=5
meas tran f5_on58 when v(on58)=vh fall=5
meas tran r6_on58 when v(on58)=vh rise=6
meas tran f6_on58 when v(on58)=vh fall=6
let h_on58 = (f5_on58 - r5_on58 + f6_on58 - r6_on58)/2
if h_on58 < 0
  let h_on58 = h_on58 + per
end
let duty_on58 = 100*h_on58/per
echo "duty_on58_pct = $&duty_on58"
meas tran r5_op45 when v(op45)=vh rise=5
meas tran f5_op45 when v(op45)=vh fall=5
meas tran r6_op45 when v(op45)=vh rise=6
meas tran f6_op45 when v(op45)=vh fall=6
let h_op45 = (f5_op45 - r5_op45 + f6_op45 - r6_op45)/2
if h_op45 < 0
  let h_op45 = h_op45 + per
end
let duty_op45 = 100*h_op45/per
echo "duty_op45_pct = $&duty_op45"
meas tran r5_on45 when v(on45)=vh rise=5
meas tran f5_on45 when v(on45)=vh fall=5
meas tran r6_on45 when v(on45)=vh rise=6
meas tran f6_on45 when v(on45)=vh fall=6
let h_on45 = (f5_on45 - r5_on45 + f6_on45 - r6_on45)/2
if h_on45 < 0
  let h_on45 = h_on45 + per
end
let duty_on45 = 100*h_on45/per
echo "duty_on45_pct = $&duty_on45"
meas tran r5_op55 when v(op55)=vh rise=5
meas tran f5_op55 when v(op55)=vh fall=5
meas tran r6_op55 when v(op55)=vh rise=6
meas tran f6_op55 when v(op55)=vh fall=6
let h_op55 = (f5_op55 - r5_op55 + f6_op55 - r6_op55)/2
if h_op55 < 0
  let h_op55 = h_op55 + per
end
let duty_op55 = 100*h_op55/per
echo "duty_op55_pct = $&duty_op55"
meas tran r5_on55 when v(on55)=vh rise=5
meas tran f5_on55 when v(on55)=vh fall=5
meas tran r6_on55 when v(on55)=vh rise=6
meas tran f6_on55 when v(on55)=vh fall=6
let h_on55 = (f5_on55 - r5_on55 + f6_on55 - r6_on55)/2
if h_on55 < 0
  let h_on55 = h_on55 + per
end
let duty_on55 = 100*h_on55/per
echo "duty_on55_pct = $&duty_on55"
meas tran r5_opa when v(opa)=vh rise=5
meas tran f5_opa when v(opa)=vh fall=5
meas tran r6_opa when v(opa)=vh rise=6
meas tran f6_opa when v(opa)=vh fall=6
let h_opa = (f5_opa - r5_opa + f6_opa - r6_opa)/2
if h_opa < 0
  let h_opa = h_opa + per
end
let duty_opa = 100*h_opa/per
echo "duty_opa_pct = $&duty_opa"
meas tran r5_ona when v(ona)=vh rise=5
meas tran f5_ona when v(ona)=vh fall=5
meas tran r6_ona when v(ona)=vh rise=6
meas tran f6_ona when v(ona)=vh fall=6
let h_ona = (f5_ona - r5_ona + f6_ona - r6_ona)/2
if h_ona < 0
  let h_ona = h_ona + per
end
let duty_ona = 100*h_ona/per
echo "duty_ona_pct = $&duty_ona"
meas tran r5_opb when v(opb)=vh rise=5
meas tran f5_opb when v(opb)=vh fall=5
meas tran r6_opb when v(opb)=vh rise=6
meas tran f6_opb when v(opb)=vh fall=6
let h_opb = (f5_opb - r5_opb + f6_opb - r6_opb)/2
if h_opb < 0
  let h_opb = h_opb + per
end
let duty_opb = 100*h_opb/per
echo "duty_opb_pct = $&duty_opb"
meas tran r5_onb when v(onb)=vh rise=5
meas tran f5_onb when v(onb)=vh fall=5
meas tran r6_onb when v(onb)=vh rise=6
meas tran f6_onb when v(onb)=vh fall=6
let h_onb = (f5_onb - r5_onb + f6_onb - r6_onb)/2
if h_onb < 0
  let h_onb = h_onb + per
end
let duty_onb = 100*h_onb/per
echo "duty_onb_pct = $&duty_onb"
meas tran r5_opc when v(opc)=vh rise=5
meas tran f5_opc when v(opc)=vh fall=5
meas tran r6_opc when v(opc)=vh rise=6
meas tran f6_opc when v(opc)=vh fall=6
let h_opc = (f5_opc - r5_opc + f6_opc - r6_opc)/2
if h_opc < 0
  let h_opc = h_opc + per
end
let duty_opc = 100*h_opc/per
echo "duty_opc_pct = $&duty_opc"
meas tran r5_onc when v(onc)=vh rise=5
meas tran f5_onc when v(onc)=vh fall=5
meas tran r6_onc when v(onc)=vh rise=6
meas tran f6_onc when v(onc)=vh fall=6
let h_onc = (f5_onc - r5_onc + f6_onc - r6_onc)/2
if h_onc < 0
  let h_onc = h_onc + per
end
let duty_onc = 100*h_onc/per
echo "duty_onc_pct = $&duty_onc"

* 10-90% edges at the nominal trim and at both trim ends
let edge_worst = 0
meas tran a10_op50 when v(op50)=vl10 rise=5
meas tran a90_op50 when v(op50)=vl90 rise=5
meas tran b90_op50 when v(op50)=vl90 fall=5
meas tran b10_op50 when v(op50)=vl10 fall=5
let tr_op50 = a90_op50 - a10_op50
let tf_op50 = b10_op50 - b90_op50
if tr_op50 > edge_worst
  let edge_worst = tr_op50
end
if tf_op50 > edge_worst
  let edge_worst = tf_op50
end
meas tran a10_on50 when v(on50)=vl10 rise=5
meas tran a90_on50 when v(on50)=vl90 rise=5
meas tran b90_on50 when v(on50)=vl90 fall=5
meas tran b10_on50 when v(on50)=vl10 fall=5
let tr_on50 = a90_on50 - a10_on50
let tf_on50 = b10_on50 - b90_on50
if tr_on50 > edge_worst
  let edge_worst = tr_on50
end
if tf_on50 > edge_worst
  let edge_worst = tf_on50
end
meas tran a10_op42 when v(op42)=vl10 rise=5
meas tran a90_op42 when v(op42)=vl90 rise=5
meas tran b90_op42 when v(op42)=vl90 fall=5
meas tran b10_op42 when v(op42)=vl10 fall=5
let tr_op42 = a90_op42 - a10_op42
let tf_op42 = b10_op42 - b90_op42
if tr_op42 > edge_worst
  let edge_worst = tr_op42
end
if tf_op42 > edge_worst
  let edge_worst = tf_op42
end
meas tran a10_on42 when v(on42)=vl10 rise=5
meas tran a90_on42 when v(on42)=vl90 rise=5
meas tran b90_on42 when v(on42)=vl90 fall=5
meas tran b10_on42 when v(on42)=vl10 fall=5
let tr_on42 = a90_on42 - a10_on42
let tf_on42 = b10_on42 - b90_on42
if tr_on42 > edge_worst
  let edge_worst = tr_on42
end
if tf_on42 > edge_worst
  let edge_worst = tf_on42
end
meas tran a10_op58 when v(op58)=vl10 rise=5
meas tran a90_op58 when v(op58)=vl90 rise=5
meas tran b90_op58 when v(op58)=vl90 fall=5
meas tran b10_op58 when v(op58)=vl10 fall=5
let tr_op58 = a90_op58 - a10_op58
let tf_op58 = b10_op58 - b90_op58
if tr_op58 > edge_worst
  let edge_worst = tr_op58
end
if tf_op58 > edge_worst
  let edge_worst = tf_op58
end
meas tran a10_on58 when v(on58)=vl10 rise=5
meas tran a90_on58 when v(on58)=vl90 rise=5
meas tran b90_on58 when v(on58)=vl90 fall=5
meas tran b10_on58 when v(on58)=vl10 fall=5
let tr_on58 = a90_on58 - a10_on58
let tf_on58 = b10_on58 - b90_on58
if tr_on58 > edge_worst
  let edge_worst = tr_on58
end
if tf_on58 > edge_worst
  let edge_worst = tf_on58
end
meas tran a10_opb when v(opb)=vl10 rise=5
meas tran a90_opb when v(opb)=vl90 rise=5
meas tran b90_opb when v(opb)=vl90 fall=5
meas tran b10_opb when v(opb)=vl10 fall=5
let tr_opb = a90_opb - a10_opb
let tf_opb = b10_opb - b90_opb
if tr_opb > edge_worst
  let edge_worst = tr_opb
end
if tf_opb > edge_worst
  let edge_worst = tf_opb
end
meas tran a10_onb when v(onb)=vl10 rise=5
meas tran a90_onb when v(onb)=vl90 rise=5
meas tran b90_onb when v(onb)=vl90 fall=5
meas tran b10_onb when v(onb)=vl10 fall=5
let tr_onb = a90_onb - a10_onb
let tf_onb = b10_onb - b90_onb
if tr_onb > edge_worst
  let edge_worst = tr_onb
end
if tf_onb > edge_worst
  let edge_worst = tf_onb
end
meas tran a10_opc when v(opc)=vl10 rise=5
meas tran a90_opc when v(opc)=vl90 rise=5
meas tran b90_opc when v(opc)=vl90 fall=5
meas tran b10_opc when v(opc)=vl10 fall=5
let tr_opc = a90_opc - a10_opc
let tf_opc = b10_opc - b90_opc
if tr_opc > edge_worst
  let edge_worst = tr_opc
end
if tf_opc > edge_worst
  let edge_worst = tf_opc
end
meas tran a10_onc when v(onc)=vl10 rise=5
meas tran a90_onc when v(onc)=vl90 rise=5
meas tran b90_onc when v(onc)=vl90 fall=5
meas tran b10_onc when v(onc)=vl10 fall=5
let tr_onc = a90_onc - a10_onc
let tf_onc = b10_onc - b90_onc
if tr_onc > edge_worst
  let edge_worst = tr_onc
end
if tf_onc > edge_worst
  let edge_worst = tf_onc
end
let edge_max_ps = edge_worst*1e12
echo "edge_max_ps = $&edge_max_ps"

* trim sensitivity and range
let trim_pct_per_v = (duty_opa - duty_op50)/0.2
let trim_range_up_pct = duty_opb - duty_op50
let trim_range_down_pct = duty_opc - duty_op50
echo "trim_pct_per_v = $&trim_pct_per_v"
echo "trim_range_up_pct = $&trim_range_up_pct"
echo "trim_range_down_pct = $&trim_range_down_pct"

* common-mode duty error at the inputs, as the sum of both output duties
let cm45_sum_error_pct = duty_op45 + duty_on45 - 100
let cm55_sum_error_pct = duty_op55 + duty_on55 - 100
let cm45_worst_pct = max(abs(duty_op45 - 50), abs(duty_on45 - 50))
echo "cm45_sum_error_pct = $&cm45_sum_error_pct"
echo "cm45_worst_pct = $&cm45_worst_pct"
echo "cm55_sum_error_pct = $&cm55_sum_error_pct"
.endc
.end
