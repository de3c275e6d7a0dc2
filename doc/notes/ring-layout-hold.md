# Ring layout: the hold switches

The hold of the schematic opens stage 0's forward inverters at their sources. Each
stage tile has its own forward source rails for this (vfp on met3 over the forward
pull-ups, vfn on a met3 pad at each forward pull-down). Stages 1 to 3 tie them to vreg
and vss at the ring level, and stage 0's go to the switches:

- vfp0 runs on stage 0's part of the top row's vfp rail, which stops short of stage 1,
  to a 1.5 um met4 line left of the ring and up to the header's drain band.
- vfn0 joins stage 0's two pads on a met3 line above the pull-downs and runs up a
  1.6 um met4 line to the footer's drain band.
- hold runs up a met4 line from the hold pin to a met3 line across the switches.

The switches sit in a row above the top bank, between the straps, which were carried
up to it:

| Device | Drawn as |
|---|---|
| XMHH header | 80 fingers of 6 um in one row, gate bar below, n-well taps above and below |
| XMHF footer | 16 fingers of 6 um, gate bar above, sources to a substrate tap strip |
| XMBL bleed switch | 2 fingers of 4 um beside the footer |
| XRBL bleed resistor | res_high_po_1p41 of 4.6 um, as the kit's generator draws it |
| XIH hold inverter | the select inverter's cell |
| XMHP, XMHN | one 4 um finger each, in the channel where the old pair was |

Magic's DRC, the kit's KLayout deck and LVS pass on this drawing
(`signoff run signoff/tutrin_ring.toml --only drc,lvs,faults`), and the planted fault
is still caught. The running and held currents of bench/ring_currents.sp (schematic,
ff, -40 C, 1.4 V, band 31) are 6.62 mA and 1.21 mA, so every rail, strap and cut of
doc/ring_ratings.rst is within its rating, the least margin being 1.9.

## Open: the finger merge stops at the bleed resistor

`make build` fails after the extraction: tutrin.fingers takes every X line that is
not a two-terminal MIM for a transistor and stops at
`X40 vreg bleed vss sky130_fd_pr__res_high_po_1p41 l=4.6`. The merge must pass the
kit's three-terminal resistors through unchanged, as it does MIM capacitors. Until
it does, the merged netlist is not made and signoff/tutrin_ring.toml simulates
whatever merged netlist was left from an earlier drawing. The figures in the note on
drawn resistance for this drawing were made from a merge run with the resistor line
set aside and put back by hand.
