* ==============================================================================
* tutrin_lvshift.spice - ring phase pair to 1.8 V CMOS
* ==============================================================================

.subckt tutrin_lvshift vdd vss vreg inp inn outp outn

* ------------------------------------------------------------------------------
* Mirror shifters, one a side
* ------------------------------------------------------------------------------
* Each side's output node is pulled up through a 1:3 mirror by one input and
* pulled down directly by the other, so both edges of a phase come from a
* low-Vt input device and the duty cycle holds without a latch.
* The mirror draws a static current while its input is high (about 40 uA
* at a 1.2 V rail).

* side a, high while inp is high
XMNA  diodea inp    vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small input load on the ring
XMPDA diodea diodea vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror reference
XMPMA nodea  diodea vdd vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3x, matches the pull-down edge
XMNOA nodea  inn    vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-down

* side b, high while inn is high
XMNB  diodeb inn    vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMNA
XMPDB diodeb diodeb vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMPDA
XMPMB nodeb  diodeb vdd vdd sky130_fd_pr__pfet_01v8     w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XMPMA
XMNOB nodeb  inp    vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMNOA

Cw_nodea nodea vss 2f ; wire load
Cw_nodeb nodeb vss 2f ; wire load

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

XMPOP outp nodeb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 15 to 25 fF load
XMNOP outp nodeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 15 to 25 fF load
XMPON outn nodea vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMPOP
XMNON outn nodea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMNOP

.ends tutrin_lvshift
