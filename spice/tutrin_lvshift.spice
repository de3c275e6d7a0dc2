* ==============================================================================
* tutrin_lvshift.spice - ring phase pair to 1.8 V CMOS
* ==============================================================================

.subckt tutrin_lvshift vdd vss vreg inp inn outp outn

* ------------------------------------------------------------------------------
* Mirror shifters, one an output
* ------------------------------------------------------------------------------
* Each output is pulled up through a 1:5 mirror by one input and pulled down
* directly by the other, so both edges come from a low-Vt input device and the
* duty cycle holds without a latch or output inverters. The mirror draws a
* static current while its input is high (about 130 uA at a 1.2 V rail, tt).
* vreg connects to nothing inside. The port is kept because the top level and
* every bench wire the cell with it.

* outp, high while inp is high
XMNA  diodea inp    vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small input load on the ring
XMPDA diodea diodea vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror reference
XMPMA outp   diodea vdd vdd sky130_fd_pr__pfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1:5, rise matches the pull-down edge
XMNOA outp   inn    vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-down, 15 to 25 fF load

* outn, high while inn is high
XMNB  diodeb inn    vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMNA
XMPDB diodeb diodeb vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMPDA
XMPMB outn   diodeb vdd vdd sky130_fd_pr__pfet_01v8     w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as XMPMA
XMNOB outn   inp    vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XMNOA

Cw_diodea diodea vss 1f ; wire load
Cw_diodeb diodeb vss 1f ; wire load

.ends tutrin_lvshift
