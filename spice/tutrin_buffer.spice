* ==============================================================================
* tutrin_buffer.spice - two-stage clock output buffer with duty trim
* ==============================================================================

.subckt tutrin_buffer vdd vss inp inn trimp trimn outp outn

* ------------------------------------------------------------------------------
* outp side
* ------------------------------------------------------------------------------
* The trim leg strengthens the pull-down and weakens the pull-up as its
* control rises, so both edges of the first stage move the same way.
XMP1P  ap    inp   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; fixed pull-up, loses to the latch alone
XMP2P  ap    inp   tpp   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; trimmed pull-up
XMP3P  tpp   trimp vdd   vdd  sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; series trim, weaker as the control rises
XMN1P  ap    inp   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fixed pull-down
XMN2P  ap    inp   tnp   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; trimmed pull-down
XMN3P  tnp   trimp vss   vss  sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; series trim, stronger as the control rises

XMP4P  outp  ap    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 200 fF in under 150 ps at ss
XMN4P  outp  ap    vss   vss  sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; 200 fF in under 150 ps at ss
Cw_ap ap vss 5f ; wire load
Cw_tpp tpp vss 2f ; wire load
Cw_tnp tnp vss 2f ; wire load
Cw_outp outp vss 10f ; wire load

* ------------------------------------------------------------------------------
* outn side
* ------------------------------------------------------------------------------
XMP1N  an    inn   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; fixed pull-up, loses to the latch alone
XMP2N  an    inn   tpn   vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; trimmed pull-up
XMP3N  tpn   trimn vdd   vdd  sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 ; series trim, weaker as the control rises
XMN1N  an    inn   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fixed pull-down
XMN2N  an    inn   tnn   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; trimmed pull-down
XMN3N  tnn   trimn vss   vss  sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 ; series trim, stronger as the control rises

XMP4N  outn  an    vdd   vdd  sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 200 fF in under 150 ps at ss
XMN4N  outn  an    vss   vss  sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; 200 fF in under 150 ps at ss
Cw_an an vss 5f ; wire load
Cw_tpn tpn vss 2f ; wire load
Cw_tnn tnn vss 2f ; wire load
Cw_outn outn vss 10f ; wire load

* ------------------------------------------------------------------------------
* Cross-coupled pair between the sides
* ------------------------------------------------------------------------------
* Each latch inverter holds its node against one first-stage pull alone, so
* the outputs switch only when both inputs agree and stay complementary.
XMP5   ap    an    vdd   vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; latch pull-up
XMN5   ap    an    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch pull-down
XMP6   an    ap    vdd   vdd  sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; latch pull-up
XMN6   an    ap    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; latch pull-down

.ends tutrin_buffer
