# Feedback divider

## 1. Design

The divider is a TSPC dual-modulus 4/5 prescaler (tutrin_prescaler, 37 MOSFETs)
followed by a program counter and a swallow counter in static flip-flops
(tutrin_counter, 100 MOSFETs). It divides by N = 4P + S with P = 4 and S = N - 16
from 0 to 4.

The prescaler holds three rising-edge TSPC flip-flops with their logic folded
into the input latch: q1 = nor(q2, q3), q2b = not q1 and q3 = mc and q2. The loop
runs through five states while mc is high and four while it is low. mc is used
only at the edge that leaves the last state with q2 high, two input cycles
after out rises, so the counter has two input periods to settle it. out is q2
through an inverter and clocks the counter on its rising edge. Every one of the
eight states of the loop reaches the count within three clocks.

The counter uses master-slave flip-flops with clocked feedback. The program
counter is a two-bit Johnson counter, which runs through all four of its states
without reset. In the last state of each frame it loads s1 and s0 into the
two-bit swallow counter, which then counts down to zero and holds there.
mc = s2 or b1 or b0, so the first S prescaler cycles of a frame divide by 5
and the rest by 4 (S = 4 keeps mc high through the frame). div is the upper
Johnson bit through an inverter and rises once per frame. Because the swallow
count is reloaded every frame, the divider keeps its ratio from the second div
period on, from any power-up state.

## 2. Ports

The ports of the two cells are listed below.

| Cell | Port | Direction | Function |
|---|---|---|---|
| tutrin_prescaler | clk | in | 1.8 V clock from the level shifter, about 12 fF |
| tutrin_prescaler | mc | in | divide by 5 while high |
| tutrin_prescaler | out | out | prescaled clock, counter clock and the logic's pclk |
| tutrin_counter | clk | in | prescaler out |
| tutrin_counter | s0, s1, s2 | in | S = N - 16, static |
| tutrin_counter | mc | out | modulus control to the prescaler |
| tutrin_counter | div | out | one rising edge per N input cycles, to the phase detector |

## 3. Results

bench/divider.sp drives the level shifter from a 1.2 V differential source
(200 Ohm, 100 ps edges) and checks the three div periods between div rises 2
and 5 for every N at 0.4 and 1.0 GHz in. The table gives its figure from
`signoff sim` at each corner, schematic netlists.

| Corner | ratio_errors |
|---|---|
| tt, 1.8 V, 27 C | 0 |
| ss, 1.71 V, 125 C | 0 |
| ff, 1.89 V, -40 C | 0 |
| ss, 1.71 V, -40 C | 0 |

The toggle limit was found in scratch transients with a 1.8 V pulse source
(200 Ohm, 60 ps edges), the prescaler loaded by the counter's clock input and
10 fF on out, and mc held high and then low. The limit is the highest of the
steps 1.05, 2.0, 2.4, 2.8, 3.2, 3.6, 4.0, 4.5 and 5.0 GHz at which both ratios
were right. The last column gives the wrong ratios of the whole divider (N = 16,
17 and 20, counted as in the bench) at the input frequencies checked, in GHz.

| Corner | Prescaler toggle limit (GHz) | Whole divider, wrong ratios of 3 |
|---|---|---|
| tt, 1.8 V, 27 C | 4.0 | 0 at 1.05, 3.4, 3.7, 4.0; 1 at 3.1; 3 at 4.4 |
| ss, 1.71 V, 125 C | 2.8 | 0 at 1.05, 2.0, 2.4, 2.8, 3.1; 3 at 3.4 |
| ss, 1.71 V, -40 C | 2.8 | 0 at 1.05, 2.0, 2.4, 2.8; 2 at 3.1 |
| ff, 1.89 V, -40 C | 5.0 or more | 0 at 1.05 and at 3.1 to 4.4 |

Other figures, from scratch runs at tt, 1.8 V and 27 C, are listed below.

| Figure | Value |
|---|---|
| Supply current at 500 MHz in, N = 18 (prescaler, counter) | 18 uA, 11 uA |
| div high time | 8 input cycles for N = 16 to 18, 9 for 19, 10 for 20 |

One run of bench/divider.sp through `signoff sim` took 154 s of CPU at tt,
114 s at ss and 120 s at ff, on a shared machine.
