Tutrin ring gain: frequency against the rail at bands 31 and 0 through the regulator
* ==============================================================================
* ring_gain.sp - ring frequency against the rail, end bands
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

* vctrl falls in 60 mV steps through 1 kOhm onto the filter's shunt capacitance,
* from the top so that a ring that stops near 1.0 V does so in the last step
Vctrl vctrl_s 0 pwl(0 1.46
+ 255n 1.46 256n 1.40
+ 405n 1.40 406n 1.34
+ 555n 1.34 556n 1.28
+ 705n 1.28 706n 1.22
+ 855n 1.22 856n 1.16
+ 1005n 1.16 1006n 1.10
+ 1155n 1.10 1156n 1.04
+ 1305n 1.04 1306n 0.98
+ 1455n 0.98 1456n 1.46
+ 1710n 1.46 1711n 1.40
+ 1860n 1.40 1861n 1.34
+ 2010n 1.34 2011n 1.28
+ 2160n 1.28 2161n 1.22
+ 2310n 1.22 2311n 1.16
+ 2460n 1.16 2461n 1.10
+ 2610n 1.10 2611n 1.04
+ 2760n 1.04 2761n 0.98)
Rctrl vctrl_s vctrl 1k
Cctrl vctrl 0 3p
.ic v(vreg)=1.46
xreg  vdd 0 en vctrl ib_reg vreg tutrin_regulator

* ------------------------------------------------------------------------------
* Ring: band 31, then band 0 restarted from hold
* ------------------------------------------------------------------------------

Vhold hold_s 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 1455n 0 1455.1n {vdd} 1460n {vdd} 1460.1n 0)
Rhold hold_s hold 1k
Vband band_s 0 pwl(0 {vdd} 1455n {vdd} 1455.1n 0)
Rb0 band_s b0 1k
Rb1 band_s b1 1k
Rb2 band_s b2 1k
Rb3 band_s b3 1k
Rb4 band_s b4 1k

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
tran 20p 2.91u 0 40p

* ------------------------------------------------------------------------------
* Six periods and the mean rail, late in each step
* ------------------------------------------------------------------------------
* A stopped ring prints 0 MHz, which the reader drops.

let k = 0
while k < 18
  let ta = 105n + k*150n + 85n
  if k > 8
    let ta = 1560n + (k - 9)*150n + 85n
  end
  let tb = ta + 60n
  let per = -1
  let rail = -1
  meas tran per trig v(clk) val=$hv td=$&ta rise=1 targ v(clk) val=$hv td=$&ta rise=7
  meas tran rail avg v(vreg) from=$&ta to=$&tb
  let freq = 0
  if per > 0
    if per < 60n
      let freq = 6/per/1e6
    end
  end
  set kk = "$&k"
  echo "f_mhz_{$kk} = $&freq"
  echo "vreg_v_{$kk} = $&rail"
  let k = k + 1
end
rusage time
.endc
.end
