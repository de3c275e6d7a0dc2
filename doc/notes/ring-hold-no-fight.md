# Ring hold: stage 0 opened while held

## 1. Design

Hold now opens stage 0 instead of overpowering it. The forward inverters of
every stage take their sources from two ports of tutrin_ring_stage (vfp for the
pull-ups, vfn for the pull-downs). Stages 1 to 3 tie them to vreg and vss.
Stage 0 draws vfp through a p-channel header from vreg, gated by hold, and vfn
through a low-threshold n-channel footer to vss, gated by hold inverted on the
rail. While held both are off, so nothing in stage 0 drives against the hold
pair, and the stage-0 latch agrees with the held state once it has flipped.
Both halves of stage 0 share the header and the footer, and neither touches a
ring node.

The hold pair is two equal low-threshold n-channel devices of one 4 um finger.
XMHP pulls p0 to vss, and XMHN follows hold from vreg and lifts n0 until the
latch finishes the swing. Each ring node carries the same one-finger n+ strip.
A res_high_po bleed behind an n-channel switch closed by hold keeps the
regulator loaded while the ring is open.

The table lists the devices added or changed in spice/tutrin_ring.spice, in
the tutrin_ring subcircuit unless named otherwise. Nets are given as drain,
gate, source and body.

| Device | Nets | Model | w (um) | l (um) | nf |
|---|---|---|---|---|---|
| XMHH | vfp0 hold vreg vreg | pfet_01v8 | 480 | 0.15 | 80 |
| XMHF | vfn0 holdb vss vss | nfet_01v8_lvt | 96 | 0.15 | 16 |
| XIH | tutrin_ring_inv, vreg vss hold holdb | select inverter cell | 8 and 0.42 | 0.15 | 2 and 1 |
| XMHP | p0 hold vss vss | nfet_01v8_lvt | 4 | 0.15 | 1 |
| XMHN | vreg hold n0 vss | nfet_01v8_lvt | 4 | 0.15 | 1 |
| XRBL | vreg bleed, body vss | res_high_po_1p41 | 1.41 | 4.6 | |
| XMBL | bleed hold vss vss | nfet_01v8 | 8 | 0.15 | 2 |

XS0 connects vfp0 and vfn0 to the stage's vfp and vfn, and XS1 to XS3 connect
vreg and vss to them. Inside tutrin_ring_stage the sources of XMPP and XMPN
moved to vfp and those of XMNP and XMNN to vfn. Bodies and the latch stay on
vreg and vss.

Hold swings from 0 V to vdd (1.71 to 1.89 V over the corners). The table
gives each new device's gate and source levels, from the netlist's
connections, held and running. No terminal pair of any device sees more than
vdd, and every device that must be off has its gate at or beyond its source.

| Device | Gate held | Gate running | Source | Held at 1.0 V | Held at 1.4 V |
|---|---|---|---|---|---|
| XMHH | vdd | 0 V | vreg | Vgs +0.71 to +0.89 V, off | Vgs +0.31 to +0.49 V, off |
| XMHF | 0 V | vreg | vss | Vgs 0, off | Vgs 0, off |
| XIH p-channel | vdd | 0 V | vreg | Vgs +0.71 to +0.89 V, off | Vgs +0.31 to +0.49 V, off |
| XMHP | vdd | 0 V | vss | on, p0 at 0 V | on, p0 at 0 V |
| XMHN | vdd | 0 V | n0 | Vgs +0.71 to +0.89 V at n0 = vreg | Vgs +0.31 to +0.49 V at n0 = vreg, the latch holds n0 |
| XMBL | vdd | 0 V | vss | on | on |

Running, the header and the footer see the full rail on their gates, like the
forward inverters, and XMHP, XMHN and XMBL have 0 V on the gate.

## 2. What was seen

At ff, -40 C, 1.4 V and band 31 the previous schematic drew 14.7 mA held
against 7.04 mA running (bench/ring_hold.sp on a copy of the previous
schematic, fixed rail). Held, p0 stood at 0.146 V and n0 at 1.081 V, short of
the rails, because the pull-up of stage 0 and the 40 um hold pull-down divided
the rail. At ss, 125 C the same deck read 12.4 mA held and 5.3 mA running at
1.4 V, and p0 - n0 was high for 50.108% of the period at band 31 and
50.043% at band 0.

## 3. Attempts

Every attempt ran a first form of bench/ring_hold.sp (12 periods from 35 ns)
at ss, 1.71 V, 125 C on the schematic with a 1.4 V rail and band 31, where the
previous schematic read 802.2 MHz, and the last row the present deck. The
hold pair was 4 um in each.

| Header | Footer | Band 31 | Against the previous schematic |
|---|---|---|---|
| 120 um, 20 fingers | 24 um, 4 fingers | 736.9 MHz | -8.1% |
| 120 um, 20 fingers | 96 um, 16 fingers | 759.6 MHz | -5.3% |
| 480 um, 80 fingers | 24 um, 4 fingers | 771.4 MHz | -3.8% |
| 240 um, 40 fingers | 48 um, 8 fingers | 774.1 MHz | -3.5% |
| 480 um, 80 fingers | 96 um, 16 fingers | 793.6 MHz | -1.1% |
| 480 um, 80 fingers | 192 um, 32 fingers | 797.5 MHz | -0.6% |

