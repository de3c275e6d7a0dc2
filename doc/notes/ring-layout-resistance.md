# Ring layout: drawn resistance

The first drawing ran about a quarter slower on Magic's resistive extraction than on
the capacitance-only one that every bench simulates. Its pull-up strips carried met1
only over a short band, so source and drain current ran up to 4.4 um of li1 to reach
it. Its vreg and vss came from the right-hand straps only, through one met2 rail a
row, and its 6 um gate fingers were contacted at one end. Magic's sky130A tech counts
585 Ohm for each p-diffusion licon, 185 Ohm for each n-diffusion licon and 152 Ohm for
each poly licon, and poly at about 48 Ohm a square, so every one of these paths counts.

The stage was drawn again in this order:

1. Supply. Each row has met3 rails over its source bands (vss, vreg for the latch,
   vfp for the forward pull-ups) that run the full width of the ring to met4 straps on
   both sides, with via2 arrays down to the met2 bands and via3 arrays at the straps.
   The forward pull-downs' sources (vfn) reach the vss rail through a met3 tie at each
   half stage, which stage 0 can later trade for its footer.
2. Diffusion. Every source and drain strip of the stage carries met1 (0.23 um) over
   its whole length with an mcon at every 0.36 um, so no current runs along li1.
3. Gates. Every finger of the four stage devices is contacted at both ends. The two
   facing bars of the pull-ups share one npc region (npc.2).

## Attempts

Each attempt was run with the quick check: bench/ring_alone.sp at ss, band 31, 1.4 V
bench rail, read from its first 16-period window after 40 ns (so a ring under 530 MHz
still reads), as a copy of the deck under build/ with `signoff sim ... --corner ss`.
C is Magic's capacitance-only extraction with fingers merged (`make build`), RC the
resistive one (`parasitics = "rc"`, a copy of signoff/tutrin_ring.toml under build/).
Wiring is the extracted capacitance on a ring node, from the merged netlist.

| Attempt | Drawing | Wiring (fF) | C, 125 C | RC, 125 C | RC/C | C, -40 C | RC, -40 C | RC/C |
|---|---|---|---|---|---|---|---|---|
| 0 | first drawing (main at d34208c) | 79 to 92 | 650.8 | 481.5 | 0.740 | 746.9 | 502.9 | 0.673 |
| 1 | supply, diffusion and gates as above | 125 to 138 | 595.1 | 521.0 | 0.875 | 677.9 | 564.7 | 0.833 |
| 2 | 1, with the supply pins halfway down the left straps | as 1 | 595.1 | 527.7 | 0.887 | 677.9 | not run | |
| 3 | 2, with the new hold drawn (header and footer) | 126 to 134 | 587.3 | 515.9 | 0.878 | 664.6 | 556.8 | 0.838 |

All figures are in MHz at ss.

Attempt 1 raised the resistive ring by 8.2% at 125 C and 12.3% at -40 C, and added
about 45 fF to each ring node, most of it to vreg. That slowed the capacitance-only
ring by 8.6% and 9.2%. Two variants of attempt 1 were extracted with capacitance
only: met1 over the drains' met2 band alone (118 to 121 fF, 614.4 MHz at 125 C), and
that with the pull-ups' upper gate bars left out as well (111 to 114 fF, 623.0 MHz).

Attempt 2 moved the vreg and vss pins from the top of the left straps to their middle.
The capacitance-only netlist does not change with the pin, so its figure is that of
attempt 1. Attempt 3 adds the hold of the schematic: stage 0's forward sources reach
an 80-finger header and a 16-finger footer above the top bank through met4 lines. Its
capacitance-only figures come from Magic's netlist merged by tutrin.fingers with the
bleed resistor set aside and put back by hand, because the merge stops at that
resistor (see the note on the hold's layout). The header, the footer and their met4
lines cost the resistive ring 2.2% at 125 C against attempt 2, more than the 1% that
the schematic gives the header alone. With them `signoff run signoff/tutrin_ring.toml`
on that merged netlist ended SIGNOFF PASS, ring_fastest reading 587.3 MHz at its worst
(ss, 125 C).

## Where the rest goes

The resistive netlist of attempt 1 (18,365 resistors) was run at ss, 125 C with one
class of resistor set to 1 mOhm at a time, from the same run folder:

| Shorted | Resistors | ring_alone, 125 C |
|---|---|---|
| none | | 521.0 |
| every resistor touching a transistor's source or drain node | 5,299 | 568.4 |
| every resistor of vreg and vss | 13,252 | 558.9 |
| the vreg and vss resistors under 30 Ohm (metal and cuts) | 972 | 542.5 |
| every resistor of the ring nodes | 4,203 | 550.2 |
| the ring-node resistors under 30 Ohm | 393 | 523.1 |

Magic joins each finger's source or drain to the strip's metal through two resistors
of about 160 Ohm in parallel (p-diffusion), which is its licon and diffusion model and
not a wire that can be widened. Adding only the licon resistances (585 Ohm or 185 Ohm
over the licons of each terminal) to the capacitance-only netlist read 569.8 MHz at
125 C, 4.3% under its 595.1. That part of the gap stays with 0.29 um strips, which
take one licon column. The metal of vreg and vss still held 4% (the common path from
the pin to the rows, which attempt 2 shortened), and the ring nodes' own metal 0.4%.
Gate poly contacted at both ends is no longer a separate term of note.

The ring therefore still runs 11 to 13% slower on the resistive extraction at ss, and
the 5% aimed at was not reached. The next step is the contacts: source strips wide
enough for two licon columns would halve the source side, at the cost of wider
devices and new ad, as, pd and ps in the schematic.

## Attempts at the window's top

With the fixed MIM on each ring node removed, the window's top is 0.78 of vdd (1.334 V
at ss, 1.71 V), and the resistive ring must reach about 520 MHz there at ss, 125 C,
band 31 so that its lock point sits 20 mV inside the window. The check for these
attempts is bench/ring_band.sp with the KLU solver, from
`signoff sim CONFIG ring_band --corner ss -j 1 --at band=31 --at rail=1.334 --at stop=1.3e-07`
(with `--at temp=-40` for the cold column), on the two configurations that
`python3 -m tutrin.ringrc config c` and `config rc` write. C is the capacitance-only
extraction with fingers merged, RC the resistive one. Wiring is the extracted
capacitance on a ring node, summed from the merged netlist of `make build`.

