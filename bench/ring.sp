Tutrin ring bench: band range, overlap and steps through the regulator
* ==============================================================================
* ring.sp - ring, bank and shifters fed by the regulator
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_regulator.spice
.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice
.include ../spice/tutrin_prescaler.spice

* ------------------------------------------------------------------------------
* Supply, bias and regulator
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Ven  en_s 0 {vdd}
Ren  en_s en 1k

xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias
XMDcp  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDwin ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDdcc ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vctrl vctrl 0 1.0
xreg  vdd 0 en vctrl ib_reg vreg tutrin_regulator

* ------------------------------------------------------------------------------
* Ring and band count
* ------------------------------------------------------------------------------
* The control section rewrites the bit sources so that they count up through
* all 32 bands in one transient, one window each after a settling window, and
* the ring and the rail run on between bands.

Vhold hold_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Rhold hold_s hold 1k
Vb0 b0_s 0 pulse(0 {vdd} 1 100p 100p 1 2)
Vb1 b1_s 0 pulse(0 {vdd} 1 100p 100p 1 2)
Vb2 b2_s 0 pulse(0 {vdd} 1 100p 100p 1 2)
Vb3 b3_s 0 pulse(0 {vdd} 1 100p 100p 1 2)
Vb4 b4_s 0 pulse(0 {vdd} 1 100p 100p 1 2)
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Rb4 b4_s b4 1k

xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring

* ------------------------------------------------------------------------------
* Shifters and loads
* ------------------------------------------------------------------------------

xls0 vdd 0 vreg p0 n0 clk   clkb  tutrin_lvshift
xls1 vdd 0 vreg p1 n1 d1p   d1n   tutrin_lvshift
xls2 vdd 0 vreg p2 n2 bufp  bufn  tutrin_lvshift
xls3 vdd 0 vreg p3 n3 d3p   d3n   tutrin_lvshift

Vmc  mc_s 0 0
Rmc  mc_s mc 1k
xpre vdd 0 clk mc pclk tutrin_prescaler
Cw_clk  clk  0 4f   ; wire load
Cw_pclk pclk 0 5f   ; wire load
Cw_clkb clkb 0 6f   ; wire load
Cbufp   bufp 0 15f  ; output buffer input
Cbufn   bufn 0 15f  ; output buffer input
Cw_d1p  d1p  0 6f   ; wire load
Cw_d1n  d1n  0 6f   ; wire load
Cw_d3p  d3p  0 6f   ; wire load
Cw_d3n  d3n  0 6f   ; wire load

.csparam vhalf={vdd/2}
.options method=trap
.control
set num_threads=1
set hv = "$&vhalf"

* persistent values live in the constants plot and change only by index
setplot const
let freq = vector(64)
let rail = vector(64)
let target = vector(2)
let target[0] = 1.0
let target[1] = 1.4
let dead = vector(2)
let dead[0] = 0
let r = vector(2)
let r[0] = 0
let saved = vector(4)

