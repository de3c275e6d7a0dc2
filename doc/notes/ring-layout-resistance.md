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

All figures are in MHz at ss.

Attempt 1 raised the resistive ring by 8.2% at 125 C and 12.3% at -40 C, and added
about 45 fF to each ring node, most of it to vreg. That slowed the capacitance-only
ring by 8.6% and 9.2%. Two variants of attempt 1 were extracted with capacitance
only: met1 over the drains' met2 band alone (118 to 121 fF, 614.4 MHz at 125 C), and
that with the pull-ups' upper gate bars left out as well (111 to 114 fF, 623.0 MHz).
