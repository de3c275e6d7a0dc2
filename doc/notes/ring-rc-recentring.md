# Re-centring the redrawn ring for both extractions

The redrawn ring carries 121.7 to 129.4 fF of wiring on each node, about
40 fF more than the first drawing, and reads 0.845 to 0.908 of its
capacitance-only frequency on Magic's resistive extraction at the window's
ends (doc/runs/ring_rc.txt). lock_window must hold on both extractions at ss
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

## What is left

About 2% more speed on the resistive ring at ss, 125 C, or a top about
10 mV higher, closes it. The top cannot rise further without the window's
top at 1.89 V leaving the characterised span (0.785 of 1.89 V is 1.484 V),
so the next attempt either characterises the ring, pump and regulator to
1.52 V at 1.89 V (the ring's ramp already reaches 1.52 V) and raises the top
to 0.79 or 0.80 of vdd, or takes the contact resistance of the stage's own
strips down (doc/notes/ring-layout-resistance.md). Taking out node
capacitance is not open, because the largest band step already reads 4.43% at
ss, -40 C against the 4.5% limit.
