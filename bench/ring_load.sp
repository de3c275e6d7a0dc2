Tutrin ring load on a fixed rail, for the regulator's stability and noise runs
* ==============================================================================
* ring_load.sp - ring supply current and conductance at two rails
* ==============================================================================

.include ../spice/tutrin_ring.spice
.include ../spice/tutrin_lvshift.spice
.include ../spice/tutrin_prescaler.spice

* ------------------------------------------------------------------------------
* Fixed rail, 25 ns steps: 1.0, 1.03, 1.4, 1.43 V at band 31, then at band 0
* ------------------------------------------------------------------------------

* The rail here is a fixture that measures the ring as a load; the regulator
* is not in this deck.
Vdd   vdd  0 {vdd}
Vreg  vreg 0 pwl(0 1.0 25n 1.0 25.1n 1.03 50n 1.03 50.1n 1.4 75n 1.4 75.1n 1.43
+ 100n 1.43 100.1n 1.0 125n 1.0 125.1n 1.03 150n 1.03 150.1n 1.4 175n 1.4 175.1n 1.43 200n 1.43)
Vband band_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rb0   band_s b0 1k
Rb1   band_s b1 1k
Rb2   band_s b2 1k
Rb3   band_s b3 1k
Rb4   band_s b4 1k
Vhold hold_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Rhold hold_s hold 1k

* ------------------------------------------------------------------------------
* Ring, shifters and loads
* ------------------------------------------------------------------------------

xring vreg 0 hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3 tutrin_ring
xls0  vdd 0 vreg p0 n0 clk  clkb tutrin_lvshift
xls1  vdd 0 vreg p1 n1 d1p  d1n  tutrin_lvshift
xls2  vdd 0 vreg p2 n2 bufp bufn tutrin_lvshift
xls3  vdd 0 vreg p3 n3 d3p  d3n  tutrin_lvshift
Vmc   mc_s 0 0
Rmc   mc_s mc 1k
xpre  vdd 0 clk mc pclk tutrin_prescaler
Cw_clk  clk  0 4f   ; wire load
Cw_pclk pclk 0 5f   ; wire load
Cw_clkb clkb 0 6f   ; wire load
Cbufp   bufp 0 15f  ; output buffer input
Cbufn   bufn 0 15f  ; output buffer input
Cw_d1p  d1p  0 6f   ; wire load
Cw_d1n  d1n  0 6f   ; wire load
Cw_d3p  d3p  0 6f   ; wire load
Cw_d3n  d3n  0 6f   ; wire load

.options method=trap
.tran 20p 200n 0 20p

.control
set num_threads=1
run

* mean current over the last 13 ns of each step
meas tran i_b31_100 avg i(Vreg) from=12n  to=25n
meas tran i_b31_103 avg i(Vreg) from=37n  to=50n
meas tran i_b31_140 avg i(Vreg) from=62n  to=75n
meas tran i_b31_143 avg i(Vreg) from=87n  to=100n
meas tran i_b0_100  avg i(Vreg) from=112n to=125n
meas tran i_b0_103  avg i(Vreg) from=137n to=150n
meas tran i_b0_140  avg i(Vreg) from=162n to=175n
meas tran i_b0_143  avg i(Vreg) from=187n to=200n

let b31_low_ma  = -i_b31_103*1e3
let b31_low_ms  = (i_b31_100 - i_b31_103)/0.03*1e3
let b31_high_ma = -i_b31_143*1e3
let b31_high_ms = (i_b31_140 - i_b31_143)/0.03*1e3
let b0_low_ma   = -i_b0_103*1e3
let b0_low_ms   = (i_b0_100 - i_b0_103)/0.03*1e3
let b0_high_ma  = -i_b0_143*1e3
let b0_high_ms  = (i_b0_140 - i_b0_143)/0.03*1e3
echo "b31_low_ma = $&b31_low_ma"
echo "b31_low_ms = $&b31_low_ms"
echo "b31_high_ma = $&b31_high_ma"
echo "b31_high_ms = $&b31_high_ms"
echo "b0_low_ma = $&b0_low_ma"
echo "b0_low_ms = $&b0_low_ms"
echo "b0_high_ma = $&b0_high_ma"
echo "b0_high_ms = $&b0_high_ms"
rusage time
.endc
.end
