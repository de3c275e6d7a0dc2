Tutrin loop-filter preset from empty capacitors
* ==============================================================================
* preset.sp - loop-filter preset settling from empty capacitors
* ==============================================================================

.include ../spice/tutrin_bias.spice
.include ../spice/tutrin_window.spice
.include ../spice/tutrin_lpf.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
Ven enp 0 pwl(0 0 100p {vdd})
Ren enp en 1k
Vpre prep 0 {vdd}
Rpre prep preset 1k
Vpreb prebp 0 0
Rpreb prebp presetb 1k

* ------------------------------------------------------------------------------
* Bias, window and filter
* ------------------------------------------------------------------------------
XB   vdd 0 en ib_reg ib_cp ib_win ib_dcc tutrin_bias
Rreg ib_reg 0 60k
Rcp  ib_cp  0 60k
Rdcc ib_dcc 0 60k
XW   vdd 0 en ib_win vreg win_hi win_lo vmid tutrin_window
Vreg vreg 0 {0.667*vdd}
XF   0 vctrl preset presetb vmid tutrin_lpf
Cw_vmid vmid 0 10f

* Released filters held at the ends of the vctrl range, for leakage
Vlkm lkm 0 {0.667*vdd}
Vlkh lkh 0 1.4
Vlkl lkl 0 1.0
Vlkp lkp 0 0
Vlkn lkn 0 {vdd}
XFH  0 lkh lkp lkn lkm tutrin_lpf
XFL  0 lkl lkp lkn lkm tutrin_lpf

* Both filter nodes start empty
.ic v(vctrl)=0 v(xf.rc)=0 v(vmid)=0

.options method=trap
.control
set num_threads=1
op
let lpf_leak_hi_na = i(vlkh)*1e9
let lpf_leak_lo_na = i(vlkl)*1e9
echo "lpf_leak_hi_na = $&lpf_leak_hi_na"
echo "lpf_leak_lo_na = $&lpf_leak_lo_na"
tran 2n 2.5u 0 5n uic
meas tran vmid_at   find v(vmid)  at=1.92u
meas tran vctrl_at  find v(vctrl) at=1.92u
meas tran node_at   find v(xf.rc) at=1.92u
meas tran vmid_end  avg v(vmid)   from=2.3u to=2.5u
meas tran tap_end   avg v(xw.t067) from=2.3u to=2.5u
let preset_vctrl_mv = (vctrl_at - vmid_at)*1000
let preset_node_mv = (node_at - vmid_at)*1000
let vmid_settle_mv = (vmid_at - tap_end)*1000
let passed = 0
if abs(preset_vctrl_mv) < 5 and abs(preset_node_mv) < 5
  let passed = 1
end
echo "vmid_v = $&vmid_at"
echo "preset_vctrl_mv = $&preset_vctrl_mv"
echo "preset_node_mv = $&preset_node_mv"
echo "vmid_from_tap_mv = $&vmid_settle_mv"
echo "pass = $&passed"
.endc
.end
