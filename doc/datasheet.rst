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

The charge pump is gain-normalised. Its current comes from a replica of the
ring's limiting device, a pfet_01v8 diode at the ring's length on VREG driving
Rb, so Icp = (VREG - Vsg)/(2 Rb) with Rb in the loop-filter resistor's
material. The ring's frequency goes as (VREG - Vt)^a, so Kvco/f = a/(VREG - Vt)
and the loop gain G = Icp Kvco/N = Icp (Kvco/f) fref depends neither on band,
N nor, to first order, VREG and temperature. Icp R does not follow the
resistor's corner. Over tt, ss and ff at -40 and 125 C, N = 16 and 20 and the
span the tracker allows, G runs from 507 to 804 A.Hz/V, a spread of 1.32
(``make loopgain``, schematic). The loop filter is 9.5 kOhm in series with
110 pF, with 2.8 pF across.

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
     - OTA and PMOS pass device, 100 pF on vreg, vreg = vctrl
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

The control logic is synthesisable SystemVerilog in ``rtl/``, one module a
file, clocked by the reference. The top module is tutrin_ctrl. It drives the
analog pins of the top level (en_bias, en_reg, en_cp, en_win, hold, preset,
presetb, b[4:0], s[2:0]) and reads pclk, win_hi and win_lo. pclk is counted in
a 5-bit Gray counter in its own domain, read through a two-flop synchroniser
and differenced, so a reference cycle's count reaches the logic three edges
after that cycle starts. win_hi and win_lo pass two-flop synchronisers. Reset
is asynchronous and active high. Yosys (read_slang) maps the logic to 833
generic cells, 130 of them flip-flops, with no latch (``make synth``).

``tutrin/control.py`` is a copy of the logic in Python, exact at reference
cycle granularity. The edge model uses it for the temperature ramp and the
cold start, and the logic testbench compares it with the RTL on every output
at every cycle of every case.

3.1 Start-up and search
-----------------------

From reset the preset is asserted: both loop-filter nodes sit at vmid, the
pump is off and the ring is held. The table below gives the sequence in
reference cycles from the release of reset, at 25 MHz.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Event
     - Cycle
     - Time
   * - en_bias and en_win asserted
     - 1
     - 0.04 us
   * - en_reg asserted
     - 14
     - 0.56 us
   * - hold released, search starts from b4
     - 49
     - 1.96 us
   * - one search bit (settling, count latency, count)
     - 12 or 20 cycles
     - 0.48 or 0.8 us
   * - preset released and pump enabled
     - 110 to 150
     - 4.4 to 6.0 us
   * - lock declared
     - 65 or more after the pump is enabled
     -

Each bit is set, settles for 2 cycles and is then counted for 8 cycles (32
edges of pclk in band). A count of 30 or less keeps the bit and a count of 34
or more drops it. Any other count goes on to 16 cycles, where the bit is kept
at 64 or less (the target plus half a step). The short count decides only
where the long count would decide the same way, so the search is as exact as
a 16-cycle count. Lock is declared when two consecutive 32-cycle windows each
count 128 +/- 1.

3.2 Loss of lock
----------------

After lock the count of every reference cycle, less 4, is accumulated without
being cleared at window boundaries. A total of 3 either way sets the sticky lol
flag and restarts from the preset (hold and preset for 35 cycles, then a new
search). A lasting frequency error of 1% sets lol about 77 cycles after it
starts and an error of 2% about 41 cycles after, and a slip whose counts fall
into two windows sets it too.

3.3 Tracking and errors
-----------------------

The tracker acts only while the loop is locked and track_en is set. win_hi held
for 4 cycles raises the band by one and win_lo held for 4 cycles lowers it. The
tracker then waits 128 cycles. At band 31 with win_hi, or band 0 with win_lo,
the band is held and lock is kept while the count holds.

A lock timeout of 512 cycles (20.5 us) from the release of the ring runs in
every mode. Without lock by then, err_range is set, the pump is turned off and
the preset and hold are asserted with the band kept. This lasts until a valid N
is written, a band is written in manual mode, enable is raised again, manual
is changed or reset is applied. A reference lost after lock sets lol first, and err_range at the timeout of the
restart.

A count of zero in the first 8-cycle count of the search, or in a 32-cycle lock
window, means the ring has stopped. The regulator is switched off for 8 cycles
with hold and preset asserted, and the sequence starts again after the 35-cycle
wait. A second zero before lock sets err_noclk and holds the ring.

3.4 Registers
-------------

The register port is synchronous to the reference (reg_addr[2:0],
reg_wdata[7:0], reg_we, reg_rdata[7:0]), and read data follow reg_addr. Unused
bits and addresses 5 to 7 read 0. The registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 10 44 8 30

   * - Address
     - Register
     - Bits
     - Reset
     - Access
   * - 0
     - CTRL
     - 0 enable, 1 track_en, 2 manual (skip the search and use BAND)
     - 0x03
     - Read and write. Raising enable or changing manual restarts.
   * - 1
     - DIVN
     - 4:0 N
     - 20
     - Read and write. 16 to 20 restarts with s = N - 16. Other values are
       refused, the old N is kept and err_n is set.
   * - 2
     - BAND
     - 4:0 band in use
     - 0
     - Read, and write in manual mode, where a write loads the band and
       restarts the sequence. In automatic mode a write is ignored.
   * - 3
     - STATUS
     - 0 locked, 1 tracking, 2 search_done, 3 win_hi, 4 win_lo (synchronised)
     - 0
     - Read
   * - 4
     - ERROR
     - 0 lol, 1 err_range, 2 err_noclk, 3 err_n
     - 0
     - Read. Writing 1 clears a flag; a flag set in the same cycle wins.