The first attempt, with a header as wide as one pull-up, cost 8.1%. A footer
four times wider recovered 3.1% of it and a header four times wider 4.7%, and
the row with both (480 and 96 um) was kept. Doubling the footer again
recovered another 0.5%, but with it the start without hold at ss, 1.71 V,
-40 C failed in `make ring-start`: 8 clock rises from 100 to 300 ns with the
rail at 1.162 V, against 62 and 1.200 V with the 96 um footer. The start from
hold still passed there (62 cycles), and every other corner passed, but the
footer went back to 96 um. A header twice as wide again was not tried, since
it would take another 480 um of p-channel device. The previous pair's 20
fingers cost the top band 1.6% on the extracted ring (the plan review, R8-10).
That saving is inside the 1.1%, so if the schematic saves as much, header and
footer alone cost about 2.7%.

The hold pair was tried at 1, 2 and 4 um a device at ff, -40 C, where the
latch's pull-up is strongest, starting from the wrong latch state. At 1 um
hold left p0 at 1.342 V and n0 at 0.099 V on a 1.4 V rail, so the latch won.
At 2 um and 4 um hold set p0 and n0 at both rails. 4 um was kept for a factor
of two over the smallest width that flipped the latch.

The first bleed, 8 um of res_high_po_1p41 behind a 2 um switch, drew 0.31 mA
at ss, 125 C and 1.0 V. Behind an 8 um switch, 3 um of resistor drew 0.78 mA
there and 4.6 um draws 0.58 mA, which was kept.

## 4. Results

bench/ring_hold.sp measures a reference pulse (45% high, unequal edges,
500 MHz) and a 1 mA check current with the same measures as the ring in every
run, and fails the run when either reads off. Copies with the pulse at 55% and
the check resistor at 2 kOhm failed as they should, reading 55% and 0.5 mA. A
ring that makes too few periods fails the run as well.

All figures in this section come from the schematic (run_deck with
--schematic). The held and running currents come from `make ring-hold`
(doc/runs/ring_hold.txt), on a fixed rail with the four level shifters as
loads. The held current is the mean over 12 to 20 ns after a start with
stage 0 latched the wrong way, and the running current the mean over 8 whole
periods from 35 ns. The table gives band 31 at both rails.

| Corner | Rail | Held | Running | Band 31 |
|---|---|---|---|---|
| tt, -40 C | 1.4 V | 1.05 mA | 5.79 mA | 1082.0 MHz |
| tt, -40 C | 1.0 V | 0.72 mA | 0.78 mA | 235.8 MHz |
| tt, 125 C | 1.4 V | 0.99 mA | 6.00 mA | 908.0 MHz |
| tt, 125 C | 1.0 V | 0.67 mA | 1.99 mA | 470.9 MHz |
| ss, -40 C | 1.4 V | 0.93 mA | 4.89 mA | 928.1 MHz |
| ss, -40 C | 1.0 V | 0.64 mA | 0.47 mA | 125.0 MHz |
| ss, 125 C | 1.4 V | 0.87 mA | 5.21 mA | 793.6 MHz |
| ss, 125 C | 1.0 V | 0.59 mA | 1.60 mA | 386.1 MHz |
| ff, -40 C | 1.4 V | 1.22 mA | 6.86 mA | 1264.4 MHz |
| ff, -40 C | 1.0 V | 0.84 mA | 1.25 mA | 401.2 MHz |
| ff, 125 C | 1.4 V | 1.17 mA | 6.94 mA | 1044.2 MHz |
| ff, 125 C | 1.0 V | 0.79 mA | 2.47 mA | 575.5 MHz |

Band 0 draws the same held current within 0.09 mA and the same running
current within 0.14 mA. Hold set p0 below 0.1 and n0 above 0.9 of the rail in
every run, from the wrong latch state and again after running. At ff, -40 C
and 1.4 V the held ring draws 1.22 mA against 14.7 mA before. The lowest held
current is 0.58 mA (ss, 125 C, 1.0 V, band 0).

At ss, -40 C and 1.0 V the held ring (0.64 mA) draws more than the running
ring at band 31 (0.47 mA, 125 MHz), and band 0 makes fewer than 8 periods in
105 ns there, which the run records as a failure. That rail is below the
window's floor at ss (1.026 V), and the running ring there is itself lighter
than the 0.5 mA the regulator was run down to, so no bleed meets both bounds
at that point. Everywhere else the held current lies between 0.58 mA and the
running current.

The cost on band 31 at ss, 125 C and 1.4 V is 1.08% (802.3 MHz before on a
copy of the deck that includes the previous schematic, 793.6 MHz after).
Through the regulator, bench/ring_gain.sp reads 800.5 MHz before and
791.3 MHz after at 1.40 V (-1.15%), and at ss, -40 C 940.7 MHz before and
923.7 MHz after (-1.8%).

