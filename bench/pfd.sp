tutrin_pfd bench: reset delay, gain near zero phase and power-up recovery
* ==============================================================================
* pfd.sp - phase detector timing and linearity through the pump
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_pfd.spice
.include ../spice/tutrin_cp.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en_s  0     {vdd}
Ren   en_s  en    1k
xbias vdd   0     en ib_reg ib ib_win ib_dcc tutrin_bias
XDREG ib_reg ib_reg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDWIN ib_win ib_win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCC ib_dcc ib_dcc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rhi   vdd   hi    1k
Vc    vc    0     1.2
Vm    vc    vcp   0

* ------------------------------------------------------------------------------
* Detector and pump, div stepped from -200 to +200 ps
* ------------------------------------------------------------------------------

* div moves by 50 ps a cycle, from 200 ps early to 200 ps late
Vref  ref_s 0     pulse(0 {vdd} 5n 80p 80p 19.92n 40n)
Rref  ref_s ref   150
Vdiv  div_s 0     pwl(0 0 4800p 0 4880p {vdd} 25000p {vdd} 25080p 0 44850p 0 44930p {vdd} 
+ 65000p {vdd} 65080p 0 84900p 0 84980p {vdd} 105000p {vdd} 105080p 0 124950p 0 
+ 125030p {vdd} 145000p {vdd} 145080p 0 165000p 0 165080p {vdd} 185000p {vdd} 185080p 0 
+ 205050p 0 205130p {vdd} 225000p {vdd} 225080p 0 245100p 0 245180p {vdd} 265000p {vdd} 
+ 265080p 0 285150p 0 285230p {vdd} 305000p {vdd} 305080p 0 325200p 0 325280p {vdd} 
+ 345000p {vdd} 345080p 0)
Rdiv  div_s div   150
xpfd  vdd 0 ref div up upb dn dnb tutrin_pfd
xcp   vdd 0 hi up upb dn dnb vc ib vcp tutrin_cp

* ------------------------------------------------------------------------------
* Power-up states
* ------------------------------------------------------------------------------

* ref and div start high, so the armed nodes hold whatever they powered up
* with. ref then rises at 25 ns and 65 ns, div 2 ns later, and both stay
* high after that.
Vref2 ref2_s 0    pwl(0 {vdd} 10n {vdd} 10.08n 0 25n 0 25.08n {vdd} 50n {vdd} 50.08n 0 65n 0 65.08n {vdd})
Rref2 ref2_s ref2 150
Vdiv2 div2_s 0    pwl(0 {vdd} 12n {vdd} 12.08n 0 27n 0 27.08n {vdd} 52n {vdd} 52.08n 0 67n 0 67.08n {vdd})
Rdiv2 div2_s div2 150
xs00  vdd 0 ref2 div2 up00 upb00 dn00 dnb00 tutrin_pfd
xs01  vdd 0 ref2 div2 up01 upb01 dn01 dnb01 tutrin_pfd
xs10  vdd 0 ref2 div2 up10 upb10 dn10 dnb10 tutrin_pfd
xs11  vdd 0 ref2 div2 up11 upb11 dn11 dnb11 tutrin_pfd
xsrst vdd 0 ref2 div2 uprs upbrs dnrs dnbrs tutrin_pfd
.ic v(xs00.au)=0 v(xs00.ad)=0
.ic v(xs01.au)=0 v(xs01.ad)={vdd}
.ic v(xs10.au)={vdd} v(xs10.ad)=0
.ic v(xs11.au)={vdd} v(xs11.ad)={vdd}
.ic v(xsrst.rst)={vdd} v(xsrst.au)={vdd}

* pump switch loads
Cl00  up00  0 6f
Cl01  up01  0 6f
Cl10  up10  0 6f
Cl11  up11  0 6f
Clrs  uprs  0 6f
Cd00  dn00  0 6f
Cd01  dn01  0 6f
Cd10  dn10  0 6f
Cd11  dn11  0 6f
Cdrs  dnrs  0 6f

.control
set num_threads=1
option method=trap
tran 10p 370n 0 10p

let half = v(vdd)[0]/2

* ------------------------------------------------------------------------------
* Reset delay and output alignment, aligned cycle
* ------------------------------------------------------------------------------