3.5 Logic testbench
-------------------

The logic bench (``make logic``, signoff bench logic) runs cocotb on Icarus
with the edge model as plant, driven once a reference period, and an Icarus
reset test. The reset test counts every output bit, and every bit of the pclk
count handed to the reference domain, still unknown after reset, in four
orders of reset and pclk (pclk still until reset is released, unknown until
hold is released, running throughout, and reset released on a rising edge of
both clocks). Its cases are lock at N = 16 to 20 on a project-made example
plant and on the tt, ss and ff plants (tests/cases, generated by
``make plants``), a sweep of the target in tenths of a band, lock held at
band 0 and band 31 with the window flag set, references 8% beyond what band 0
and band 31 reach at the regulator's rail limits with tracking on and off, a
lasting 1% and 2% error and a slip split over two windows, a dead ring, N out
of range and N written while locked, a wrong manual band corrected by a BAND
write, reset during the search and during
tracking, and the RTL against its Python copy on a temperature ramp.

4. Rules for later parts
========================

The duty-cycle corrector's bench reports the duty cycle of outp and of outn,
each measured at half supply, and the worst of the two is the figure. A
measurement at the differential crossing alone would hide an error that both
outputs share.

5. Edge model and characterisation
==================================

5.1 Characterisation
--------------------

The model bench (signoff bench model, ``tutrin/modelbench.py``) measures every
block at its corner through the corner's models and netlists, at the corner's
own temperature and at -40 and 125 C, and then runs the model. The measured
parameters form a plant (``tutrin/plant.py``). Every deck takes its bias from
tutrin_bias, drives vctrl through the loop filter and uses the trapezoidal
method on one thread without device bypass. The method is described in
doc/blocks/characterisation.md. The table below lists what is measured.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Measured
   * - Ring and bank
     - frequency against band and VREG over 0.92 to 1.48 V at each
       temperature, from a slow rail ramp
   * - Regulator
     - pole and offset from vctrl to VREG on the ring's mean load, held
       span (rail_min_v, rail_max_v), .noise of the rail at the window floor
   * - Charge pump
     - up and down currents over vctrl 0.92 to 1.48 V with VREG at vctrl,
       .noise with both switches on
   * - PFD and divider
     - reset delay, and the delay from a ring edge to the divider's edge
   * - Loop filter and window
     - R, C and C2 at the corner, window thresholds and hysteresis
   * - Bias and filter resistor
     - .noise
   * - Ring noise
     - the impulse sensitivity function from 24 small charge kicks in one
       transient, combined with the ring devices' .noise into white and
       flicker phase-noise coefficients

5.2 Model
---------

The edge model (``tutrin/model.py``, numpy and numba) advances the loop from
event to event: a ring edge, a reference edge, a divider edge, a PFD reset and
the end of a reference period. Between events each quantity has a closed form.
With a pump current I held over an interval, the filter's charge
C2 Vctrl + C Vc rises by I dt, and the difference Vctrl - Vc relaxes towards
I R C/(C + C2) with a time constant R C C2/(C + C2). The regulator follows
dVreg/dt = 2 pi fp (Vctrl + Voff - Vreg) within its held span. The ring's
phase advances by the integral of F(T, band, Vreg), linear between
characterised points, and the ring's white period noise is drawn each cycle.
The divider counts N = 16 + S ring edges, four pclk edges a reference period
in lock, and adds its delay. The PFD is tri-state with its reset delay. Preset,
hold, the enables and the window comparator with its hysteresis act as in the
circuit, and the controller is the logic's Python copy.

5.3 Figures
-----------

Bandwidth and peaking come from the model's own response. The loop is settled
for 200 cycles at a case, a copy is stepped by 5 ps at the reference, and the
difference over 512 cycles gives the divided phase's step response, whose
discrete Fourier transform is H(f). The bandwidth is where |H| first falls
below 1/sqrt(2) above its peak. The cases are N = 16 to 20 at -40 and 125 C,
each at the lowest, searched and highest VREG that the tracker allows, the
held end bands included. Every case is printed with its G, VREG and band.

Jitter is integrated from 10 kHz to 100 MHz at the output, by source, through
the loop's transfers at the model's lock point. The ring's phase noise passes
through 1/(1 + L). The rail, filter resistor, pump and bias densities pass
through the ring's rail sensitivity Kvco/f, the pump's densities scaled by its
on-time in lock. The figure is the worse of N = 16 and 20 at the window floor
at the corner's temperature. It is an estimate from .noise and the impulse
sensitivity function, since ngspice has no periodic noise analysis and its
devices are silent in a transient.

The temperature ramp starts from reset at -40 C, waits 256 cycles after lock,
then ramps to 125 C and back, 2 ms each way, with tracking on. ramp_phase_ns is
the largest divided phase error of any PFD pair and ramp_slips the number of
PFD edges that found their flip-flop already set, over N = 16 and 20. The cold
start runs from reset to the cycle in which lock is declared, the worse of
N = 16 and 20.

model_err_pct compares the model with the transistor run's response to a 1 ns
reference phase step. Both series are the divided phase error less its value
before the step, over the ten cycles after it. The figure is the rms difference
as a percentage of the transistor response's largest magnitude.

6. Closed loop on transistors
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

7. Known limitations of the first cut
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
