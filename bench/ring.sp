Tutrin ring bench: band range, overlap and steps through the regulator
* ==============================================================================
* ring.sp - ring, bank and shifters fed by the regulator
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_regulator.spice
.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice
.include ../spice/tutrin_prescaler.spice
.include ../spice/tutrin_lpf.spice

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

* The set point reaches vctrl through the loop filter's preset, from 1 kOhm
* like the window's vmid buffer, so the regulator input sees the filter.
Vset  vset_s 0 1.0
Rset  vset_s vmid 1k
Vpre  pre_s  0 {vdd}
Rpre  pre_s  preset 1k
Vpreb preb_s 0 0
Rpreb preb_s presetb 1k
xlpf  0 vctrl preset presetb vmid tutrin_lpf
Cw_vctrl vctrl 0 10f ; wire load
Cw_vmid  vmid  0 10f ; wire load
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
save v(clk) v(vreg)

* persistent values live in the constants plot and change only by index
setplot const
let freq = vector(64)
let rail = vector(64)
let drift = vector(64)
let short_freq = vector(8)
let short_rail = vector(8)
let short_band = vector(4)
let short_band[0] = 0
let short_band[1] = 15
let short_band[2] = 16
let short_band[3] = 31
let target = vector(4)
let target[0] = 1.0
let target[1] = 1.05
let target[2] = 1.35
let target[3] = 1.4
let dead = vector(2)
let dead[0] = 0
let unsettled = vector(2)
let unsettled[0] = 0
let r = vector(2)
let r[0] = 0
let saved = vector(4)
let window_count = vector(2)
let carried = vector(2)
let carried[0] = 0

