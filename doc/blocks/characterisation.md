# Block characterisation for the edge model

## 1. Design

The model bench (tutrin/modelbench.py, bench `model` in signoff/tutrin.toml) measures every
analog block at one corner and hands the result to the edge model as a Plant
(tutrin/plant.py). Its decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they run on
whatever netlist signoff gives, schematic or extracted, and they name no node inside a
block. Each deck sets its own temperature after the header, and every run is checked for the
temperature at which ngspice analysed it. The ring and the pump are measured at the corner's
temperature and at -40 and 125 C; the other blocks at the corner's temperature. Bias comes
from tutrin_bias, vctrl is driven through the preset switches of tutrin_lpf from a 1 kOhm
source, and bench inputs have 1 kOhm or 200 Ohm source resistance and 100 ps edges.

## 2. Runs

The table lists the runs of one corner, one ngspice process at a time.

| Run | Blocks | What is measured |
|---|---|---|
| window | bias, window, filter on vmid | rail ramped through each tap and back at 4.5 mV/us: thresholds, hysteresis, vmid |
| filter | filter | AC admittance at vctrl (R, C, C2) and .noise of its devices |
| ring_T | bias, filter, regulator, ring, four shifters, prescaler | rail ramp with bands 0 and 31, bank run (corner's temperature), ring current |
| divider | ring, four shifters, prescaler, counter and PFD on a rail held at vmid | divider delay in bands 31 and 0, N = 16 |
| rail_T | bias, filter, regulator, kit resistors, pump | offset, pole and held span with the ring's mean current; up, down and idle pump current over vctrl |
| isf | as ring_T at the window floor | charge kicks, bias points of one cycle, ring current |
| noise | bias, filter, regulator, kit resistors, pump with both switches on | .noise of pump and bias at vctrl and of the rail |
| ring_noise | ring, shifters, prescaler, nodes held at each bias point | .noise of the ring devices at p0 |
| pfd | bias, filter, regulator, kit resistors, PFD, pump | reset pulse for aligned inputs |

## 3. Ring over band and rail

The rail is ramped at 2 mV/ns through the filter, up with band 0 and down with band 31, so
the bank switches once, at the top, where it settles fast. vctrl lags the ramped source by
about 80 ns for each 73 pF of filter capacitance, and the source steps by that lag at the
turn and at the pause. Each half period of the
differential phase p0 - n0 is paired with the mean rail over it, and ln f is fitted
locally by a weighted quadratic in the rail (0.08 V wide). The run fails when the fit
leaves more than 0.2% rms, when the first period after a band change sits more than 0.4%
off the fit, or when the rail moves fast enough within a half period to shift its reading
by more than 0.5%. At the corner's temperature the ramp pauses near vmid for bands 31, 30,
29, 27, 23, 15 and 0. The period is taken as linear in the switched-in capacitance, so
these seven bands give the fraction of the bank's span for every band, and the table holds
all 32 bands on rails from 0.92 to 1.48 V in 20 mV steps. Half periods whose rail moved too
far for the ring's own slope are left out and counted. Up to 30 mV beyond the rails the
ring reached, the fit is extrapolated; further out, where the ring stopped or the rail did
not follow the ramp, ln f continues along its slope, which the run reports (the plant's
source entry ring_sampled_v gives the span sampled at each temperature).

Against the ring bench's tuning table at tt and 27 C (bench/ring.sp, 32 bands at 1.0 and
1.4 V), the characterised table reads 0.53 to 0.87% higher at 1.0 V and 0.93 to 1.22% lower
at 1.4 V. The spread over the bands, 0.35% or less, bounds the error of the bank's
interpolation. A 40 ps step limit moved the ring's frequency by 0.17% against 20 ps (tt,
1.2 V).

## 4. Regulator, pump and small blocks

A held ring draws about twice the running ring's current through its hold devices, and a
ring left at its DC point draws its crossover current, so neither can load the regulator
in a DC or small-signal run. The regulator is loaded instead by kit resistors (res_high_po,
ten in parallel) whose length is set in three passes to draw the running ring's mean
current, measured in ring_T at vmid or in the ISF run at the window floor, with 2 pF for
the ring's own rail capacitance. The pole is the -3 dB point of vreg/vctrl, the offset that
of the operating point, and the held span the first unbroken run of a DC sweep within 10 mV
of vctrl, clipped to the ring table's rails. The pump currents are the up and down currents
less the idle current, with vreg from the regulator. The divider delay is taken from ring
edges to div edges in a run of its own, 75 ns in band 31 and 75 ns in band 0 with the rail
held at vmid by an ideal source. The two bands differ in period, so a delay of more than one
ring period is resolved. The counter and PFD doubled the CPU time of the ring run that
carried them before, so they are left out of the ramps.

## 5. Noise

ngspice devices are silent in a transient, so the noise figures are estimates from .noise
at operating points and from simulated sensitivities. The pump and bias densities are
the output current noise at vctrl with both pump switches on, referred through an AC
current source at vctrl, and the model scales them by the time the switches are on. The
rail density is that of the regulator and bias devices at vreg at the window floor. The
resistor density is the filter's device noise at vctrl referred to a series source in the
R-C branch through the fitted R, C and C2.

The ring's impulse sensitivity function comes from 24 charge kicks of 20 fC into p0,
alternating in sign, five periods apart and stepping through the period. The crossings of
p0 - n0 ahead of and behind each kick are fitted by a quadratic with a step at the kick.
The ring devices' noise current into p0 is taken by .noise at 24 bias points of one
clean cycle, with every ring node held at its voltage through a noiseless 10 Ohm, and fitted
as white plus flicker. With the same sensitivity shifted in phase at each of the eight
nodes, the one-sided phase noise is S(f) = white/f^2 + flicker/f^3, with
white = 8 mean(g^2 i_w^2)/(2 pi)^2 and flicker = 8 sum over devices of
(mean(g i_f))^2/(2 pi)^2, where g is the sensitivity in rad/C.
