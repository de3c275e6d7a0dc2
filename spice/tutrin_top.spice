* ==============================================================================
* tutrin_top.spice - Tutrin analog loop, blocks joined
* ==============================================================================
* Included by the benches; not a listed cell. Control pins come from the
* sequencer (bench sources until the logic is built).

.subckt tutrin_top vdd vss ref en_bias en_reg en_cp en_win hold preset presetb
+ b0 b1 b2 b3 b4 s0 s1 s2 clk_p clk_n pclk div win_hi win_lo vctrl vreg vmid

* ------------------------------------------------------------------------------
* Bias, regulator, window
* ------------------------------------------------------------------------------

xbias   vdd vss en_bias ib_reg ib_cp ib_win ib_dcc       tutrin_bias
xreg    vdd vss en_reg vctrl ib_reg vreg                 tutrin_regulator
xwin    vdd vss en_win ib_win vreg win_hi win_lo vmid    tutrin_window

* corrector's bias leg, terminated until the corrector is placed
XMdcc   ib_dcc ib_dcc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; receiver diode stand-in

* ------------------------------------------------------------------------------
* Ring and level shifters
* ------------------------------------------------------------------------------

xring   vreg vss hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3   tutrin_ring

* phase 0 feeds the divider, phase 2 the output buffer; 1 and 3 carry dummies
xls0    vdd vss vreg p0 n0 div_clk div_clkb    tutrin_lvshift
xls1    vdd vss vreg p1 n1 dum1_p dum1_n       tutrin_lvshift
xls2    vdd vss vreg p2 n2 buf_inp buf_inn     tutrin_lvshift
xls3    vdd vss vreg p3 n3 dum3_p dum3_n       tutrin_lvshift

* unused shifter outputs, loaded like the prescaler clock input
Cw_div_clkb  div_clkb  vss 6f   ; wire load
Cw_dum1_p    dum1_p    vss 6f   ; wire load
Cw_dum1_n    dum1_n    vss 6f   ; wire load
Cw_dum3_p    dum3_p    vss 6f   ; wire load
Cw_dum3_n    dum3_n    vss 6f   ; wire load

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

xpre    vdd vss div_clk mc pclk             tutrin_prescaler
xcnt    vdd vss pclk s0 s1 s2 mc div        tutrin_counter
Cw_div_clk   div_clk   vss 4f   ; wire load
Cw_pclk      pclk      vss 5f   ; wire load
Cw_mc        mc        vss 3f   ; wire load
Cw_div       div       vss 8f   ; wire load, counter to PFD

* ------------------------------------------------------------------------------
* Phase detector, charge pump, loop filter
* ------------------------------------------------------------------------------

xpfd    vdd vss ref div up upb dn dnb                      tutrin_pfd
xcp     vdd vss en_cp up upb dn dnb vreg ib_cp vctrl       tutrin_cp
xlpf    vss vctrl preset presetb vmid                      tutrin_lpf
Cw_vctrl     vctrl     vss 10f  ; wire load, pump to filter and regulator
Cw_vmid      vmid      vss 10f  ; wire load, window to filter

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

xbuf    vdd vss buf_inp buf_inn trimp trimn clk_p clk_n    tutrin_buffer
Cw_buf_inp   buf_inp   vss 4f   ; wire load
Cw_buf_inn   buf_inn   vss 4f   ; wire load

* trims held at half supply until the corrector drives them
XRtrim1 vdd  trimp vss sky130_fd_pr__res_high_po_0p35 l=40  ; about 40 kOhm, 22 uA divider
XRtrim2 trimp vss  vss sky130_fd_pr__res_high_po_0p35 l=40  ; matches the upper leg
XRtrim3 vdd  trimn vss sky130_fd_pr__res_high_po_0p35 l=40  ; as above for the n side
XRtrim4 trimn vss  vss sky130_fd_pr__res_high_po_0p35 l=40  ; matches the upper leg
XCtrimp trimp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30       ; 1.8 pF, holds the trim against gate kick
XCtrimn trimn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30       ; as above

.ends tutrin_top