meas tran w_up trig v(up) val=$&half rise=1 td=160n targ v(up) val=$&half fall=1 td=160n
meas tran w_dn trig v(dn) val=$&half rise=1 td=160n targ v(dn) val=$&half fall=1 td=160n
meas tran s_ur trig v(up) val=$&half rise=1 td=160n targ v(upb) val=$&half fall=1 td=160n
meas tran s_uf trig v(up) val=$&half fall=1 td=160n targ v(upb) val=$&half rise=1 td=160n
meas tran s_dr trig v(dn) val=$&half rise=1 td=160n targ v(dnb) val=$&half fall=1 td=160n
meas tran s_df trig v(dn) val=$&half fall=1 td=160n targ v(dnb) val=$&half rise=1 td=160n
let reset_ps = 1e12*w_up
if w_dn < w_up
  let reset_ps = 1e12*w_dn
end
let wu_ps = 1e12*w_up
let wd_ps = 1e12*w_dn
let skew = abs(s_ur)
if abs(s_uf) > skew
  let skew = abs(s_uf)
end
if abs(s_dr) > skew
  let skew = abs(s_dr)
end
if abs(s_df) > skew
  let skew = abs(s_df)
end
let skew_ps = 1e12*skew
echo "up_width_ps = $&wu_ps"
echo "dn_width_ps = $&wd_ps"
echo "reset_delay_ps = $&reset_ps"
echo "skew_max_ps = $&skew_ps"

* ------------------------------------------------------------------------------
* Charge per cycle against phase offset
* ------------------------------------------------------------------------------

meas tran q_m200 integ i(Vm) from=0n to=40n
let c_m200 = -q_m200*1e15
echo "pd_charge_fc_m200 = $&c_m200"
meas tran q_m150 integ i(Vm) from=40n to=80n
let c_m150 = -q_m150*1e15
echo "pd_charge_fc_m150 = $&c_m150"
meas tran q_m100 integ i(Vm) from=80n to=120n
let c_m100 = -q_m100*1e15
echo "pd_charge_fc_m100 = $&c_m100"
meas tran q_m50 integ i(Vm) from=120n to=160n
let c_m50 = -q_m50*1e15
echo "pd_charge_fc_m50 = $&c_m50"
meas tran q_p0 integ i(Vm) from=160n to=200n
let c_p0 = -q_p0*1e15
echo "pd_charge_fc_p0 = $&c_p0"
meas tran q_p50 integ i(Vm) from=200n to=240n
let c_p50 = -q_p50*1e15
echo "pd_charge_fc_p50 = $&c_p50"
meas tran q_p100 integ i(Vm) from=240n to=280n
let c_p100 = -q_p100*1e15
echo "pd_charge_fc_p100 = $&c_p100"
meas tran q_p150 integ i(Vm) from=280n to=320n
let c_p150 = -q_p150*1e15
echo "pd_charge_fc_p150 = $&c_p150"
meas tran q_p200 integ i(Vm) from=320n to=360n
let c_p200 = -q_p200*1e15
echo "pd_charge_fc_p200 = $&c_p200"
* gain in fC/ps is uA; a dead zone shows as a low gain near zero
let gain_zero = 1e3*(c_p50 - c_m50)/100
let gain_wide = 1e3*(c_p200 - c_m200)/400
let gain_ratio = 100*gain_zero/gain_wide
let dev = 0
let d_m200 = abs(c_m200 - (c_m200 + (c_p200 - c_m200)*(-200+200)/400))
if d_m200 > dev
  let dev = d_m200
end
let d_m150 = abs(c_m150 - (c_m200 + (c_p200 - c_m200)*(-150+200)/400))
if d_m150 > dev
  let dev = d_m150
end
let d_m100 = abs(c_m100 - (c_m200 + (c_p200 - c_m200)*(-100+200)/400))
if d_m100 > dev
  let dev = d_m100
end
let d_m50 = abs(c_m50 - (c_m200 + (c_p200 - c_m200)*(-50+200)/400))
if d_m50 > dev
  let dev = d_m50
end
let d_p0 = abs(c_p0 - (c_m200 + (c_p200 - c_m200)*(0+200)/400))
if d_p0 > dev
  let dev = d_p0
end
let d_p50 = abs(c_p50 - (c_m200 + (c_p200 - c_m200)*(50+200)/400))
if d_p50 > dev
  let dev = d_p50