* Every band is measured at 1.0 and 1.4 V, and bands 0, 15, 16 and 31 also at
* 1.05 and 1.35 V. The figures at exactly 1.0 and 1.4 V come from each band's
* measured rail along the local slope, interpolated between those four bands.
while r[0] < 4
  let vset = target[r[0]]
  alter vset dc = $&vset
  alter @vb0[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb1[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb2[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb3[pulse] = [ 0 0 1 100p 100p 1 2 ]
  alter @vb4[pulse] = [ 0 0 1 100p 100p 1 2 ]

  * band-0 period for the window length, at 1.0 and 1.35 V
  * Each also sizes the windows of the next rail up, which runs faster. The
  * period is taken after the release overshoot, which at ss and -40 C makes
  * band 0 run 25% fast at a 1.0 V rail, and 10% is added. A 230 ns probe run
  * gives the 1.0 V period. The 1.35 V run stops at 200 ns, inside its own
  * settling stretch, for its period and then goes on with the bands set.

  * probe at 1.0 V
  if r[0] = 0
    tran 100p 230n 0 100p
    let tp = -1
    meas tran tp trig v(clk) val=$hv td=150n rise=1 targ v(clk) val=$hv td=150n rise=3
    if tp <= 0
      let dead[0] = 1
      let tp = 40n
    end
    let saved[3] = 1.1*tp/2
    let tprobe = saved[3]
    echo "probe period $&tprobe"
    destroy all
  end

  * 1.35 V run up to the stop
  * ngspice fixes a run's step limit when the run starts. The 1.35 V run takes
  * it from the band-0 frequency at 1.35 V that a power law of exponent 1.5
  * through the 1.0 and 1.05 V points predicts, which runs 2 to 20% fast at all
  * six corners. The run starts over with the limit of the measured period if
  * the predicted one is coarser. No earlier run predicts the 1.0 V period, and
  * a safe guess there would cost several times the probe. The run is set as
  * long as the 1.0 V period would make it, and a second stop ends it after its
  * last window.
  if r[0] = 2
    let s_low = ln(short_freq[0]/freq[0])/(short_rail[0] - rail[0])
    if s_low < 0
      let s_low = 0
    end
    let f_guess = freq[0]*exp(1.5*ln(1 + (1.35 - rail[0])*s_low/1.5))
    let tm_guess = 1.1/(1e6*f_guess)/70
    let ts_bound = 200n + 32.8*saved[3]

    * ngspice sets a pulse's next breakpoint only when the run reaches the one
    * before, so these empty pulses break at 201 ns, just after the stop, and
    * the edges altered there are then met exactly.
    alter @vb0[pulse] = [ 0 0 201n 100p 100p 1 2 ]
    alter @vb1[pulse] = [ 0 0 201n 100p 100p 1 2 ]
    alter @vb2[pulse] = [ 0 0 201n 100p 100p 1 2 ]
    alter @vb3[pulse] = [ 0 0 201n 100p 100p 1 2 ]
    alter @vb4[pulse] = [ 0 0 201n 100p 100p 1 2 ]
    stop when time > 200n
    tran 50p $&ts_bound 0 $&tm_guess

    * delete also drops the saves
    delete all
    save v(clk) v(vreg)

    let tp = -1
    meas tran tp trig v(clk) val=$hv td=150n rise=1 targ v(clk) val=$hv td=150n rise=3
    if tp <= 0
      let dead[0] = 1
      let tp = 40n
    end
    let saved[3] = 1.1*tp/2
    let tstretch = saved[3]
    echo "stretch period $&tstretch, step limit $&tm_guess"
    let carried[0] = 1
    if tm_guess > saved[3]/70
      echo "step limit too coarse, 1.35 V run started over"
      let carried[0] = 0
      destroy all
    end
  end
  let tslow = saved[3]

  * windows of 7.2 band-0 periods, steps fine enough for the fastest band
  * The first window is 200 ns longer because the rail takes about 150 ns to
  * settle after hold is released.
  let ww = 7.2*tslow
  let ws = 200n + 4*tslow
  let tm = tslow/70
  let hi = 2*vhalf
  let count = 32
  if r[0] = 1 or r[0] = 2
    let count = 4
    let d0 = ws + ww
    let w0 = ww - 100p
    let p0 = 2*ww
    let d4 = ws + 2*ww
    let w4 = 4*ww
    let p4 = 8*ww
    alter @vb0[pulse] = [ 0 $&hi $&d0 100p 100p $&w0 $&p0 ]
    alter @vb1[pulse] = [ 0 $&hi $&d0 100p 100p $&w0 $&p0 ]
    alter @vb2[pulse] = [ 0 $&hi $&d0 100p 100p $&w0 $&p0 ]
    alter @vb3[pulse] = [ 0 $&hi $&d0 100p 100p $&w0 $&p0 ]
    alter @vb4[pulse] = [ 0 $&hi $&d4 100p 100p $&w4 $&p4 ]
  else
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
  end
  let ts = ws + count*ww
  let saved[0] = tslow
  let saved[1] = ww
  let saved[2] = ws
  let window_count[0] = count

  * 1.35 V run on from its stop, or a fresh run
  if carried[0] = 1
    stop when time > $&ts
    resume
    delete all
    save v(clk) v(vreg)
    let carried[0] = 0
  else
    tran 50p $&ts 0 $&tm
  end
  let tslow = saved[0]
  let ww = saved[1]
  let ws = saved[2]
  let vt = target[r[0]]

  * two periods from the second rise after 3.5 band-0 periods into each window
  * The first rise after td is skipped. When an edge came within a step after
  * td, ngspice placed that rise 1 ns before td (ss, -40 C, band 30 at 1.0 V),
  * and the band read 5% slow.
  * The rail is averaged over whole periods. Its two periods must agree within
  * 1 mV and its mean lie within 20 mV of the set point, or the window is taken
  * as unsettled.
  let k = 0
  while k < window_count[0]
    let ta = ws + k*ww + 3.5*tslow
    let t1 = -1
    let t2 = -1
    let t3 = -1
    meas tran t1 when v(clk)=$hv rise=2 td=$&ta
    meas tran t2 when v(clk)=$hv rise=3 td=$&ta
    meas tran t3 when v(clk)=$hv rise=4 td=$&ta
    let f_window = 1
    let v_window = vt
    if t1 > 0 and t2 > t1 and t3 > t2 and t3 < ta + ww - 3.5*tslow
      let vmean = -1
      let vfirst = -1
      let vlast = -1
      meas tran vmean avg v(vreg) from=$&t1 to=$&t3
      meas tran vfirst avg v(vreg) from=$&t1 to=$&t2
      meas tran vlast avg v(vreg) from=$&t2 to=$&t3
      let f_window = 2/(t3 - t1)/1e6
      let v_window = vmean
      let dv = 1e3*(vlast - vfirst)
      let idx = k
      if window_count[0] = 32
        let idx = 32*r[0]/3 + k
        let drift[idx] = dv
      end
      if abs(dv) > 1 or abs(vmean - vt) > 0.02
        let unsettled[0] = 1
        echo "window $&k at $&vt V unsettled: rail $&vmean, drift $&dv mV"
      end
    else
      let dead[0] = 1
    end
    if window_count[0] = 32
      let idx = 32*r[0]/3 + k
      let freq[idx] = f_window
      let rail[idx] = v_window
    else
      let idx = 4*(r[0] - 1) + k
      let short_freq[idx] = f_window
      let short_rail[idx] = v_window
    end
    let k = k + 1
  end
  destroy all
  let r[0] = r[0] + 1
end

* local slopes at bands 0, 15, 16 and 31, at the low and the high end
let slope = vector(8)
let j = 0
while j < 4
  let band = short_band[j]
  let slope[j] = ln(freq[band]/short_freq[j])/(rail[band] - short_rail[j])
  let slope[4+j] = ln(freq[32+band]/short_freq[4+j])/(rail[32+band] - short_rail[4+j])
  let j = j + 1
end

* every band moved to exactly 1.0 and 1.4 V
let f_one = vector(32)
let f_four = vector(32)
let k = 0
while k < 32
  if k < 16
    let s_low = slope[0] + (slope[1] - slope[0])*k/15
    let s_high = slope[4] + (slope[5] - slope[4])*k/15
  else
    let s_low = slope[2] + (slope[3] - slope[2])*(k - 16)/15
    let s_high = slope[6] + (slope[7] - slope[6])*(k - 16)/15
  end
  let f_one[k] = freq[k]*exp(s_low*(1.0 - rail[k]))
  let f_four[k] = freq[32+k]*exp(s_high*(1.4 - rail[32+k]))
  let k = k + 1
end
let s_one = slope[0]
let s_four = slope[7]
echo "kvco_per_f_b00_1v0 = $&s_one"
echo "kvco_per_f_b31_1v4 = $&s_four"

* tuning table for the datasheet plot: band, rail, MHz
shell rm -f tuning.txt
let k = 0
while k < 32
  let fa = f_one[k]
  let fb = f_four[k]
  echo "$&k 1.0 $&fa" >> tuning.txt
  echo "$&k 1.4 $&fb" >> tuning.txt
  let k = k + 1
end

* figures
let f_low = f_one[0]
let f_high = f_four[31]
let overlap = 1e3
let stepmax = 0
let k = 0
while k < 31
  let ov = 100*(f_four[k]/f_one[k+1] - 1)
  if ov < overlap
    let overlap = ov
  end
  let slo = 100*(f_one[k+1]/f_one[k] - 1)
  let shi = 100*(f_four[k+1]/f_four[k] - 1)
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
let drift_max = vecmax(abs(drift))
if dead[0] > 0
  echo "ring stopped or slower than its window in at least one window"
end
if unsettled[0] > 0
  echo "rail not settled in at least one window"
end
if dead[0] > 0 or unsettled[0] > 0
  let f_low = 1e4
  let f_high = 0
  let overlap = -100
  let stepmax = 100
end
let rail_lo = rail[0]
let rail_hi = rail[63]
echo "rail_lo_v = $&rail_lo"
echo "rail_hi_v = $&rail_hi"
echo "rail_drift_max_mv = $&drift_max"
echo "f_low_mhz = $&f_low"
echo "f_high_mhz = $&f_high"
echo "overlap_min_pct = $&overlap"
echo "step_max_pct = $&stepmax"
rusage time
.endc
.end
