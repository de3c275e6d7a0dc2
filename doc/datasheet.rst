==========================================
Tutrin transmit clock PLL, SKY130
==========================================

1. Design
=========

Tutrin makes the 400 to 500 MHz clock of a half-rate serializer from a 25 MHz
reference. It is an integer-N PLL whose oscillator is a four-stage
pseudo-differential ring on a regulated rail (VREG, 1.0 to 1.4 V). VREG follows
the loop-filter voltage through a unity-gain regulator, and a five-bit capacitor
bank places the ring in one of 32 bands. The feedback divider is a TSPC 4/5
prescaler with pulse-swallow counters, N = 4P + S with P = 4 and S = 0 to 4.

The charge pump is gain-normalised. Its current is taken from a replica of the
ring rail, Icp = k (VREG - VGS)/Rb, with Rb in the loop-filter resistor's
material. The ring's gain falls as VREG rises while Icp rises with it, and with
a capacitor bank Kvco/N does not depend on N. The loop gain Icp Kvco/N therefore
stays within a narrow range over corners, temperature, band and N, and Icp R does
not follow the resistor corner.

2. Blocks and ports
===================

Each analog block is one SPICE cell in ``spice/``. The table lists them with
their ports in order. Logic levels are 0 to vdd unless VREG is named.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Cell
     - Ports
     - Function
   * - tutrin_bias
     - vdd vss en ib_reg ib_cp ib_win ib_dcc
     - Beta multiplier with start-up, 10 uA from each ib port
   * - tutrin_regulator
     - vdd vss en vctrl ibias vreg
     - OTA and PMOS pass device, 50 pF on vreg, vreg = vctrl
   * - tutrin_ring
     - vreg vss hold b0 b1 b2 b3 b4 p0 n0 p1 n1 p2 n2 p3 n3
     - Four-stage pseudo-differential ring and five-bit bank
   * - tutrin_lvshift
     - vdd vss vreg inp inn outp outn
     - VREG to 1.8 V level shifter
   * - tutrin_prescaler
     - vdd vss clk mc out
     - TSPC 4/5 prescaler, divides by 5 while mc is high
   * - tutrin_counter
     - vdd vss clk s0 s1 s2 mc div
     - Program (P = 4) and swallow counters in static flip-flops
   * - tutrin_pfd
     - vdd vss ref div up upb dn dnb
     - Tri-state PFD with reset delay
   * - tutrin_cp
     - vdd vss en up upb dn dnb vreg ibias vctrl
     - Gain-normalised current-steering pump with dummy-branch buffer
   * - tutrin_lpf
     - vss vctrl preset presetb vmid
     - Series R-C with shunt C2 and preset switches to vmid
   * - tutrin_window
     - vdd vss en ibias vreg win_hi win_lo vmid
     - Window comparator on VREG and buffered vmid
   * - tutrin_buffer
     - vdd vss inp inn trimp trimn outp outn
     - Two-stage output buffer per side, trimmable pull strength
   * - tutrin_dcc
     - vdd vss en ibias outp outn trimp trimn
     - Duty-cycle corrector (not built yet)

``spice/tutrin_top.spice`` joins the blocks. Ring phase 0 drives the divider
through a level shifter and phase 2 drives the output buffer. Phases 1 and 3
carry dummy shifters so that every ring node sees the same load. Until the
corrector is placed, trimp and trimn are held at half supply by resistor
dividers inside the top level.

3. Control logic
================

The control logic is not built yet. It will be SystemVerilog clocked by the
reference and will obey the rules below, which its cocotb bench must check.

3.1 Start-up and search
-----------------------

From reset the preset is asserted: both loop-filter nodes sit at vmid, the
pump is off and the ring is held. The sequencer enables the bias and then the
regulator, and waits 48 reference cycles before it releases the ring. The band
is searched from b4 down. Each bit is set, 4 cycles settle and 16 cycles count
the prescaler output (four edges a reference cycle in lock). A bit is kept when
the count is at or below the target plus half a step. The preset is then
released and the pump enabled. Lock is declared when two consecutive 64-cycle
windows count 256 +/- 1.

3.2 Loss of lock
----------------

Loss of lock is armed once lock has been declared. From then on the count of
every reference cycle, less 4, is accumulated without being cleared at window
boundaries. A total of 3 or more either way sets the sticky lol flag and
restarts the sequence from the preset. A lasting frequency error of 1 to 2%
(one slip in 100 cycles) and a single slip whose counts fall into two windows
must both set lol.

3.3 Tracking and errors
-----------------------

With tracking enabled, win_hi or win_lo held for 4 cycles steps the band by one,
and the tracker then waits 128 cycles. At band 0 or 31 the band is held and lock
is kept while the count holds.

