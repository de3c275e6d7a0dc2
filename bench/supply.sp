tutrin supply rejection, ring period under supply ripple
* ==============================================================================
* supply.sp - ring period change for 10 mV pk-pk at 10 MHz on vdd
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_regulator.spice
.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice

* set point, band and ripple amplitude, moved between runs
.param vset=1.0 band4=1 band3=1 band2=1 band1=1 band0=1 ripple=5m

* ------------------------------------------------------------------------------
* Supply with ripple, enables and ring controls
* ------------------------------------------------------------------------------

Vdd     vdd      0 sin({vdd} {ripple} 10meg 0 0)
Ven     en_src   0 pwl(0 0 10n 0 10.1n {vdd})
Ren     en_src   en 1k
Vhold   hold_src 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
Rhold   hold_src hold 1k
Vb0     b0_src   0 {band0*vdd}
Vb1     b1_src   0 {band1*vdd}
Vb2     b2_src   0 {band2*vdd}
Vb3     b3_src   0 {band3*vdd}
Vb4     b4_src   0 {band4*vdd}
Rb0     b0_src   b0 1k
Rb1     b1_src   b1 1k
Rb2     b2_src   b2 1k
Rb3     b3_src   b3 1k
Rb4     b4_src   b4 1k
Vctrl   vctrl    0 {vset}

* ------------------------------------------------------------------------------
* Bias, regulator, ring and level shifters
* ------------------------------------------------------------------------------

Xbias vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias
Xreg  vdd 0 en vctrl ib_reg vreg tutrin_regulator
Xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring
Xls0  vdd 0 vreg p0 n0 out0p out0n tutrin_lvshift
Xls1  vdd 0 vreg p1 n1 out1p out1n tutrin_lvshift
Xls2  vdd 0 vreg p2 n2 out2p out2n tutrin_lvshift
Xls3  vdd 0 vreg p3 n3 out3p out3n tutrin_lvshift

Cw_out0p out0p 0 6f ; wire load
Cw_out0n out0n 0 6f ; wire load
Cw_out1p out1p 0 6f ; wire load
Cw_out1n out1n 0 6f ; wire load
Cw_out2p out2p 0 6f ; wire load
Cw_out2n out2n 0 6f ; wire load
Cw_out3p out3p 0 6f ; wire load
Cw_out3n out3n 0 6f ; wire load

XDCP  ib_cp  ib_cp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWIN ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCC ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.tran 30p 720n 0 30p

* ------------------------------------------------------------------------------
* Ripple fit to the period sequence over 420 to 720 ns
* ------------------------------------------------------------------------------

* The window spans three ripple periods. A constant, a linear drift and
* a 10 MHz sine and cosine are fitted by least squares, so that settling and
* the random part of the edge-time error do not enter the figure.

.control
set num_threads=1
save p0 n0 vreg
let fit_start = 420e-9
let fit_stop  = 720e-9
let omega     = 2*pi*10e6
let worst     = 0
let failed    = 0
let point = 0
dowhile point < 3

  * 1.0 V at band 31, 1.2 V at band 16, 1.4 V at band 0
  if point eq 0
    alterparam vset=1.0
    alterparam band4=1
    alterparam band3=1
    alterparam band2=1
    alterparam band1=1
    alterparam band0=1
  end
  if point eq 1
    alterparam vset=1.2
    alterparam band3=0
    alterparam band2=0
    alterparam band1=0
    alterparam band0=0
  end
  if point eq 2
    alterparam vset=1.4
    alterparam band4=0
  end
  reset
  run

  * rising zero crossings of phase 0
  let ring_diff = v(p0) - v(n0)
  let first = -1
  let eleventh = -1
  meas tran first    when ring_diff=0 rise=1  td=420n
  meas tran eleventh when ring_diff=0 rise=11 td=420n
  if first le 0 or eleventh le first
    let failed = 1
    let edges = 0
  else
    let edges = floor((fit_stop - first)/((eleventh - first)/10)) - 3
  end

  let edge_time = vector(edges + 1)*0
  let k = 1
  dowhile k le edges + 1
    let edge = -1
    meas tran edge when ring_diff=0 rise=$&k td=420n
    if edge le 0
      let failed = 1
    end
    let edge_time[k-1] = edge
    let k = k + 1
  end

  * period sequence at the midpoints of its edges
  let n = edges
  let period = edge_time[1,n] - edge_time[0,n-1]
  let t = (edge_time[1,n] + edge_time[0,n-1])/2
  let mean_period = mean(period)

  * remove constant and drift from the sine, cosine and periods, then solve
  * the remaining 2 x 2 normal equations
  let tc = t - mean(t)
  let tn = tc/sqrt(mean(tc*tc))
  let s  = sin(omega*t)
  let c  = cos(omega*t)
  let s1 = s - mean(s) - mean(s*tn)*tn
  let c1 = c - mean(c) - mean(c*tn)*tn
  let p1 = period - mean_period - mean(period*tn)*tn
  let ss = mean(s1*s1)
  let cc = mean(c1*c1)
  let sc = mean(s1*c1)
  let sp = mean(s1*p1)
  let cp = mean(c1*p1)
  let det = ss*cc - sc*sc
  let a_sin = (sp*cc - cp*sc)/det
  let a_cos = (cp*ss - sp*sc)/det
  let amplitude = sqrt(a_sin*a_sin + a_cos*a_cos)
  let dev_pct = 100*amplitude/mean_period
  let residual = p1 - a_sin*s1 - a_cos*c1
  let residual_pct = 100*sqrt(mean(residual*residual))/mean_period
  let period_ps = mean_period*1e12
  let mhz = 1e-6/mean_period
  echo "set point $&point: periods $&n period $&period_ps ps ($&mhz MHz), ripple $&dev_pct %, residual rms $&residual_pct %"
  if dev_pct gt worst
    let worst = dev_pct
  end
  let point = point + 1
end

if failed eq 1
  echo "ring edges missing, no figure"
  let worst = 99
end
echo "period_dev_pct = $&worst"
rusage time
.endc
.end
