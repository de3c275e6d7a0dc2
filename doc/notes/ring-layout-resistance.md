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
