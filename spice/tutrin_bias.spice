* ==============================================================================
* tutrin_bias.spice - beta-multiplier current reference with start-up
* ==============================================================================

.subckt tutrin_bias vdd vss en ib_reg ib_cp ib_win ib_dcc

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

XMN1  ngate ngate vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long L for output resistance
XMN2  pgate ngate rsrc  vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K = 4
XRS   rsrc  vss   vss   sky130_fd_pr__res_high_po_1p41 l=36 ; 10 uA at tt
XMP1  pgate pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror reference
XMP2  ngate pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMP1

* ------------------------------------------------------------------------------
* Outputs, 10 uA each
* ------------------------------------------------------------------------------

XMPREG ib_reg pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 with XMP1
XMPCP  ib_cp  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 with XMP1
XMPWIN ib_win pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 with XMP1
XMPDCC ib_dcc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 with XMP1

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XMPI  enb   en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMNI  enb   en    vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XMPEN pgate en    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirrors off while en is low

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* kick pulls pgate down until ngate rises, and is held low while en is low.
XMPK  kick  enb   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-up, long L
XMNS  kick  ngate vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers XMPK once running
XMNK  pgate kick  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; start-up kick
XMNKE kick  enb   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; kick off while en is low

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_pgate pgate vss 10f ; wire load
Cw_ngate ngate vss 5f  ; wire load
Cw_kick  kick  vss 2f  ; wire load
Cw_enb   enb   vss 2f  ; wire load

.ends tutrin_bias