The ring bench through signoff on the schematic (`signoff sim
signoff/tutrin.toml ring --corner ss --schematic -j 1`) read range_high
792.7 MHz at ss, 125 C and 926.7 MHz at -40 C (944.2 MHz before, -1.85%).
Its band_step row missed on the schematic at ss, -40 C with 5.65% (4.5% is the
limit), at band 30 on the 1.0 V rail, where band 31 runs at 125.5 MHz. The
previous schematic missed the same row at that crossing with 5.37% (the same
command with --at temp=-40 on a copy of the previous schematic), so the hold
adds 0.29 points to a miss that was already there on the schematic. The row
is judged on the extracted ring, which was not run.

p0 - n0 is high for 49.995% of the period at ss, 125 C, 1.4 V and band 31
(50.108% before), so the halves are 0.01% apart. With every time step halved
the figure moved by 0.0006 points and the frequency by 0.034%. At a 1.0 V rail
it reads 49.962% at ss, 125 C and 49.936% at ff, -40 C (49.904% before at ff,
-40 C), so a small imbalance remains at band 31 that does not come from the
hold. Band 0 reads 50.000% within 0.001 points at every corner and rail.

## 5. Loop gain

The pump's replica copies the ring's pull-up device, and the header changes
the ring's frequency against vreg. Kvco/f was read with tutrin.loopgain's
band_frequency from bench/ring_gain.sp at ss (run_deck with --schematic)
before and after the change. The table gives band 31 and band 0 at three
rails.

| Crossing | Band | 1.1 V | 1.2 V | 1.3 V |
|---|---|---|---|---|
| ss, 125 C, before | 31 | 2.124 /V | 1.708 /V | 1.394 /V |
| ss, 125 C, after | 31 | 2.150 /V | 1.711 /V | 1.394 /V |
| ss, 125 C, before | 0 | 2.261 /V | 1.808 /V | 1.487 /V |
| ss, 125 C, after | 0 | 2.280 /V | 1.821 /V | 1.496 /V |
| ss, -40 C, before | 31 | 6.918 /V | 3.695 /V | 2.362 /V |
| ss, -40 C, after | 31 | 7.082 /V | 3.786 /V | 2.408 /V |
| ss, -40 C, before | 0 | 6.581 /V | 3.954 /V | 2.560 /V |
| ss, -40 C, after | 0 | 6.741 /V | 4.047 /V | 2.615 /V |

At a given rail Kvco/f rises by 0 to 1.2% at 125 C and by 1.9 to 2.5% cold.
The pump current at a given rail does not change, so the loop gain rises by
the same amounts. At ss, 1.71 V the lock points moved by at most 13 mV and one
band, and Kvco/f there reads 2.112 to 2.601 /V at 125 C (2.122 to 2.522
before) and 2.951 to 5.863 /V at -40 C (2.905 to 6.015 before). The band-31
frequency at 1.2 V falls by 1.4% at 125 C and by 2.7% at -40 C.

## 6. Start from hold

bench/ring_start.sp was run unchanged on the new schematic by `make
ring-start` (doc/runs/ring_start.txt, tt, ss and ff at -40 and 125 C, each at
its corner's supply) and by `make dr9` (doc/runs/dr9_ring_start.txt, the
crossings). The deck counts clock rises from 100 to 300 ns with the ring on
band 15 and vctrl at 1.2 V, and a case passes with 20 cycles or more and a
differential swing above half the rail. The table gives the start from hold.

| Crossing | Cycles | Swing over rail | Rail |
|---|---|---|---|
| tt, 1.8 V, -40 C | 84 | 0.832 | 1.1997 V |
| tt, 1.8 V, 125 C | 88 | 0.805 | 1.1996 V |
| ss, 1.71 V, -40 C | 61 | 0.833 | 1.1993 V |
| ss, 1.71 V, 125 C | 71 | 0.815 | 1.1987 V |
| ff, 1.89 V, -40 C | 112 | 0.828 | 1.2000 V |
| ff, 1.89 V, 125 C | 110 | 0.790 | 1.2001 V |
| ff, 1.71 V, 125 C | 110 | 0.790 | 1.2001 V |

The ss, 1.71 V, -40 C crossing of `make dr9` is the same condition as the ss,
-40 C row. The free and kicked starts pass at every crossing as well. At tt,
-40 C the free start counts only 31 cycles with the rail at 1.161 V, and a
copy of the deck on the previous schematic counts 32 with 1.158 V, so that
comes from the start without hold and not from this change.

## 7. Open items

The drawn ring does not carry the header, footer, inverter, new hold pair and
bleed yet, so Magic's extraction stops on the mismatch and every figure here
is from the schematic. The hold records (make ring-hold, make ring-start and
make dr9) run the schematic until the ring is drawn again. The hold input now
loads the control logic with the header's 480 um gate, which was not measured.
