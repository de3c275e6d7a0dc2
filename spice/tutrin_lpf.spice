* ==============================================================================
* tutrin_lpf.spice - series R-C loop filter with preset switches
* ==============================================================================

.subckt tutrin_lpf vss vctrl preset presetb vmid

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* MIM plates c1 (metal 3) sit on vss, so their bottom-plate capacitance, about
* 10% of each, lies across vss and loads neither node.
XR   vctrl rc vss sky130_fd_pr__res_high_po_1p41 l=40       ; 9.5 kOhm, crossover for G of 510 to 800 A.Hz/V
XC   rc    vss sky130_fd_pr__cap_mim_m3_1 w=67.5 l=67.5 m=12 ; 110 pF, zero near 150 kHz, peaking 1.4 dB or less
XC2  vctrl vss sky130_fd_pr__cap_mim_m3_1 w=37.2 l=37.2        ; 2.8 pF, pole near 6 MHz
Cw_vctrl vctrl vss 10f ; wire load
Cw_rc    rc    vss 10f ; wire load

* ------------------------------------------------------------------------------
* Preset switches
* ------------------------------------------------------------------------------
* The cell has no vdd, so each p-channel side is two devices in series whose
* shared well floats on the middle node. A released filter node away from vmid
* then forward biases one junction into a well that only the reverse-biased
* other junction can drain, which keeps the leakage at junction level.
XMNC  rc    preset  vmid  vss   sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low Vt, carries the ramp below 0.9 V
XMPC1 rc    presetb pwc   pwc   sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; pair near 1.4 kOhm at 1.14 V, ss and -40 C
XMPC2 pwc   presetb vmid  pwc   sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as XMPC1
XMNV  vctrl preset  vmid  vss   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, limits charge injection
XMPV1 vctrl presetb pwv   pwv   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small, limits charge injection
XMPV2 pwv   presetb vmid  pwv   sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as XMPV1
Cw_pwc pwc vss 5f ; wire load
Cw_pwv pwv vss 2f ; wire load

.ends tutrin_lpf
