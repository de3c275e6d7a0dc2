Tutrin ring start-up from the operating point and from hold
* ==============================================================================
* ring_start.sp - ring start with and without the hold pulse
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

* 1.2 V reaches vctrl through the loop filter's preset, from 1 kOhm
Vset  vset_s 0 1.2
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
* Ring on band 15 with its shifters and loads
* ------------------------------------------------------------------------------

Vhold hold_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rhold hold_s hold 1k
Vlow  low 0 0
Vhigh high 0 {vdd}
Ikick 0 p0 pulse(0 0 20n 50p 50p 50p 1)
xring vreg 0 hold high high high high low p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring

xls0 vdd 0 vreg p0 n0 clk   clkb  tutrin_lvshift
xls1 vdd 0 vreg p1 n1 d1p   d1n   tutrin_lvshift
xls2 vdd 0 vreg p2 n2 bufp  bufn  tutrin_lvshift
xls3 vdd 0 vreg p3 n3 d3p   d3n   tutrin_lvshift

xpre vdd 0 clk low pclk tutrin_prescaler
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
setplot const
let result = vector(12)

* three starts: from the operating point with hold low, the same with a
* 1 fC kick into p0 at 20 ns, and hold released at 20 ns
let run = vector(2)
let run[0] = 0
while run[0] < 3
  if run[0] = 0
    alter @vhold[pwl] = [ 0 0 1 0 ]
    alter @ikick[pulse] = [ 0 0 20n 50p 50p 50p 1 ]
  end
  if run[0] = 1
    alter @ikick[pulse] = [ 0 10u 20n 50p 50p 50p 1 ]
  end
  if run[0] = 2
    let hi = 2*vhalf
    alter @vhold[pwl] = [ 0 $&hi 20n $&hi 20.1n 0 ]
    alter @ikick[pulse] = [ 0 0 20n 50p 50p 50p 1 ]
  end
  tran 50p 300n 0 40p

  * count clk rises after 100 ns, timed only if clk still swings at the end
  let cmax = -1
  let cmin = -1
  meas tran cmax max v(clk) from=200n to=300n
  meas tran cmin min v(clk) from=200n to=300n
  let cycles = 0
  if cmax - cmin > vhalf
    let tfirst = -1
    let tlast = -1
    let per = -1
    meas tran tfirst when v(clk)=$hv rise=1 td=100n
    meas tran tlast when v(clk)=$hv rise=last
    meas tran per trig v(clk) val=$hv td=100n rise=1 targ v(clk) val=$hv td=100n rise=2
    let cycles = floor((tlast - tfirst)/per + 0.5) + 1
  end

  * differential swing of stage 0 against the rail over the same time
  let swing = -1
  let rail = -1
  let dd = abs(v(p0)-v(n0))
  meas tran swing avg dd from=100n to=300n
  meas tran rail avg v(vreg) from=100n to=300n
  let ratio = swing/rail
  let ok = 0
  if cycles >= 20
    if ratio > 0.5
      let ok = 1
    end
  end
  let idx = 4*run[0]
  let result[idx] = ok
  let idx = idx + 1
  let result[idx] = cycles
  let idx = idx + 1
  let result[idx] = ratio
  let idx = idx + 1
  let result[idx] = rail
  let run[0] = run[0] + 1
end

let a = result[0]
let b = result[1]
let c = result[2]
let d = result[3]
echo "start_free_ok = $&a"
echo "start_free_cycles = $&b"
echo "start_free_diff_ratio = $&c"
echo "start_free_rail_v = $&d"
let a = result[4]
let b = result[5]
let c = result[6]
let d = result[7]
echo "start_kick_ok = $&a"
echo "start_kick_cycles = $&b"
echo "start_kick_diff_ratio = $&c"
echo "start_kick_rail_v = $&d"
let a = result[8]
let b = result[9]
let c = result[10]
let d = result[11]
echo "start_hold_ok = $&a"
echo "start_hold_cycles = $&b"
echo "start_hold_diff_ratio = $&c"
echo "start_hold_rail_v = $&d"
.endc
.end
