* ==============================================================================
* tutrin_cp.spice - gain-normalised current-steering charge pump
* ==============================================================================

.subckt tutrin_cp vdd vss en up upb dn dnb vreg ibias vctrl

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------

XMNib   ibias ibias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 10 uA in, about 0.7 V
XMPen   enb   en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; minimum inverter
XMNen   enb   en    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter

* ------------------------------------------------------------------------------
* Ring pull-up replica
* ------------------------------------------------------------------------------

* The diode is the ring's pull-up device at its length, so Rb sees vreg less
* the threshold that limits the ring and Icp = (vreg - Vsg)/(2 Rb). It runs at
* 3 to 15 uA/um, where its Vsg follows the ring's intercept over temperature.
* Wider devices at lower density left G R spread by 1.7 to 2.0.
XMPrep  x     x     vreg  vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; high density, see above
XRb     x     rb    vss   sky130_fd_pr__res_high_po_0p69 l=23                                      ; about 11 kOhm, filter resistor's material
XMNsw   rb    en    vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; series enable, about 10 mV drop
XMPcp   nb    x     vreg  vreg sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of XMPrep
XMNrep  nb    nb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sink reference, low Vt for headroom
XMNoff  nb    enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sinks off while en is low

* ------------------------------------------------------------------------------
* Current sources
* ------------------------------------------------------------------------------

XMNdn   sd    nb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; copies XMNrep
XMPup   su    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 1:4 with XMPd, wide for headroom at ss

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

XMSup   vctrl upb   su    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 20 mV drop at 15 uA
XMSupd  dummy up    su    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; matches XMSup
XMSdn   vctrl dn    sd    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; minimum charge injection
XMSdnd  dummy dnb   sd    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; matches XMSdn

* ------------------------------------------------------------------------------
* Matching replica, half scale
* ------------------------------------------------------------------------------

* The amplifier moves pb until the replica's midpoint sits at vctrl, so the up
* source matches the sink at the operating point and not at its own Vgs.
XMNrr   sdr   nb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; half of XMNdn
XMSrn   mid   vdd   sdr   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of XMSdn, always on
XMSrp   mid   vss   sur   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; half of XMSup, always on
XMPrr   sur   pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; half of XMPup
XCmid   mid   vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                           ; 1 pF, dominant pole of the loop, bottom plate on vss

* ------------------------------------------------------------------------------
* Matching amplifier
* ------------------------------------------------------------------------------

* The tail is half of Icp, so the pair sits balanced when XMPd carries the
* quarter of Icp that the up source needs. The midpoint still sits 20 to 50 mV
* below vctrl through the loop's finite gain, which costs under 1% of matching.
XMPd    pb    pb    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 1:4 with XMPup
XMPoff  pb    en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; up source off while en is low
XMA     pb    vctrl tm    vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; low gm keeps pb non-dominant
XMB     vdd   mid   tm    vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; matches XMA
XMTm    tm    nb    vss   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; half of XMNrep

* ------------------------------------------------------------------------------
* Dummy-branch buffer
* ------------------------------------------------------------------------------

* Two stages, because a single-stage mirror load leaves no headroom for a
* 1.4 V input at 1.71 V. The loads use minimum length, where the PMOS
* threshold of this kit is lowest. XMB5 is 2.4 times the width that balances
* the mirror, which cancels the buffer's low-gain offset. The idle source and
* sink drains then sit at vctrl and share little charge with it when steered.
XMB1    o1    dummy tb    vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; input pair, low gm
XMB2    o2    vctrl tb    vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; input pair, low gm
XMB3    o1    o1    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; mirror load
XMB4    o2    o1    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; mirror load
XMTb    tb    ibias vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 10 uA tail
XMB5    dummy o2    vdd   vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; idle dummy within 6 mV of vctrl at tt
XMB6    dummy ibias vss   vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 50 uA, above the largest Icp
XCc     o2    dummy sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                           ; 0.5 pF Miller, bottom plate on dummy
Cc_bp   dummy vss   0.05p                                                                          ; bottom-plate estimate, 10% of XCc
XCdum   dummy vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                           ; 1 pF holds dummy through a pulse, bottom plate on vss

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_su    su    vss 3f ; wire load
Cw_sd    sd    vss 3f ; wire load
Cw_pb    pb    vss 5f ; wire load
Cw_nb    nb    vss 5f ; wire load
Cw_x     x     vss 3f ; wire load
Cw_dummy dummy vss 5f ; wire load
Cw_o1    o1    vss 2f ; wire load
Cw_o2    o2    vss 2f ; wire load
Cw_tm    tm    vss 2f ; wire load
Cw_tb    tb    vss 2f ; wire load

.ends tutrin_cp
