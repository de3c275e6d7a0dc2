# Charge pump and phase detector

## 1. Design

The phase detector (tutrin_pfd, 32 MOSFETs, one resistor) holds two flip-flops with a
precharged set node. Each armed node is recharged while its input is low and cleared by
rst, and every other node is driven at all times, so the detector needs no reset pin.
rst is the AND of both outputs, and an 8 kOhm resistor in its pull-up sets part of the
reset pulse. The up and dn outputs take one slow inverter, and upb and dnb two fast ones.

The charge pump (tutrin_cp, 28 MOSFETs) takes its current from a rail replica. A resistor
Rb (res_high_po, about 103 kOhm) from vreg into a diode NMOS sets Iref = (vreg - Vgs)/Rb, and
the down sink copies it 1:1. A half-scale replica branch (source, always-on switches, sink)
and a simple amplifier move the PMOS gate until the branch midpoint sits at vctrl, so the
up source matches the sink at the operating point. The currents are steered between vctrl
and a dummy node, which a two-stage buffer holds at vctrl. While en is low the sinks and
the up source are off and vctrl is left at high impedance. The replica draws about Icp
from vreg.

## 2. Current law

The current was measured with bench/cp.sp (make target dr5, recorded in
doc/runs/dr5_charge_pump.txt) after Rb was doubled for the measured ring gain. A
straight line through the 1.0 V and 1.4 V points gives Icp = S (vreg - V0), with
the values below.

| Corner | S (uA/V) | V0 (V) | Icp at 1.0 / 1.2 / 1.4 V (uA) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 9.0 | 0.516 | 4.36 / 6.16 / 8.01 |
| ss, 1.71 V, 125 C | 7.4 | 0.450 | 4.10 / 5.59 / 7.19 |
| ff, 1.89 V, -40 C | 10.9 | 0.558 | 4.79 / 6.99 / 9.21 |

## 3. Results

The table lists the figures from bench/cp.sp (with Rb of about 103 kOhm, make target dr5)
and bench/pfd.sp at each corner. The PFD rows (reset delay to recovery) come from runs made
before Rb was doubled, which does not touch the PFD.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_max_pct (vctrl 1.0 to 1.4 V) | 0.58 | 1.82 | 0.45 |
| icp_ratio_1p4_1p0 | 1.84 | 1.75 | 1.92 |
| leak_idle_na | 0.001 | 0.005 | 0.001 |
| leak_off_na (en low) | 0.008 | 0.14 | 0.006 |
| lock_offset_ps_max | 60.5 | 56.2 | 58.6 |
| reset_delay_ps | 270 | 365 | 212 |
| skew_max_ps | 16 | 26 | 15 |
| pd_gain_zero_pct | 107 | 101 | 107 |
| pd_linearity_ps | 5.6 | 6.7 | 11.9 |
| recovery_pass (of 5) | 5 | 5 | 5 |
