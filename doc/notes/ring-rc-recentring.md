# Re-centring the redrawn ring for both extractions

The redrawn ring carries 121.7 to 129.4 fF of wiring on each node, about
40 fF more than the first drawing, and reads 0.845 to 0.908 of its
capacitance-only frequency on Magic's resistive extraction at the window's
ends with the top at 0.78 of vdd, and 0.839 to 0.908 with it at 0.80
(doc/runs/ring_rc.txt, commit d759225). lock_window must hold on both extractions at ss
and ff. CI judges it on the capacitance-only ring; the resistive ring is
judged once, by `make rc-loop`, whose rc_plant bench characterises the corner
with the ring as Magic's resistive netlist (KLU on the ring runs, no noise
runs, the divider delay of the capacitance-only plant) and prints the window
margin of the searched lock points.

## Attempt 1: no fixed MIM, window top at 0.78 of vdd

On the redrawn ring with the 20 fF fixed MIM still in place and the top at
0.74 of vdd, the model bench at ss read -6.9 mV and at ff 118.9 mV
(capacitance-only, `signoff sim ... model`): band 31 needed 1.2728 V at ss,
125 C for N = 20, above the 1.2659 V top. The fixed MIM was removed from the
schematic and the drawing, and the top tap moved to 0.78 of vdd (release
0.772), which sits at 1.334 V at ss and 1.474 V at ff, inside the 0.92 to
1.48 V span that the ring, pump and regulator are characterised over.

| Corner | Capacitance-only (make plants) | Resistive (make rc-loop) |
|---|---|---|
| tt | 115.9 mV | not run |
| ss | 89.8 mV | 11.5 mV |
| ff | 107.3 mV | 114.9 mV |

The resistive margin at ss is set by N = 20 at 125 C, where band 31 locks at
1.3225 V against the 1.334 V top (29.1 mV at -40 C). The resistive ring is
about 12% slower than the capacitance-only one there, and band 31's Kvco/f
near the top is only about 1.3 per volt, so the lock point moves up by about
0.08 V. lock_window on the resistive ring at ss is therefore 8.5 mV short.

## Attempt 2: window top at 0.80 of vdd, grids to 1.56 V

The top tap moved to 0.80 of vdd (release 0.792) in
spice/tutrin_window.spice (commit ad91c94): 1.368 V at ss, 1.71 V and
1.512 V at ff, 1.89 V. So that the top at 1.89 V stays inside the tables, the
characterisation's rail, pump and ramp grids, the supply bench's rail and the
ring's current-rating point went to 1.56 V (commit ab3c858). The plants were
made again (`make plants`, commit 4cb3fe6), the resistive plant at ss and ff
by `make rc-loop` (doc/runs/rc_loop.txt, ring bench and plant at both
corners on commit 50bc98c, a clean clone; a first run on commit ab3c858 with
uncommitted changes in the tree read 45.4 mV at ss and is no record), and the
ring's ratings at 1.56 V by `make ring-ratings`.

| Corner | Capacitance-only (make plants) | Resistive (make rc-loop) |
|---|---|---|
| tt | 119.7 mV | not run |
| ss | 116.1 mV | 45.2 mV |
| ff | 106.6 mV | 118.2 mV |

The resistive margin at ss is again set by N = 20 at 125 C: band 31 locks at
1.3228 V, 45.2 mV under the 1.368 V top (62.6 mV at -40 C). lock_window is
therefore 20 mV or more on both extractions at ss and ff. The ring's rails,
straps and cuts at 1.56 V, ff, -40 C draw 9.33 mA running and 1.33 mA held,
and the least margin against the tech LEF's ratings is 1.39 (the core vss
rail to its strap).

The ring bench rows on the resistive ring were made on commit fb77b5f and
again on commit 50bc98c. The ring's netlist, drawing and bench did not change
between the two, and the range rows agree within 0.2%, but the band steps, each a
difference of two close periods, moved by up to 0.3 points: band_step at ff,
-40 C went from 3.21% to 3.53%, and at ss, -40 C from 4.30% to 4.28%. The cause
was not found; the bench reads each band before its taps' bottom plates have
settled (ring_bench_window_start on signoff/pending).

## What is left

Nothing for lock_window. The ring's resistive extraction still reads 0.839 to
0.908 of its capacitance-only frequency at the window's ends
(doc/runs/ring_rc.txt), which is listed on its own as ring_rc_gap.
