Tutrin charge pump bench: current law, matching, leakage and charge in lock
* ==============================================================================
* cp.sp - charge pump on the loop filter, biased from tutrin_bias
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_regulator.spice
.include ../spice/tutrin_cp.spice
.include ../spice/tutrin_lpf.spice
.include ../spice/tutrin_pfd.spice

* ------------------------------------------------------------------------------
* Supply, bias and control levels
* ------------------------------------------------------------------------------

Vdd   vdd   0     {vdd}
Ven   en_s  0     {vdd}
Ren   en_s  en    1k
xb1   vdd 0 en ib1 ib2 ib3 ib4 tutrin_bias
xb2   vdd 0 en ib5 ib6 ib7 ib8 tutrin_bias
xb3   vdd 0 en ib9 ib10 ib11 ib12 tutrin_bias
xb4   vdd 0 en ib13 ib14 ib15 ib16 tutrin_bias
XMD8  ib8  ib8  0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unused bias leg
XMD15 ib15 ib15 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unused bias leg
XMD16 ib16 ib16 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unused bias leg

Rhi   vdd   hi    1k
Rlo   lo    0     1k

* ------------------------------------------------------------------------------
* Static pumps on preset filters
* ------------------------------------------------------------------------------
* vmid comes through 3 kOhm, the window buffer's output resistance, and the
* preset holds each filter there. Each pump has its own regulator, so that
* vreg follows its vctrl as in the loop.

Vmid  vm    0     1.2
Rmup  vm    m_up  3k
Rmdn  vm    m_dn  3k
Rmidl vm    m_idl 3k
Rmoff vm    m_off 3k

xup   vdd 0 hi hi lo lo hi r_up  ib1 c_up  tutrin_cp
xdn   vdd 0 hi lo hi hi lo r_dn  ib2 c_dn  tutrin_cp
xidl  vdd 0 hi lo hi lo hi r_idl ib3 c_idl tutrin_cp
xoff  vdd 0 lo hi lo hi lo r_idl ib4 c_off tutrin_cp
Vmup  c_up  f_up  0
Vmdn  c_dn  f_dn  0
Vmidl c_idl f_idl 0
Vmoff c_off f_off 0
xfup  0 f_up  hi lo m_up  tutrin_lpf
xfdn  0 f_dn  hi lo m_dn  tutrin_lpf
xfidl 0 f_idl hi lo m_idl tutrin_lpf
xfoff 0 f_off hi lo m_off tutrin_lpf

* The filter resistor alone, for the loop gain G R
Vrf   rf    0     1
XRf   rf    0     0 sky130_fd_pr__res_high_po_1p41 l=40 ; as XR of tutrin_lpf

* The ring is a resistive load of its mean current here.
xrup  vdd 0 en f_up  ib5 r_up  tutrin_regulator
xrdn  vdd 0 en f_dn  ib6 r_dn  tutrin_regulator
xridl vdd 0 en f_idl ib7 r_idl tutrin_regulator
Rrup  r_up  0 300
Rrdn  r_dn  0 300
Rridl r_idl 0 300
.nodeset v(r_up)=0.85 v(r_dn)=0.85 v(r_idl)=0.85

* ------------------------------------------------------------------------------
* Lock: aligned ref and div into the detector, pump and released filter
* ------------------------------------------------------------------------------

Vref  ref_s 0     pulse(0 {vdd} 5n 80p 80p 19.92n 40n)
Rref  ref_s ref   150
Vdiv  div_s 0     pulse(0 {vdd} 5n 80p 80p 19.92n 40n)
Rdiv  div_s div   150
Cref  ref   0     5f
Cdiv  div   0     8f
xpfd10 vdd 0 ref div up10 upb10 dn10 dnb10 tutrin_pfd
xpfd12 vdd 0 ref div up12 upb12 dn12 dnb12 tutrin_pfd
xpfd14 vdd 0 ref div up14 upb14 dn14 dnb14 tutrin_pfd

* preset released at 2 ns
Vpre  pre_s 0     pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vpreb preb_s 0    pwl(0 0 2n 0 2.1n {vdd})
Rpre  pre_s pre   1k
Rpreb preb_s preb 1k
Vl10  vl10  0     1.0
Vl12  vl12  0     1.2
Vl14  vl14  0     1.4
Rl10  vl10  m10   3k
Rl12  vl12  m12   3k
Rl14  vl14  m14   3k

