* ==============================================================================
* tutrin_pfd.spice - tri-state phase-frequency detector with reset delay
* ==============================================================================

.subckt tutrin_pfd vdd vss ref div up upb dn dnb

* ------------------------------------------------------------------------------
* Reference flip-flop
* ------------------------------------------------------------------------------

* au is armed high while ref is low and cleared by rst. bu falls on the rising
* edge of ref when armed and is driven at every other time, so the flop needs
* no reset pin to leave a power-up state.
XMP1u  arm_u  ref    vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; arm, minimum
XMP2u  au     rst    arm_u  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; arm, minimum
XMN1u  au     rst    vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; fast clear
XMP3u  bu     ref    vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; precharge
XMP4u  bu     au     vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; fast release on reset
XMN2u  bu     ref    set_u  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; set, minimum
XMN3u  set_u  au     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; set, minimum

* ------------------------------------------------------------------------------
* Divider flip-flop
* ------------------------------------------------------------------------------

XMP1d  arm_d  div    vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMP1u
XMP2d  ad     rst    arm_d  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMP2u
XMN1d  ad     rst    vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMN1u
XMP3d  bd     div    vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMP3u
XMP4d  bd     ad     vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; as XMP4u
XMN2d  bd     div    set_d  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMN2u
XMN3d  set_d  ad     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMN3u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* up and dn take one slow inverter and upb and dnb two fast ones. The sizes set
* the complementary edges within 17 ps of each other at tt and ff and 26 ps at
* ss.
XMP5u  xu     bu     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; also drives the reset gate
XMN5u  xu     bu     vss    vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; also drives the reset gate
XMP6u  upb    xu     vdd    vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; fast rise to match up
XMN6u  upb    xu     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; switch gate driver
XMP7u  up     bu     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; skew trim
XMN7u  up     bu     vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; slow fall, skew trim

XMP5d  xd     bd     vdd    vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as XMP5u
XMN5d  xd     bd     vss    vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; as XMN5u
XMP6d  dnb    xd     vdd    vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as XMP6u
XMN6d  dnb    xd     vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; as XMN6u
XMP7d  dn     bd     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as XMP7u
XMN7d  dn     bd     vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; as XMN7u

* ------------------------------------------------------------------------------
* Reset with delay
* ------------------------------------------------------------------------------

* The pull-up of rst runs through XRdel, which sets about a third of the
* 280 ps reset pulse. Its corner spread is a little below that of the gates.
XMPna  rstb   xu     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; minimum
XMPnb  rstb   xd     vdd    vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; minimum
XMNna  rstb   xu     nand_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; series pair, 2x
XMNnb  nand_s xd     vss    vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; series pair, 2x
XMPr   rst_p  rstb   vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; rise limited by XRdel
XMNr   rst    rstb   vss    vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum
XRdel  rst_p  rst    vss    sky130_fd_pr__res_high_po_0p35 l=8                                            ; about 8 kOhm

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_rst  rst  vss 3f ; wire load, four gates
Cw_bu   bu   vss 2f ; wire load
Cw_bd   bd   vss 2f ; wire load
Cw_up   up   vss 3f ; wire load, to the pump
Cw_upb  upb  vss 3f ; wire load, to the pump
Cw_dn   dn   vss 3f ; wire load, to the pump
Cw_dnb  dnb  vss 3f ; wire load, to the pump

.ends tutrin_pfd