A lock timeout runs in every mode (tracking on or off, manual or searched band).
If lock has not been declared within a fixed number of reference cycles after
the preset is released, err_range is set whatever the band, the window flags or
track_en, the pump is turned off and the preset is held until N is written or
reset is applied. An unreachable reference must end in err_range with tracking
on and with tracking off. A count of zero in any window means the ring has
stopped: the regulator is cycled once, and a second zero sets err_noclk.

3.4 Registers
-------------

The register port is synchronous to the reference (reg_addr[2:0],
reg_wdata[7:0], reg_we, reg_rdata[7:0]). Sticky flags clear when a 1 is written
to them. Writing N restarts the sequence. An N outside 16 to 20 is refused, the
old N is kept and err_n is set.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - enable, track_en, manual (skip the search and use BAND)
   * - 1
     - DIVN
     - N, 16 to 20
   * - 2
     - BAND
     - band in use, written in manual mode
   * - 3
     - STATUS
     - locked, tracking, search_done, win_hi, win_lo
   * - 4
     - ERROR
     - lol, err_range, err_noclk, err_n

4. Rules for later parts
========================

The duty-cycle corrector's bench reports the duty cycle of outp and of outn,
each measured at half supply, and the worst of the two is the figure. A
measurement at the differential crossing alone would hide an error that both
outputs share.

The model's bandwidth, peaking and jitter figures, and the supply bench's
figure, are the worst over every VREG that the tracker allows, 1.0 and 1.4 V
included, where band 0 or 31 is held. Jitter is budgeted at the highest Kvco
found over that range.

5. Closed loop on transistors
=============================

The loop bench runs the whole top level, every block as transistors with
junction areas and estimated wire loads, at each corner. It first finds the
band and the vctrl that give N x 25 MHz with the loop open, presets both
loop-filter nodes there, delays the reference by 1 ns and closes the loop for
100 reference cycles. The figures are taken over the last 20 cycles. The table
gives the result of each corner's run of this tree (loop bench through
``signoff sim``, schematic). The static phase error is a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Note
   * - N, band
     - 20, 25
     - 20, 31
     - 16, 0
     -
     - band from the loop bench's own scan
   * - Kvco at the lock point (GHz/V)
     - 1.00
     - 0.72
     - 1.33
     -
     - open-loop vctrl steps
   * - Locked vctrl (V)
     - 1.204
     - 1.291
     - 1.138
     -
     - preset within 1.8 mV of it
   * - Divided phase error pk-pk (ps)
     - 33.6
     - 74.8
     - 98.8
     - 100
     - lock_typical, lock_corners
   * - Frequency error (ppm)
     - 0.2
     - 61.7
     - 29.6
     - 100
     - count_typical, count_corners
   * - Static phase error (ps)
     - 101
     - 60
     - 9
     - 100
     - stretch row
   * - Supply power (mW)
     - 11.6
     - 12.3
     - 10.6
     - 30 at tt
     - no corrector yet

The lock transient at tt is shown in doc/figures/lock_tt.png and the ring's
tuning at both temperature ends in doc/figures/tuning_tt.png. The residual
phase error after settling wanders by about 40 ps around its mean with a
period near 1 us, so the pk-pk figure over 20 cycles depends on where the
window falls (77 to 109 ps for windows ending 10 to 30 cycles earlier at tt,
and close to the limit at ff). This margin is thin and is the first item for
the next cut.

6. Known limitations of the first cut
=====================================

The first cut of the loop was built to close and lock at typical. The points
below are known and stay open for the next cuts of the blocks.

- The ring's gain is 1.0 GHz/V at tt, 1.2 V and 0.73 to 1.33 GHz/V at the
  corners' lock points (loop bench), above the 0.3 to 0.8 GHz/V that the loop was
  planned for. The pump current was halved to keep the loop gain near the
  plan's, so Icp is about 6 uA at 1.2 V.
- The bank spans a factor of about 1.4 at a fixed rail, while the rail alone
  moves the ring by more than 2. At ss and 125 C, 500 MHz needs VREG near
  1.29 V at band 31, above the window's top tap, and at ff and -40 C, 400 MHz
  needs VREG near 1.14 V at band 0. The tracker holds the band at both ends, as
  planned, but the ramp rows will be judged on this when the model exists.
- The regulator's phase margin falls below 55 deg at light loads and cold
  corners in AC runs with resistive loads. Its output noise was close to
  20 nV/rtHz at 125 C with a 240 um2 input pair. The pair was then cut to
  20 um2 to keep the rail's ripple out of vctrl, which must raise its flicker
  noise; the noise was not measured again after that change. The jitter row
  will be judged on this when the model exists.
- Releasing the ring steps the regulator's load by about 4 mA, because the held
  ring draws more than the running one, and the rail overshoots by up to 90 mV
  for about 100 ns.
- The window comparator draws about 180 uA, mostly in its vmid buffer.
