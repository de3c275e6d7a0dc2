tutrin_cp bench: pump current, matching, leakage and charge in lock
* ==============================================================================
* cp.sp - charge pump currents and lock charge
* ==============================================================================

.include ../spice/tutrin_cp.spice
.include ../spice/tutrin_pfd.spice

.param vbias=1.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ib1   vdd   ib1   10u
Ib2   vdd   ib2   10u
Ib3   vdd   ib3   10u
Ib4   vdd   ib4   10u
Ib5   vdd   ib5   10u
Ib6   vdd   ib6   10u
Ib7   vdd   ib7   10u
Ib8   vdd   ib8   10u
Ib9   vdd   ib9   10u

* static control levels through 1 kOhm
Rhi   vdd   hi    1k
Rlo   lo    0     1k

* ------------------------------------------------------------------------------
* Static pumps, vreg tied to vctrl
* ------------------------------------------------------------------------------

Vc    vc    0     {vbias}
Vmup  vc    c_up   0
Vmdn  vc    c_dn   0
Vmidl vc    c_idl  0
Vmoff vc    c_off  0
xup   vdd 0 hi hi lo lo hi vc ib1 c_up  tutrin_cp
xdn   vdd 0 hi lo hi hi lo vc ib2 c_dn  tutrin_cp
xidl  vdd 0 hi lo hi lo hi vc ib3 c_idl tutrin_cp
xoff  vdd 0 lo hi lo hi lo vc ib4 c_off tutrin_cp

* current against vreg at vctrl = 1.2 V
Vr    vr    0     1.2
Vc12  vc12  0     1.2
Vmrup vc12  c_rup  0
Vmrdn vc12  c_rdn  0
xrup  vdd 0 hi hi lo lo hi vr ib5 c_rup tutrin_cp
xrdn  vdd 0 hi lo hi hi lo vr ib6 c_rdn tutrin_cp

* ------------------------------------------------------------------------------
* Lock: aligned ref and div into the detector and pump
* ------------------------------------------------------------------------------

Vref  ref_s 0     pulse(0 {vdd} 5n 80p 80p 19.92n 40n)
Rref  ref_s ref   150
Vdiv  div_s 0     pulse(0 {vdd} 5n 80p 80p 19.92n 40n)
Rdiv  div_s div   150
xpfd10 vdd 0 ref div up10 upb10 dn10 dnb10 tutrin_pfd
xpfd12 vdd 0 ref div up12 upb12 dn12 dnb12 tutrin_pfd
xpfd14 vdd 0 ref div up14 upb14 dn14 dnb14 tutrin_pfd

Vl10  vl10  0     1.0
Vl12  vl12  0     1.2
Vl14  vl14  0     1.4
Vml10 vl10  l10   0
Vml12 vl12  l12   0
Vml14 vl14  l14   0
xl10  vdd 0 hi up10 upb10 dn10 dnb10 vl10 ib7 l10 tutrin_cp
xl12  vdd 0 hi up12 upb12 dn12 dnb12 vl12 ib8 l12 tutrin_cp
xl14  vdd 0 hi up14 upb14 dn14 dnb14 vl14 ib9 l14 tutrin_cp

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------------
* Current and matching against vctrl
* ------------------------------------------------------------------------------

dc Vc 1.0 1.4 0.05
let iup  = -i(Vmup)*1e6
let idn  = i(Vmdn)*1e6
let mis  = 100*abs(iup - idn)/((iup + idn)/2)
let mis_max = vecmax(mis)
let leak = vecmax(abs(i(Vmidl)))*1e9
let leak_pct = 100*leak*1e-3/vecmin(idn)
let off = vecmax(abs(i(Vmoff)))*1e9
let up10 = iup[0]
let up12 = iup[4]
let up14 = iup[8]
let dn10 = idn[0]
let dn12 = idn[4]
let dn14 = idn[8]
let ratio = (up14 + dn14)/(up10 + dn10)
set icp10 = "$&dn10"
set icp12 = "$&dn12"
set icp14 = "$&dn14"
echo "icp_up_ua_1p0 = $&up10"
echo "icp_up_ua_1p2 = $&up12"
echo "icp_up_ua_1p4 = $&up14"
echo "icp_dn_ua_1p0 = $&dn10"
echo "icp_dn_ua_1p2 = $&dn12"
echo "icp_dn_ua_1p4 = $&dn14"
echo "mismatch_max_pct = $&mis_max"
echo "icp_ratio_1p4_1p0 = $&ratio"
echo "leak_idle_na = $&leak"
echo "leak_idle_pct = $&leak_pct"
echo "leak_off_na = $&off"

* ------------------------------------------------------------------------------
* Current against vreg
* ------------------------------------------------------------------------------

dc Vr 0.9 1.5 0.1
let rup = -i(Vmrup)*1e6
let rdn = i(Vmrdn)*1e6
let r09 = (rup[0] + rdn[0])/2
let r10 = (rup[1] + rdn[1])/2
let r12 = (rup[3] + rdn[3])/2
let r14 = (rup[5] + rdn[5])/2
let r15 = (rup[6] + rdn[6])/2
let slope = (r14 - r10)/0.4
let v0 = 1.0 - r10/slope
echo "icp_ua_vreg_0p9 = $&r09"
echo "icp_ua_vreg_1p0 = $&r10"
echo "icp_ua_vreg_1p2 = $&r12"
echo "icp_ua_vreg_1p4 = $&r14"
echo "icp_ua_vreg_1p5 = $&r15"
echo "icp_slope_ua_per_v = $&slope"
echo "icp_intercept_v = $&v0"

* ------------------------------------------------------------------------------
* Charge per cycle in lock
* ------------------------------------------------------------------------------

tran 10p 130n 40n
meas tran q10 integ i(Vml10) from=84n to=124n
meas tran q12 integ i(Vml12) from=84n to=124n
meas tran q14 integ i(Vml14) from=84n to=124n
let q10_fc = -q10*1e15
let q12_fc = -q12*1e15
let q14_fc = -q14*1e15
let off10 = 1e3*q10_fc/$icp10
let off12 = 1e3*q12_fc/$icp12
let off14 = 1e3*q14_fc/$icp14
let off_ps = abs(off10)
if abs(off12) > off_ps
  let off_ps = abs(off12)
end
if abs(off14) > off_ps
  let off_ps = abs(off14)
end
echo "lock_charge_fc_1p0 = $&q10_fc"
echo "lock_charge_fc_1p2 = $&q12_fc"
echo "lock_charge_fc_1p4 = $&q14_fc"
echo "lock_offset_ps_max = $&off_ps"
.endc

.end
