Tutrin ring band: one band on a set bench rail, each phase pair into its shifter
* ==============================================================================
* ring_band.sp - drawn ring, any band and bench rail
* ==============================================================================

.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice

* Defaults are ring_alone's: band 31 on 1.4 V, read by 100 ns.
.param rail = 1.4
.param band = 31
.param stop = 100n

* ------------------------------------------------------------------------------
* Bench rail
* ------------------------------------------------------------------------------
* As in ring_alone: the rail through 2 Ohm and 1 nH, decoupled by 200 pF with
* 0.5 Ohm of ESR.

Vrail rail_s 0 {rail}
Rrail rail_s rail_r 2
Lrail rail_r vreg 1n
Cdec  vreg dec_r 200p
Rdec  dec_r 0 0.5

Vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

Vhold hold_s 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Rhold hold_s hold 1k
Vb0 b0_s 0 {vdd*(floor(band/1)  - 2*floor(band/2))}
Vb1 b1_s 0 {vdd*(floor(band/2)  - 2*floor(band/4))}
Vb2 b2_s 0 {vdd*(floor(band/4)  - 2*floor(band/8))}
Vb3 b3_s 0 {vdd*(floor(band/8)  - 2*floor(band/16))}
Vb4 b4_s 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Rb0 b0_s b0 1k
Rb1 b1_s b1 1k
Rb2 b2_s b2 1k
Rb3 b3_s b3 1k
Rb4 b4_s b4 1k

xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring

* ------------------------------------------------------------------------------
* Shifters and their loads
* ------------------------------------------------------------------------------

xls0 vdd 0 vreg p0 n0 clk  clkb tutrin_lvshift
xls1 vdd 0 vreg p1 n1 d1p  d1n  tutrin_lvshift
xls2 vdd 0 vreg p2 n2 bufp bufn tutrin_lvshift
xls3 vdd 0 vreg p3 n3 d3p  d3n  tutrin_lvshift
Cclk  clk  0 10f ; prescaler input and wire
Cclkb clkb 0 6f  ; wire load
Cbufp bufp 0 15f ; output buffer input
Cbufn bufn 0 15f ; output buffer input
Cd1p  d1p  0 6f  ; wire load
Cd1n  d1n  0 6f  ; wire load
Cd3p  d3p  0 6f  ; wire load
Cd3n  d3n  0 6f  ; wire load

* ------------------------------------------------------------------------------
* Frequency
* ------------------------------------------------------------------------------
* Two windows of 16 periods after 40 ns, as in ring_alone. A ring under about
* 530 MHz needs a later stop than 100 ns (band 0 near 230 MHz reads by 180 ns).
* The figure is printed only when the ring runs and the two windows agree
* within 0.05%.

.csparam tstop = {stop}
.csparam band_now = {band}
.csparam rail_set = {rail}
.options method=trap
.control
set num_threads=1
save v(p0) v(n0) v(vreg)
tran 5p $&tstop 0 20p

meas tran ta when v(p0)=v(n0) rise=1 td=40n
meas tran tb when v(p0)=v(n0) rise=17 td=40n
meas tran tc when v(p0)=v(n0) rise=33 td=40n
meas tran rail_v avg v(vreg) from=40n to=$&tstop
echo "band = $&band_now"
echo "rail_set_v = $&rail_set"
if ta > 0 & tb > ta & tc > tb
  let first = 16/(tb - ta)
  let second = 16/(tc - tb)
  let drift_pct = 100*abs(second - first)/first
  let f_ring_mhz = second/1e6
  if drift_pct < 0.05
    echo "f_ring_mhz = $&f_ring_mhz"
  else
    echo "ERROR: frequency drifts $&drift_pct % between windows"
  end
  echo "window_drift_pct = $&drift_pct"
  echo "rail_v = $&rail_v"
else
  echo "ERROR: the ring made fewer than 33 cycles between 40 ns and the stop"
end
rusage time
.endc
.end
