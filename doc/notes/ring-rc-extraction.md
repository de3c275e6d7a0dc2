# Ring on Magic's resistive extraction

Every bench simulates Magic's capacitance-only extraction of the drawn ring
with its fingers merged, which leaves out the resistance of the gate poly,
the diffusion contacts and the supply mesh. `make ring-rc` measures the ring
alone on that netlist and on Magic's resistance-and-capacitance netlist
(10,453 resistors on the first drawing), so that each drawing of the ring is
recorded on both. The record is doc/runs/ring_rc.txt, and the record of the
first drawing is kept as doc/runs/ring_rc_first_drawing.txt.

The target writes build/ring_c.toml and build/ring_rc.toml from
signoff/tutrin_ring.toml (`python3 -m tutrin.ringrc config`), because CI runs
every configuration in signoff/. Both include the same locked limits file and
drop the planted fault. The second adds `parasitics = "rc"` to the ring's
[[cell]] and empties the extracted path, so signoff extracts Magic's
resistive netlist itself at every run (about 10 s). Both add
bench/ring_band.sp, which is ring_alone with the band, the bench rail and the
stop time as parameters. It keeps ring_alone's two 16-period windows after
40 ns and prints a figure only when they agree within 0.05%. ring_alone and
its CI figure are unchanged.

## 1. Points

Each point is run on both netlists through `signoff sim`, one ngspice thread
a run and two runs at a time. The window rails are the window's shares of vdd
(tutrin.loopgain.WINDOW, 0.60 and 0.74) times the corner's supply from the
locked limits file. The points are listed in the following table.

| Point      | Corner | Temperature | Band | Rail     | Stop   |
|------------|--------|-------------|------|----------|--------|
| bench_rail | ss     | 125 C       | 31   | 1.4 V    | 120 ns |
| top_hot    | ss     | 125 C       | 31   | 1.2654 V | 130 ns |
| top_cold   | ss     | -40 C       | 31   | 1.2654 V | 130 ns |
| floor_hot  | ff     | 125 C       | 0    | 1.134 V  | 200 ns |
| floor_cold | ff     | -40 C       | 0    | 1.134 V  | 200 ns |

Each stop leaves room for a resistive ring at 0.65 of the capacitance-only
frequency. A point that prints no figure is written as failed, and the target
then exits non-zero.

## 2. First drawing

The drawing is that of commit d34208c (layout/ last changed in cfa0087). The
runs were made from commit 3243e28 with `make ring-rc` and are listed in the
following table (c is the capacitance-only extraction with merged fingers,
rc the resistive one).

| Point      | c (MHz) | rc (MHz) | rc / c | c CPU (s) | rc CPU (s) |
|------------|---------|----------|--------|-----------|------------|
| bench_rail | 650.85  | 481.56   | 0.7399 | 11        | 617        |
| top_hot    | 544.05  | 412.41   | 0.7580 | 11        | 594        |
| top_cold   | 559.66  | 394.57   | 0.7050 | 11        | 636        |
| floor_hot  | 345.70  | 269.66   | 0.7800 | 14        | 912        |
| floor_cold | 313.78  | 231.75   | 0.7386 | 14        | 910        |

The ring reads 0.70 to 0.78 of its capacitance-only frequency on the
resistive netlist. At the window top at ss, band 31 of the resistive ring
reads 395 to 412 MHz, well under the 500 MHz top of the output range, where
the capacitance-only ring reads 544 to 560 MHz. Band 0 at the ff floor stays
under 400 MHz on both netlists.

## 3. Failed attempt: a 100 ns stop

The first run (commit 037f7d6) kept ring_alone's 100 ns stop at the bench
rail point. The resistive ring made fewer than 33 cycles between 40 ns and
100 ns there, so the point printed no figure and was recorded as failed. The
other points used 150 ns (band 31) and 240 ns (band 0) and gave the same
figures as the second run. Fix: every stop is set from 0.65 of the
capacitance-only frequency, 120 ns at the bench rail. The capacitance-only
figure does not move with the stop, because the step stays at 20 ps.

The figures of the first run are listed in the following table.

| Point      | c (MHz) | rc (MHz) | rc / c | c CPU (s) | rc CPU (s) |
|------------|---------|----------|--------|-----------|------------|
| top_hot    | 544.05  | 412.41   | 0.7580 | 20        | 784        |
| top_cold   | 559.66  | 394.57   | 0.7050 | 19        | 750        |
| floor_hot  | 345.70  | 269.66   | 0.7800 | 18        | 1202       |
| floor_cold | 313.78  | 231.75   | 0.7386 | 20        | 1120       |
| bench_rail | 650.85  | failed   | failed | 12        | 544        |

## 4. CPU cost

A resistive run took about 5 CPU-seconds a simulated nanosecond, or about 8
CPU-minutes for each 100 ns (ngspice's analysis time 581 s for 130 ns, 606 s
for 120 ns, 1107 to 1189 s for 240 ns). The second `make ring-rc` took 3669
CPU-seconds for its five resistive runs and 61 s for its five
capacitance-only runs, 37 minutes of wall time with two runs at a time. The
first run took 4400 s and 89 s. CPU times are user and
system time of `signoff sim` and its children, measured while other
simulations shared the machine.

## 5. Bench rail figure against the plan review

The plan review (R8-1) gives 654.5 MHz on the capacitance-only netlist and
477.7 MHz on the resistive one at ss, 125 C, band 31 and 1.4 V. Neither is
reproduced here. ring_alone itself, run with `signoff sim` at ss, 125 C from
a hand-written copy of build/ring_c.toml, read 650.84 MHz on the merged
netlist, and 649.36 MHz (35.6 CPU-seconds) on Magic's own capacitance-only
netlist with a device a finger, given by an empty extracted path. The
datasheet gives 650.8 MHz for the same point.