while r[0] < 2
  let vset = target[r[0]]
  alter vctrl dc = $&vset
  alter @vb0[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb1[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb2[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb3[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb4[pulse] = [ 0 0 1 100p 100p 1 2 ]

  * probe on band 0 for the rail offset and the slowest period
  tran 100p 160n 0 100p
  let vprobe = -1
  let tp = -1
  meas tran vprobe avg v(vreg) from=60n to=160n
  meas tran tp trig v(clk) val=$hv td=80n rise=1 targ v(clk) val=$hv td=80n rise=3
  if tp <= 0
    let dead[0] = 1
    let tp = 40n
  end
  let tslow = tp/2
  echo "probe period $&tslow at rail $&vprobe"

  * windows of six band-0 periods, steps fine enough for the fastest band
  * The first window is 200 ns longer because the rail takes about 150 ns to
  * settle after hold is released.
  let vset = 2*target[r[0]] - vprobe
  alter vctrl dc = $&vset
  let ww = 6*tslow
  let ws = 200n + 4*tslow
  let tm = tslow/70
  let ts = ws + 32*ww
  let hi = 2*vhalf
  let d0 = ws + ww
  let d1 = ws + 2*ww
  let d2 = ws + 4*ww
  let d3 = ws + 8*ww
  let d4 = ws + 16*ww
  let w0 = ww - 100p
  let w1 = 2*ww - 100p
  let w2 = 4*ww - 100p
  let w3 = 8*ww - 100p
  let w4 = 16*ww - 100p
  let p0 = 2*ww
  let p1 = 4*ww
  let p2 = 8*ww
  let p3 = 16*ww
  let p4 = 32*ww
  alter @vb0[pulse] = [ 0 $&hi $&d0 100p 100p $&w0 $&p0 ]
  alter @vb1[pulse] = [ 0 $&hi $&d1 100p 100p $&w1 $&p1 ]
  alter @vb2[pulse] = [ 0 $&hi $&d2 100p 100p $&w2 $&p2 ]
  alter @vb3[pulse] = [ 0 $&hi $&d3 100p 100p $&w3 $&p3 ]
  alter @vb4[pulse] = [ 0 $&hi $&d4 100p 100p $&w4 $&p4 ]
  let saved[0] = tslow
  let saved[1] = ww
  let saved[2] = ws
  tran 50p $&ts 0 $&tm
  let tslow = saved[0]
  let ww = saved[1]
  let ws = saved[2]

  let k = 0
  while k < 32
    let ta = ws + k*ww + 2*tslow
    let tb = ta + 3.5*tslow
    let per = -1
    let vmean = -1
    meas tran per trig v(clk) val=$hv td=$&ta rise=1 targ v(clk) val=$hv td=$&ta rise=4
    meas tran vmean avg v(vreg) from=$&ta to=$&tb
    if per <= 0
      let dead[0] = 1
      let per = 1
    end
    let idx = 32*r[0] + k
    let freq[idx] = 3/per/1e6
    let rail[idx] = vmean
    let k = k + 1
  end
  let r[0] = r[0] + 1
end

* move every band to exactly 1.0 and 1.4 V along its own slope
let k = 0
while k < 32
  let slope = ln(freq[32+k]/freq[k])/(rail[32+k] - rail[k])
  let freq[k] = freq[k]*exp(slope*(target[0] - rail[k]))
  let freq[32+k] = freq[32+k]*exp(slope*(target[1] - rail[32+k]))
  let k = k + 1
end

* tuning table for the datasheet plot: band, rail, MHz
shell rm -f tuning.txt
let k = 0
while k < 32
  let fa = freq[k]
  let fb = freq[32+k]
  echo "$&k 1.0 $&fa" >> tuning.txt
  echo "$&k 1.4 $&fb" >> tuning.txt
  let k = k + 1
end

* figures
let f_low = freq[0]
let f_high = freq[63]
let overlap = 1e3
let stepmax = 0
let k = 0
while k < 31
  let ov = 100*(freq[32+k]/freq[k+1] - 1)
  if ov < overlap
    let overlap = ov
  end
  let slo = 100*(freq[k+1]/freq[k] - 1)
  let shi = 100*(freq[33+k]/freq[32+k] - 1)
  if slo > stepmax
    let stepmax = slo
  end
  if shi > stepmax
    let stepmax = shi
  end
  set kk = "$&k"
  if k < 10
    echo "step_b0{$kk}_lo_pct = $&slo"
    echo "step_b0{$kk}_hi_pct = $&shi"
  else
    echo "step_b{$kk}_lo_pct = $&slo"
    echo "step_b{$kk}_hi_pct = $&shi"
  end
  let k = k + 1
end
if dead[0] > 0
  echo "ring stopped in at least one window"
  let f_low = 1e4
  let f_high = 0
  let overlap = -100
  let stepmax = 100
end
let rail_lo = rail[0]
let rail_hi = rail[63]
let f_mid = freq[15]
echo "rail_lo_v = $&rail_lo"
echo "rail_hi_v = $&rail_hi"
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "overlap_min_pct = $&overlap"
echo "step_max_pct = $&stepmax"
rusage time
.endc
.end
