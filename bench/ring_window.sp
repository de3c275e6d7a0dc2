Tutrin ring window: the end bands at the window comparator's thresholds
* ==============================================================================
* ring_window.sp - end bands just inside the window thresholds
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

* set point through the loop filter's preset, as in the ring bench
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
* Ring, shifters and loads
* ------------------------------------------------------------------------------

Vhold hold_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Rhold hold_s hold 1k
Vb0 b0_s 0 0
Vb1 b1_s 0 0
Vb2 b2_s 0 0
Vb3 b3_s 0 0
Vb4 b4_s 0 0
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Rb4 b4_s b4 1k

xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring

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
.param step_scale=1
.csparam step_scale={step_scale}
.options method=trap
.control
set num_threads=1
set hv = "$&vhalf"
save v(clk) v(vreg)

* ------------------------------------------------------------------------------
* Band 0 at the floor plus 20 mV, band 31 at the top less 20 mV
* ------------------------------------------------------------------------------
* The thresholds are 0.60 and 0.80 of vdd. Each run starts from its own
* operating point with the ring held, so the rail sits at the set point, and
* the period is read after the 250 ns that the rail needs after hold.

setplot const
let figures = vector(6)
let failed = vector(2)
let failed[0] = 0
let case = vector(2)
let case[0] = 0
while case[0] < 2
  let vdd_now = 2*vhalf
  let vt = 0.60*vdd_now + 0.02
  let bit = 0
  if case[0] = 1
    let vt = 0.80*vdd_now - 0.02
    let bit = vdd_now
  end
  alter vset dc = $&vt
  alter vb0 dc = $&bit
  alter vb1 dc = $&bit
  alter vb2 dc = $&bit
  alter vb3 dc = $&bit
  alter vb4 dc = $&bit

  * 50 steps a cycle up to 670 MHz in band 0 and 1.25 GHz in band 31
  let tm = 30p*step_scale
  if case[0] = 1
    let tm = 16p*step_scale
  end
  tran 10p 330n 0 $&tm

  * four periods from the second rise after 250 ns, rail averaged over each half
  * Band 0 at the floor runs near 80 MHz at ss and -40 C. The first rise after
  * td is skipped, as in the ring bench.
  let t1 = -1
  let t3 = -1
  let t5 = -1
  meas tran t1 when v(clk)=$hv rise=2 td=250n
  meas tran t3 when v(clk)=$hv rise=4 td=250n
  meas tran t5 when v(clk)=$hv rise=6 td=250n
  if t1 > 0 and t3 > t1 and t5 > t3
    let vfirst = -1
    let vlast = -1
    meas tran vfirst avg v(vreg) from=$&t1 to=$&t3
    meas tran vlast avg v(vreg) from=$&t3 to=$&t5
    let idx = 3*case[0]
    let figures[idx] = 4/(t5 - t1)/1e6
    let figures[idx+1] = (vfirst + vlast)/2
    let figures[idx+2] = 1e3*(vlast - vfirst)
    if abs(vlast - vfirst) > 1m or abs((vfirst + vlast)/2 - vt) > 5m
      echo "rail not settled at $&vt V: $&vfirst to $&vlast"
      let failed[0] = 1
    end
  else
    echo "ring stopped or slow at $&vt V"
    let failed[0] = 1
  end
  destroy all
  let case[0] = case[0] + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if failed[0] > 0
  echo "ERROR: a window edge was not measured"
else
  let a = figures[0]
  let b = figures[1]
  let c = figures[2]
  echo "f_b00_floor_mhz = $&a"
  echo "rail_b00_floor_v = $&b"
  echo "drift_b00_floor_mv = $&c"
  let a = figures[3]
  let b = figures[4]
  let c = figures[5]
  echo "f_b31_top_mhz = $&a"
  echo "rail_b31_top_v = $&b"
  echo "drift_b31_top_mv = $&c"
end
rusage time
.endc
.end
