# Charge pump, loop filter and phase detector

## 1. Design

The phase detector (tutrin_pfd, 32 MOSFETs, one resistor) holds two flip-flops with a
precharged set node. Each armed node is recharged while its input is low and cleared by
rst, and every other node is driven at all times, so the detector needs no reset pin.
rst is the AND of both outputs, and an 8 kOhm resistor in its pull-up sets part of the
reset pulse. The up and dn outputs take one slow inverter, and upb and dnb two fast ones.

The charge pump (tutrin_cp, 30 MOSFETs) is gain-normalised. Its current comes from a
replica of the ring's limiting device, a pfet_01v8 diode at the ring's length (0.15 um) on
vreg, which drives a resistor Rb of the loop-filter resistor's material. A matched pfet_01v8
copies half of that current into the sink reference, so Icp = (VREG - Vsg)/(2 Rb). Since the
ring's frequency goes as (VREG - Vt,ring)^a, Kvco/f = a/(VREG - Vt,ring), and the loop gain
G = Icp Kvco/N = Icp (Kvco/f) fref stays nearly constant over VREG, band, N and temperature.
Because Rb and the filter resistor share one material, G R does not follow the resistor
corner. The replica diode runs at 3 to 15 uA/um, where its Vsg follows the ring's intercept
over temperature.

A half-scale replica branch (source, always-on switches, sink) and an amplifier move the
up source's gate until the branch midpoint sits at vctrl, so the up source matches the sink
at the operating point. The amplifier's tail is half of Icp, which keeps its pair balanced.
The currents are steered between vctrl and a dummy node, which a two-stage buffer holds at
vctrl. While en is low the sinks, the replica and the up source are off and vctrl is left
at high impedance.

The loop filter (tutrin_lpf) is a series R-C with a shunt C2, and two preset switches tie
both nodes to vmid. The values are listed below.

| Element | Device | Value at tt |
|---|---|---|
| R | res_high_po_1p41, l = 40 um | 9.49 kOhm |
| C | cap_mim_m3_1, 12 of 67.5 x 67.5 um | 110 pF |
| C2 | cap_mim_m3_1, 37.2 x 37.2 um | 2.79 pF |
| Rb | res_high_po_0p69, l = 23 um | about 11 kOhm |

## 2. Current law and matching

The pump was measured with bench/cp.sp (make target dr5, recorded in
doc/runs/dr5_charge_pump.txt). The testbench takes its bias from tutrin_bias, drives each
pump into its own loop filter preset to vmid through 3 kOhm, and feeds vreg from a
tutrin_regulator on that filter node, so vreg follows vctrl as in the loop. The regulator is
loaded by 300 Ohm in place of the ring's mean current. Up and down currents are compared at
equal vctrl. The table gives the schematic figures at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp at vreg 1.0 / 1.2 / 1.4 V (uA) | 5.99 / 11.56 / 18.15 | 7.67 / 12.54 / 18.04 | 5.30 / 11.88 / 19.91 |
| mismatch_max_pct (vctrl 1.0 to 1.4 V) | 0.46 | 0.64 | 0.84 |
| leak_idle_na | 0.001 | 0.024 | 0.001 |
| leak_off_na (en low) | 0.019 | 0.416 | 0.006 |

## 3. Loop gain

The ring's Kvco/f was measured through the regulator by bench/ring_gain.sp, which steps
vctrl from 1.46 to 0.98 V in 60 mV steps at bands 31 and 0, and the band for each lock point
follows from the period being linear in the bank capacitance. The lock points are the
lowest and highest VREG that the tracker holds for N = 16 and 20: the window's floor and
top (0.60 and 0.74 of vdd), or the rail at band 31 or 0 where the target lies beyond the
window. python -m tutrin.loopgain joins these with Icp from bench/cp.sp at the same
crossing and writes doc/runs/loop_gain.txt (make target loopgain). Over tt, ss and ff at
-40 and 125 C, G runs from 507 to 804 A.Hz/V and G R spreads by 1.315 (schematic). Icp at
the lock points is 5.7 to 22.7 uA. At ss and 125 C, where the jitter row is judged, it
is 11.6 uA or more.

A linear loop estimate from these G values gives the bandwidth and peaking below. It
includes the filter at the corner's R and C (MIM plus or minus 11.5%), the regulator as one
pole fitted to its phase at 2 MHz (24 MHz at ss and 125 C to 60 MHz at ff and -40 C, from an
.ac run of tutrin_regulator with a 250 Ohm load), and half a reference period of sampling
delay. It is a design estimate; the specification's bandwidth and peaking rows are judged
on the edge model.

| Estimate | Value |
|---|---|
| Closed-loop bandwidth | 1.32 to 1.82 MHz |
| Peaking | 0.87 to 1.41 dB (highest at ff, -40 C) |

## 4. Charge per aligned cycle

The lock section of bench/cp.sp drives three pumps from the detector with aligned reference
and divider edges, each on a released filter held at 1.0, 1.2 and 1.4 V and on its own
regulator. It integrates the current into the filter over the sixth and seventh reference
cycles and prints the charge of the last one and the change between the two. The table
gives the schematic figures. Static phase is the charge divided by Icp at that vctrl.

| Figure | tt | ss | ff |
|---|---|---|---|
| Charge at vctrl 1.0 / 1.2 / 1.4 V (fC) | -0.113 / -0.003 / +0.073 | +0.000 / +0.294 / +0.375 | -0.045 / -0.127 / -0.166 |
| Change between the last two cycles (fC) | D-0.113 / -0.003 / +0.073 | D+0.000 / +0.294 / +0.375 | D-0.045 / -0.127 / -0.166 |
| Static phase, largest (ps) | 19 | 23 | 11 |

## 5. Phase detector

The figures come from bench/pfd.sp, recorded in doc/runs/pfd.txt.

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_delay_ps | 270 | 365 | 212 |
| skew_max_ps | 16 | 26 | 15 |
| pd_gain_zero_pct | 107 | 101 | 107 |
| pd_linearity_ps | 5.6 | 6.7 | 11.9 |
| recovery_pass (of 5) | 5 | 5 | 5 |
