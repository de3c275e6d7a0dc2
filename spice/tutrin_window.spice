* ==============================================================================
* tutrin_window.spice - rail window comparator and vmid buffer
* ==============================================================================

.subckt tutrin_window vdd vss en ibias vreg win_hi win_lo vmid

* ------------------------------------------------------------------------------
* Enable and bias
* ------------------------------------------------------------------------------
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic

* 10 uA diode, Vov near 0.1 V at tt
XMNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long L for mirror accuracy
XMNK ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kills every mirror while en is low

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* Taps as fractions of vdd: t060 0.600, t061 0.608, t067 0.667, t079 0.792,
* t080 0.800. About 471 ohm per um plus 525 ohm of ends for each 0.69 um piece.
* The top is 1.368 V at 1.71 V, so band 31 of the resistive ring at ss, 125 C
* locks N = 20 inside it; at 1.89 V it is 1.512 V, inside the 0.92 to 1.56 V
* span over which the ring, pump and regulator are characterised.
XRLF vdd  t080 vss sky130_fd_pr__res_high_po_0p69 l=49.84 ; 0.200 of 120 kOhm
XRLE t080 t079 vss sky130_fd_pr__res_high_po_0p69 l=0.85  ; 0.0077, the hysteresis step
XRLD t079 t067 vss sky130_fd_pr__res_high_po_0p69 l=30.73 ; 0.125
XRLC t067 t061 vss sky130_fd_pr__res_high_po_0p69 l=13.91 ; 0.059
XRLB t061 t060 vss sky130_fd_pr__res_high_po_0p69 l=0.85  ; 0.0077, the hysteresis step
XRLA t060 lbot vss sky130_fd_pr__res_high_po_0p69 l=151.5 ; 0.600, shortened for the switch
XMLS lbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 100 ohm, 0.1% of the ladder
Cw_t067 t067 vss 5f ; wire load
Cw_t060 t060 vss 3f ; wire load
Cw_t080 t080 vss 3f ; wire load

* ------------------------------------------------------------------------------
* High comparator (win_hi while vreg is above t080, releases below t079)
* ------------------------------------------------------------------------------
* Both tap switches are driven by full-swing complements of win_hi. With the
* second switch on hix, refhi floated while hix crossed the NOR threshold, and
* the rising win_hi kicked it up through XMHR1, against the hysteresis.
XMHR1 refhi win_hi t080 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives a gate only
XMHR2 refhi hib    t079 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches XMHR1, so their gate kicks cancel
XMHI1 hib   win_hi vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMHI2 hib   win_hi vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
Cw_hib hib  vss 2f ; wire load

XMHT htail ibias vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2.5 uA tail
XMHA hd    vreg  htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; area for offset
XMHB hy    refhi htail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; area for offset
XMHC hd    hd    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHD hy    hd    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMHP hix hy    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the load, balances the 2.5 uA sink
XMHN hix ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2.5 uA sink

XMHO1 hion hix vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor with enb
XMHO2 win_hi enb hion vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHO3 win_hi hix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHO4 win_hi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_hy  hy     vss 2f ; wire load
Cw_hix hix    vss 3f ; wire load
Cw_hi  win_hi vss 5f ; wire load

* ------------------------------------------------------------------------------
* Low comparator (win_lo while vreg is below t060, releases above t061)
* ------------------------------------------------------------------------------
XMLR1 reflo win_lo t060 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives a gate only
XMLR2 reflo lox    t061 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives a gate only

XMLT ltail ibias vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2.5 uA tail
XMLA ld    reflo ltail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; area for offset
XMLB ly    vreg  ltail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; area for offset
XMLC ld    ld    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLD ly    ld    vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMLP lox ly    vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the load, balances the 2.5 uA sink
XMLN lox ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 2.5 uA sink

XMLO1 loon lox vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor with enb
XMLO2 win_lo enb loon vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLO3 win_lo lox vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLO4 win_lo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ly  ly     vss 2f ; wire load
Cw_lox lox    vss 3f ; wire load
Cw_lo  win_lo vss 5f ; wire load

* ------------------------------------------------------------------------------
* vmid buffer
* ------------------------------------------------------------------------------
* Symmetrical OTA in unity gain. The 4x output mirrors give about 120 uA to
* charge the loop filter during preset and set the output resistance.
XMVT vtail ibias vss   vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 30 uA tail
XMVA va    t067  vtail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; area for offset
XMVB vb    vmid  vtail vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; area for offset
XMVC va    va    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, keeps the pair out of triode
XMVD vb    vb    vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide, keeps the pair out of triode
XMVE vmid  va    vdd   vdd sky130_fd_pr__pfet_01v8 w=42 l=0.5 ad=12.18 as=12.18 pd=84.58 ps=84.58 ; 4x source, 5% extra offsets the Vds difference
XMVF vn    vb    vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 4x to the sink mirror
XMVG vn    vn    vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMVH vmid  vn    vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output capacitor keeps the OTA stable with the preset open; bottom plate on vss
XCV vmid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; about 5 pF
Cw_va   va   vss 3f ; wire load
Cw_vb   vb   vss 3f ; wire load
Cw_vn   vn   vss 3f ; wire load
Cw_vmid vmid vss 10f ; wire load

.ends tutrin_window
