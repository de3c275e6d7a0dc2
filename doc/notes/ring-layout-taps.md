# Ring layout: well and substrate taps

The first drawing tapped each stage's n-well with one row at its far edge, 13.4 um
from the latch pull-up, and that pull-up sat 1.5 um from the pull-down's n+. The
pull-downs had one short p-tap each at the row's edge. The layout met Magic's
latch-up rules only because they allow 15 um, and the parasitic thyristor between
the pull-up and the pull-down had no tap in its path.

Magic's sky130A tech checks LU.2 (n+ diffusion to p-tap in the substrate) and LU.3
(p+ diffusion to n-tap) at 15 um, in its full DRC style. A comment in the same file
names 6 um for taps in the area near the pads.

Every stage now has:

- a p-tap strip along the row's edge under both halves, contacted by li1 and met1
  and tied to the vss rail by via1 and via2 arrays,
- a p-tap column beside each pull-down, joined to that strip,
- an n-tap strip along the n-well's inner edge, between the pull-downs and the latch
  pull-ups, tied to vreg through the latch's source strips,
- an n-tap strip along the n-well's outer edge, on its own met3 rail to the vreg
  straps.

No n+ diffusion of a stage is then more than 2.1 um from a p-tap, and no p+ diffusion
more than 6.8 um from an n-tap (the middle of the two pull-ups, which sit between the
two well strips). The thyristor path from the latch pull-up to the pull-down crosses
both the n-tap strip and the p-tap strip. Magic's DRC and the kit's KLayout deck are
clean on the drawing (`signoff run signoff/tutrin_ring.toml`, drc).
