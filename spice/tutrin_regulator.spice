* ==============================================================================
* tutrin_regulator.spice - ring rail regulator, PMOS pass from vdd
* ==============================================================================

.subckt tutrin_regulator vdd vss en vctrl ibias vreg

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMNB  ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA diode, same size as the bias cell
XMNT  tail  ibias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 240 uA tail, the pair's thermal noise
XMNS  vbp   ibias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 40 uA into XMPS
XMNC  vbc   ibias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA into XMPC
XMPS  vbp   vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same density as XMP3
XMPC  vbc   vbc   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; narrow, so vbc sits low enough to leave XMP3 and XMP4 about 0.15 V of margin

* ------------------------------------------------------------------------------
* Input pair folded into p-channel cascodes
* ------------------------------------------------------------------------------

* vreg drives the side whose fold feeds out1, so out1 rises with vctrl - vreg.
* The pair is large because its flicker noise sets the rail noise. The pair
* drains sit a saturation voltage below vdd, which keeps the pair out of
* triode up to a 1.45 V rail at 1.71 V in.
XMN1  fr    vreg  tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 240 um2 for flicker, weak inversion at 120 uA
XMN2  fl    vctrl tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=24 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMN1
XMP3  fl    vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 180 uA, 120 for the pair and 60 folded
XMP4  fr    vbp   vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=18 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMP3
XMP5  ml    vbc   fl   fl  sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA a finger as before, body on the source for headroom
XMP6  out1  vbc   fr   fr  sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMP5
XMN7  ml    ml    vss  vss sky130_fd_pr__nfet_01v8 w=3 l=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3 um long for flicker, 20 uA a finger keeps the mirror pole near 100 MHz
XMN8  out1  ml    vss  vss sky130_fd_pr__nfet_01v8 w=3 l=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches XMN7

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

XRZ   out1  zc    vss  sky130_fd_pr__res_high_po_1p41 l=2.3 ; about 0.53 kOhm, sets the crossover with the pair's gm
XCC   vss   zc    sky130_fd_pr__cap_mim_m3_1 w=55 l=55 m=4 ; 24 pF, zero near 9 MHz, bottom plate on zc
Cbp_cc zc   vss   2.4p ; bottom-plate estimate, 10% of XCC

* ------------------------------------------------------------------------------
* Output stage referred to vdd
* ------------------------------------------------------------------------------

* The pass device mirrors XMP10, so its gate follows vdd and its current is set
* by XMN9 alone.
XMN9  pgate out1  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps out1 near 0.9 V at 1 mA, L = 1 um for its flicker noise
XMP10 pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:5 mirror, gate pole near 300 MHz
XMPP  vreg  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2000 um, L = 0.35 for output resistance at 0.31 V of drop

* ------------------------------------------------------------------------------
* Rail capacitor
* ------------------------------------------------------------------------------

XCOUT vss   vreg  sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=20 ; 100 pF, bottom plate on vreg
Cbp_out vreg vss  10p ; bottom-plate estimate, 10% of XCOUT

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XMPI  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMNI  enb   en    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XMPOFF pgate en   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pass off while en is low
XMNOFF out1  enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; XMN9 off while en is low
XMNTOFF ibias enb vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bias off while en is low

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_out1  out1  vss 5f  ; wire load
Cw_pgate pgate vss 10f ; wire load
Cw_tail  tail  vss 5f  ; wire load
Cw_fl    fl    vss 5f  ; wire load
Cw_fr    fr    vss 5f  ; wire load
Cw_ml    ml    vss 3f  ; wire load
Cw_vbp   vbp   vss 5f  ; wire load
Cw_vbc   vbc   vss 5f  ; wire load

.ends tutrin_regulator