xl10  vdd 0 hi up10 upb10 dn10 dnb10 vr10 ib9  l10 tutrin_cp
xl12  vdd 0 hi up12 upb12 dn12 dnb12 vr12 ib10 l12 tutrin_cp
xl14  vdd 0 hi up14 upb14 dn14 dnb14 vr14 ib11 l14 tutrin_cp
Vml10 l10   k10   0
Vml12 l12   k12   0
Vml14 l14   k14   0
xfl10 0 k10 pre preb m10 tutrin_lpf
xfl12 0 k12 pre preb m12 tutrin_lpf
xfl14 0 k14 pre preb m14 tutrin_lpf
xrl10 vdd 0 en k10 ib12 vr10 tutrin_regulator
xrl12 vdd 0 en k12 ib13 vr12 tutrin_regulator
xrl14 vdd 0 en k14 ib14 vr14 tutrin_regulator
Rrl10 vr10 0 300
Rrl12 vr12 0 300
Rrl14 vr14 0 300
.ic v(vr10)=1.0 v(vr12)=1.2 v(vr14)=1.4 v(k10)=1.0 v(k12)=1.2 v(k14)=1.4
+ v(xfl10.rc)=1.0 v(xfl12.rc)=1.2 v(xfl14.rc)=1.4

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------------
* Current and matching against vctrl
* ------------------------------------------------------------------------------
* vmid runs past the 1.0 to 1.4 V range because the preset path moves each
* filter by Icp times about 3.5 kOhm. Down current is interpolated to the up
* pump's vctrl before the two are compared.

dc Vmid 0.85 1.55 0.025
let vup  = v(f_up)
let vdn  = v(f_dn)
let rail = v(r_dn)
let iup  = i(Vmup)*1e6
let idn  = -i(Vmdn)*1e6
let npt  = length(iup)
let mis_max = 0
let compared = 0
let k = 0
while k < npt
  if vup[k] >= 1.0
    if vup[k] <= 1.4
      let j = 0
      while j < npt - 2
        if vdn[j + 1] < vup[k]
          let j = j + 1
        else
          break
        end
      end
      let frac = (vup[k] - vdn[j])/(vdn[j + 1] - vdn[j])
      let idn_at = idn[j] + frac*(idn[j + 1] - idn[j])
      let mis = 200*abs(iup[k] - idn_at)/(iup[k] + idn_at)
      let compared = compared + 1
      if mis > mis_max
        let mis_max = mis
      end
    end
  end
  let k = k + 1
end
if compared < 5
  echo "Error: up and down currents compared at fewer than 5 points"
end
let leak = vecmax(abs(i(Vmidl)))*1e9
let off = vecmax(abs(i(Vmoff)))*1e9
let vup_lo = vecmin(vup)
let vup_hi = vecmax(vup)
echo "mismatch_max_pct = $&mis_max"
echo "vctrl_up_span_v = $&vup_lo $&vup_hi"
echo "leak_idle_na = $&leak"
echo "leak_off_na = $&off"

* ------------------------------------------------------------------------------
* Current against vreg
* ------------------------------------------------------------------------------

let k = 0
let icp_max = 0
while k < npt
  let r = rail[k]
  let icp = idn[k]
  if icp > icp_max
    let icp_max = icp
  end
  let mv = floor(1000*r + 0.5)
  echo "icp_ua_at_vreg_$&mv = $&icp"
  let k = k + 1
end
echo "icp_max_ua = $&icp_max"
let rf_ohm = 1/abs(i(Vrf)[0])
echo "r_filter_ohm = $&rf_ohm"

* ------------------------------------------------------------------------------
* Charge per cycle in lock
* ------------------------------------------------------------------------------
* The last two of seven cycles are compared to show that the pump, filter and
* regulator have settled after the preset release.

tran 10p 290n 40n 10p
meas tran qa10 integ i(Vml10) from=204n to=244n
meas tran qa12 integ i(Vml12) from=204n to=244n
meas tran qa14 integ i(Vml14) from=204n to=244n
meas tran qb10 integ i(Vml10) from=244n to=284n
meas tran qb12 integ i(Vml12) from=244n to=284n
meas tran qb14 integ i(Vml14) from=244n to=284n
meas tran vk10 avg v(k10) from=244n to=284n
meas tran vk12 avg v(k12) from=244n to=284n
meas tran vk14 avg v(k14) from=244n to=284n
let q10_fc = qb10*1e15
let q12_fc = qb12*1e15
let q14_fc = qb14*1e15
let drift = abs(qb10 - qa10)
if abs(qb12 - qa12) > drift
  let drift = abs(qb12 - qa12)
end
if abs(qb14 - qa14) > drift
  let drift = abs(qb14 - qa14)
end
let drift_fc = drift*1e15
echo "lock_vctrl_v = $&vk10 $&vk12 $&vk14"
echo "lock_charge_fc_1p0 = $&q10_fc"
echo "lock_charge_fc_1p2 = $&q12_fc"
echo "lock_charge_fc_1p4 = $&q14_fc"
echo "lock_charge_change_fc = $&drift_fc"
rusage time
.endc

.end