end
let d_p100 = abs(c_p100 - (c_m200 + (c_p200 - c_m200)*(100+200)/400))
if d_p100 > dev
  let dev = d_p100
end
let d_p150 = abs(c_p150 - (c_m200 + (c_p200 - c_m200)*(150+200)/400))
if d_p150 > dev
  let dev = d_p150
end
let d_p200 = abs(c_p200 - (c_m200 + (c_p200 - c_m200)*(200+200)/400))
if d_p200 > dev
  let dev = d_p200
end
let lin_ps = 1e3*dev/gain_wide
echo "pd_gain_zero_ua = $&gain_zero"
echo "pd_gain_wide_ua = $&gain_wide"
echo "pd_gain_zero_pct = $&gain_ratio"
echo "pd_linearity_ps = $&lin_ps"

* ------------------------------------------------------------------------------
* Power-up recovery
* ------------------------------------------------------------------------------

* After the first ref and div edges (25 and 27 ns) every state must be idle by
* 30 ns and give a 2 ns up pulse and a reset-length dn pulse in the next cycle.
let pass = 0
meas tran ru_00 trig v(up00) val=$&half rise=1 td=60n targ v(up00) val=$&half fall=1 td=60n
meas tran rd_00 trig v(dn00) val=$&half rise=1 td=60n targ v(dn00) val=$&half fall=1 td=60n
meas tran vu_00 find v(up00) at=30n
meas tran vd_00 find v(dn00) at=30n
if vu_00 < 0.2*half & vd_00 < 0.2*half & abs(ru_00 - 2e-9 - rd_00) < 50e-12 & rd_00 > 150e-12 & rd_00 < 500e-12
  let pass = pass + 1
end
meas tran ru_01 trig v(up01) val=$&half rise=1 td=60n targ v(up01) val=$&half fall=1 td=60n
meas tran rd_01 trig v(dn01) val=$&half rise=1 td=60n targ v(dn01) val=$&half fall=1 td=60n
meas tran vu_01 find v(up01) at=30n
meas tran vd_01 find v(dn01) at=30n
if vu_01 < 0.2*half & vd_01 < 0.2*half & abs(ru_01 - 2e-9 - rd_01) < 50e-12 & rd_01 > 150e-12 & rd_01 < 500e-12
  let pass = pass + 1
end
meas tran ru_10 trig v(up10) val=$&half rise=1 td=60n targ v(up10) val=$&half fall=1 td=60n
meas tran rd_10 trig v(dn10) val=$&half rise=1 td=60n targ v(dn10) val=$&half fall=1 td=60n
meas tran vu_10 find v(up10) at=30n
meas tran vd_10 find v(dn10) at=30n
if vu_10 < 0.2*half & vd_10 < 0.2*half & abs(ru_10 - 2e-9 - rd_10) < 50e-12 & rd_10 > 150e-12 & rd_10 < 500e-12
  let pass = pass + 1
end
meas tran ru_11 trig v(up11) val=$&half rise=1 td=60n targ v(up11) val=$&half fall=1 td=60n
meas tran rd_11 trig v(dn11) val=$&half rise=1 td=60n targ v(dn11) val=$&half fall=1 td=60n
meas tran vu_11 find v(up11) at=30n
meas tran vd_11 find v(dn11) at=30n
if vu_11 < 0.2*half & vd_11 < 0.2*half & abs(ru_11 - 2e-9 - rd_11) < 50e-12 & rd_11 > 150e-12 & rd_11 < 500e-12
  let pass = pass + 1
end
meas tran ru_rs trig v(uprs) val=$&half rise=1 td=60n targ v(uprs) val=$&half fall=1 td=60n
meas tran rd_rs trig v(dnrs) val=$&half rise=1 td=60n targ v(dnrs) val=$&half fall=1 td=60n
meas tran vu_rs find v(uprs) at=30n
meas tran vd_rs find v(dnrs) at=30n
if vu_rs < 0.2*half & vd_rs < 0.2*half & abs(ru_rs - 2e-9 - rd_rs) < 50e-12 & rd_rs > 150e-12 & rd_rs < 500e-12
  let pass = pass + 1
end
echo "recovery_states = 5"
echo "recovery_pass = $&pass"
.endc

.end