The present drawing's figures at -40 C are those read with the same check before these
attempts. Its 125 C pair was run again and agreed within 0.03%.

| Attempt | Drawing | Wiring (fF) | C, 125 C | RC, 125 C | RC/C | C, -40 C | RC, -40 C | RC/C |
|---|---|---|---|---|---|---|---|---|
| 4 | present drawing | 121.7 to 129.4 | 571.05 | 503.35 | 0.881 | 621.1 | 524.6 | 0.845 |
| 5 | 4, with met4 over every vss and vreg core rail and via3 along it | 122.3 to 130.2 | 570.35 | 502.78 | 0.882 | not run | not run | |
| 6 | 4, with the vfn0 line 2.4 um wide and both hold lines doubled on met3 | as 4 | 571.05 | 503.82 | 0.882 | 621.37 | 525.42 | 0.846 |
| 7 | 6, with the header's source strips 0.63 um wide (two licon columns) | as 4 | 571.05 | 503.76 | 0.882 | not run | not run | |

All figures are in MHz at ss and 1.334 V.

Attempt 5 covered each core vss and vreg rail on met4, over its own footprint only,
from the select lines to the right-hand straps, with via3 along the whole rail. The
resistive ring did not get faster (0.1% slower) and each ring node gained about 0.7 fF,
most of it to vreg, so it was dropped. The rails along the rows therefore hold little
of the gap, and the 4% that shorting the vreg and vss metal gave must lie elsewhere on
that path, most likely in the stage's own strips, via columns and met2 bands.

Attempt 6 widened stage 0's met4 vfn0 line from 1.6 um to 2.4 um, into the space
beside the left vreg strap, and put met3 with via3 arrays under the vfn0 and vfp0
lines wherever their columns are free (about 47 of their 65 to 70 um). It left the
capacitance-only netlist's ring nodes unchanged and raised the resistive ring by
0.09% at 125 C and 0.16% at -40 C. `signoff run signoff/tutrin_ring.toml` on it ended
SIGNOFF PASS with ring_fastest at 620.6 MHz (capacitance-only) and the layout fault
caught. A gain of 0.1% was not worth making every resistive and loop run again, so
attempt 4 stays the drawing and attempt 6 was not taken into it. The cell is
78.4 um by 171.2 um (13,422 um2) in both. The wiring on each ring node of attempt 4,
from the capacitance-only merged netlist of `make build`, is given in the table below.

| Node | p0 | n0 | p1 | n1 | p2 | n2 | p3 | n3 |
|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 128.3 | 129.4 | 122.3 | 122.4 | 125.9 | 126.4 | 121.9 | 121.7 |

Attempt 7 tried the contact lever where there was room for it. The header's 41 source
strips (on vreg) were drawn 0.63 um wide with two licon columns each, which moves its
right end from 32.5 um to 46.4 um inside the switch block and leaves the cell's size
as it was. It passed DRC and LVS but did not move either ring (503.76 MHz against
503.82 MHz), so it was not kept. In the resistive netlist each 0.29 um strip joins its
finger through about 10 Ohm and two 156 Ohm resistors in parallel, while a 0.63 um
strip becomes an irregular network of 25 to 530 Ohm resistors. Magic's resistance
for a strip therefore does not simply halve with a second licon column.

None of these levers closed the 3.3% that the resistive ring still needs at ss,
125 C and 1.334 V (about 520 MHz), and the best reading stays at 503.8 MHz. What
remains is in the stage devices' own contacts and strips. Source strips with two
licon columns in the stage would need the forward pull-up (20 fingers) to grow by
3.7 um, which no longer fits the 13.5 um half stage beside its trunks, so the half
stage, the bank column and every ring node's drain bands and channel wires would
grow. Attempt 7 gives no sign that Magic's model would repay that, so the stage's
contact resistance should first be measured on a single drawn finger pair with both
strip widths before the half stage is widened.
