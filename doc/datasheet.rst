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
(``make loopgain``, doc/runs/loop_gain.txt, first bank, schematic). The loop filter is 9.5 kOhm in series with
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

2.1 Ring and bank
-----------------

Every ring node carries its drawn wiring (section 7) and its share of the
five-bit bank, with no fixed capacitor. A bank tap is a MIM capacitor whose
bottom plate is switched to vss by an n-channel device, and a capacitor is in
while its bit is low. While the switch is off, a weak p-channel device pulls
the bottom plate up to VREG. Without it the plate had no DC path and took
microseconds to settle after a start or a band step, which made a band's
frequency depend on how the band was reached. The wide devices are drawn as
fingers of 3.6 to 6 um with shared inner drains, and the schematic gives their
nf. The table below lists the bank.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 18 28

   * - Bit
     - MIM a tap
     - Nodes
     - Switch width
     - Pull-up (w/l)
   * - 0
     - 34 fF
     - p0 n0 p2 n2
     - 3 um
     - 0.42/4 um
   * - 1
     - 34 fF
     - all eight
     - 3 um
     - 0.42/4 um
   * - 2
     - 67.5 fF
     - all eight
     - 6 um
     - 0.42/2 um
   * - 3
     - 135 fF
     - all eight
     - 12 um
     - 0.42/1 um
   * - 4
     - 270 fF
     - all eight
     - 24 um
     - 0.42/0.5 um

The bank is sized so that band 31 at the window's top less 20 mV and band 0
at its floor plus 20 mV reach beyond 500 and 400 MHz by 3% or more at every
corner and at both temperature ends. ``make ring-window`` (bench/ring_window.sp)
measures these end bands on the extracted ring, each on a settled rail set
through the filter's preset, and writes doc/runs/ring_window.txt. The table
gives them on the redrawn capacitance-only extracted ring with the window's top
at 0.80 of vdd (``make ring-window`` on commit f61f70e).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner and vdd
     - Band 0, -40 C (MHz)
     - Band 31, -40 C (MHz)
     - Band 0, 125 C (MHz)
     - Band 31, 125 C (MHz)
   * - tt, 1.8 V
     - 178.1
     - 856.1
     - 244.5
     - 731.3
   * - ss, 1.71 V
     - 72.9
     - 651.0
     - 167.8
     - 589.0
   * - ff, 1.89 V
     - 318.9
     - 1077.2
     - 344.8
     - 893.6

The wider span makes the band step larger, because a binary bank of 31 equal
steps gives a step near (span - 1)/31 at the fast end. The ring bench reads
each band from 3.5 band-0 periods into a window of 7.2 band-0 periods, since
the pull-ups move the rail for longer after a band change. On the redrawn
extracted ring its largest step is 4.43% at ss, -40 C and 3.2 to 3.7% at the
other corners and temperature ends (clean-clone run of commit d952c06), within
the specification's 4.5% and above the plan's 3%. On the schematic, which has
no wiring, it reads 5.65% at ss, -40 C (doc/notes/ring-hold-no-fight.md).

2.2 Hold
--------

Hold opens stage 0 instead of overpowering it. The forward inverters of every
stage take their sources from rails of their own (vfp for the pull-ups, vfn
for the pull-downs). Stages 1 to 3 tie them to vreg and vss. Stage 0 reaches
vreg through a p-channel header and vss through a low-threshold n-channel
footer, and both are off while hold is asserted, so nothing in stage 0 drives
against the hold pair. The pair is two equal one-finger devices. XMHP pulls p0
to vss, and XMHN follows hold from vreg and lifts n0 until the latch completes
the swing. A res_high_po bleed behind a switch closed by hold keeps the
regulator loaded while the ring is open. Hold swings from 0 V to vdd, and no
terminal pair of a hold device sees more than vdd.

The table lists the hold devices of spice/tutrin_ring.spice. Nets are given
as drain, gate, source and body.

.. list-table::
   :header-rows: 1
   :widths: 12 30 22 12 10 14

   * - Device
     - Nets
     - Model
     - W (um)
     - L (um)
     - nf
   * - XMHH
     - vfp0 hold vreg vreg
     - pfet_01v8
     - 480
     - 0.15
     - 80
   * - XMHF
     - vfn0 holdb vss vss
     - nfet_01v8_lvt
     - 96
     - 0.15
     - 16
   * - XIH
     - hold to holdb on vreg (select inverter cell)
     - pfet_01v8, nfet_01v8
     - 8, 0.42
     - 0.15
     - 2, 1
   * - XMHP
     - p0 hold vss vss
     - nfet_01v8_lvt
     - 4
     - 0.15
     - 1
   * - XMHN
     - vreg hold n0 vss
     - nfet_01v8_lvt
     - 4
     - 0.15
     - 1
   * - XMBL
     - bleed hold vss vss
     - nfet_01v8
     - 8
     - 0.15
     - 2
   * - XRBL
     - vreg to bleed, body vss
     - res_high_po_1p41
     - 1.41
     - 4.6
     -

The header and footer sizes were chosen on the schematic. A footer twice as
wide recovered another 0.5% of band 31 but failed the free start at ss,
1.71 V, -40 C, and the pair's 4 um is twice the smallest width that flipped
the latch at ff, -40 C (doc/notes/ring-hold-no-fight.md).

``make ring-hold`` (doc/runs/ring_hold.txt, schematic) holds the ring on a
fixed rail of 1.4 V and 1.0 V at band 31 and band 0, with the level shifters
as loads. Hold set p0 below 0.1 and n0 above 0.9 of the rail in every run,
from the wrong latch state and again after running. The held ring draws 0.58
to 1.22 mA, below its running current everywhere except at ss, -40 C on the
1.0 V rail (section 8). The header and footer cost band 31 1.08% at ss,
125 C and 1.4 V on the schematic. ``make ring-start``
(doc/runs/ring_start.txt, schematic) starts the ring from hold at band 15 with
vctrl at 1.2 V, and counts 61 to 112 clock rises from 100 to 300 ns over tt,
ss and ff at -40 and 125 C, against the 20 needed. The free and kicked starts
pass at every one of those corners too.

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
search). A lasting frequency error of 1% sets lol within about 77 cycles of
its start, and an error of 2% within about 41, sooner where the accumulated
count already stands near its limit. A slip whose counts fall into two windows
sets it too.

3.3 Tracking and errors
-----------------------

The tracker acts only while the loop is locked and track_en is set. win_hi held
for 4 cycles raises the band by one and win_lo held for 4 cycles lowers it. The
tracker then waits 128 cycles. At band 31 with win_hi, or band 0 with win_lo,
the band is held and lock is kept while the count holds.

A lock timeout of 512 cycles (20.5 us) from the enabling of the pump (the end
of the search, or the ring's release in manual mode) runs in every mode.
Without lock by then, err_range is set, the pump is turned off and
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
parameters form a plant (``tutrin/plant.py``). Each plant in tests/cases
records a sha256 over the names and contents of ``spice/*.spice`` and of the
merged netlist of the drawn ring (build/extracted/tutrin_ring_merged.spice),
which is what the benches simulate, and a unit test fails when that differs
from the tree. The drawing script and the finger merge reach the benches only
through the merged netlist, so they are not hashed themselves, and make
remakes that netlist before the tests read it. The committed plants were
made by ``make plants`` on the redrawn ring. Every deck takes its bias from
tutrin_bias, drives vctrl through the loop filter and uses the trapezoidal
method on one thread without device bypass. The method is described in
doc/blocks/characterisation.md. The table below lists what is measured.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Measured
   * - Ring and bank
     - frequency against band and VREG over 0.92 to 1.56 V at each
       temperature, from a slow rail ramp
   * - Regulator
     - pole and offset from vctrl to VREG on the ring's mean load, held
       span (rail_min_v, rail_max_v), .noise of the rail at the window floor
   * - Charge pump
     - up and down currents over vctrl 0.92 to 1.56 V with VREG at vctrl,
       .noise with both switches on
   * - PFD and divider
     - reset delay, and the delay from a ring edge to the divider's edge at
       bands 31, 15 and 0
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
discrete Fourier transform is H(f). The bandwidth is where \|H\| first falls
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

window_margin_mv is the least distance of the searched lock VREG inside the
window comparator's thresholds, over N = 16 to 20 at -40 and 125 C. The row
lock_window needs 20 mV or more.

The divider delay is read at bands 31, 15 and 0. Bands 31 and 0 alone run near
a 2:1 ratio at ss with the wider bank, and the whole-period count between their
windows could not then be resolved.

model_err_pct compares the model with the transistors' response to a 1 ns
reference phase step. Both series are the divided phase error that the step
causes, element 0 at the first delayed reference edge. Element 0, the step
itself, which both hold by construction, is left out, and the figure is the
rms difference over cycles 1 to 20 as a percentage of the transistor series'
own rms over the same cycles. On the edge model with the loop bench's ss
plant, a loop with 1.5 or 0.67 times the gain reads 32.6 to 46.8% against
the nominal one and a loop with 1.02 times reads 1.9% (tests/test_model.py).

5.4 Results
-----------

The table gives the model bench's figures at each corner from the clean-clone
CI run of commit ab463fd (model, on characterisation of the schematics). Jitter is
an estimate from .noise and the impulse sensitivity function.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest bandwidth (MHz)
     - 1.22
     - 1.26
     - 1.33
     - 0.8 or more
   * - Highest bandwidth (MHz)
     - 1.42
     - 1.40
     - 1.45
     - 2.5 or less
   * - Peaking (dB)
     - 1.07
     - 0.85
     - 1.28
     - under 2
   * - Bandwidth spread between N = 16 and 20 (%)
     - 8.1
     - 5.9
     - 7.2
     -
   * - Jitter, 10 kHz to 100 MHz (ps rms)
     - 10.4
     - 8.5
     - 9.0
     - 15 at ss
   * - of which ring, rail, resistor, pump (ps)
     - 2.1, 6.1, 7.8, 2.3
     - 2.7, 4.7, 6.1, 2.2
     - 1.6, 5.4, 6.7, 1.9
     -
   * - Ramp peak phase error (ns)
     - 0.028
     - 0.030
     - 0.013
     - under 10 at ss and ff
   * - Ramp cycle slips
     - 0
     - 0
     - 0
     - 0 at ss and ff
   * - Cold start to lock (us)
     - 9.56
     - 8.28
     - 9.56
     - 10 (stretch)
   * - Divider delay, PFD reset delay (ps)
     - 610, 275
     - 816, 371
     - 459, 216
     -
   * - Ring phase noise flicker corner (kHz)
     - 626
     - 490
     - 763
     -

These figures are of the first bank. The plants were made again by ``make
plants`` on commit 4cb3fe6 (model, on characterisation of the schematic blocks
and the redrawn extracted ring without a fixed MIM, window top at 0.80 of
vdd, grids to 1.56 V), and doc/runs/characterisation.txt holds that run. The
table gives the window margin and the loop figures from it.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Window margin of the searched lock point (mV)
     - 119.7
     - 116.1
     - 106.6
     - 20 or more
   * - Bandwidth, lowest to highest (MHz)
     - 1.20 to 1.43
     - 1.21 to 1.42
     - 1.25 to 1.45
     - 0.8 to 2.5
   * - Peaking (dB)
     - 1.08
     - 0.87
     - 1.34
     - 2
   * - Jitter, estimate (ps rms)
     - 10.1
     - 9.3
     - 9.0
     - 15 at ss
   * - of which ring, rail, resistor, pump (ps)
     - 2.2, 5.9, 7.6, 2.3
     - 2.9, 5.2, 6.8, 2.4
     - 1.6, 5.4, 6.7, 1.9
     -
   * - Cold start (us)
     - 9.24
     - 8.92
     - 7.96
     - 10 (stretch)

6. Closed loop on transistors
=============================

The whole transistor loop takes over 30 minutes a corner, so the loop bench
(signoff bench loop, ``tutrin/loopbench.py``) runs the specification's two-run
form at tt (N = 20), ss (N = 20) and ff (N = 16). It first characterises the
blocks at the corner's own temperature as the model bench does, less the ISF
and noise runs that only the jitter row uses, and takes the band and lock
point from the edge model's search. The ring's frequency at that band and
its rail current against VREG, on the five rails of the characterised table
nearest the lock point, and the characterised divider delay fit the
behavioural ring and divider. Where the characterisation fails, a transistor
scan of its own picks the band and fits them, and model_err_pct is not
printed.

6.1 Settling run
----------------

The settling run has the ring and dividers behavioural, fitted so, and every
other block (bias, regulator, window, PFD, pump and filter) as
transistors. A run with the pump off first reads the regulator's offset on a
settled rail, so the preset lands on the lock point. The settling run then
starts from the preset with the reference 1 ns late. Every 20 cycles from
cycle 40 it tests the drift of the divided phase error and of vctrl over the
last 20 cycles, and it stops once they are under 0.05 ps and 2 uV a cycle.
The bench fails if the test is not met by cycle 300. lock_pp_ps and
freq_err_ppm come from the last 20 cycles of this run. The loop's slowest time
constant is fitted on the run's phase error from cycle 30 to its end, and the
edge model's own is logged beside it (19.6 against 21.1 cycles at tt, 30.0
against 30.4 at ss, 14.2 against 14.2 at ff, doc/runs/loop_measures.txt).

6.2 Transistor run
------------------

The transistor run has every block as transistors (spice/tutrin_top.spice)
and sits behind a package model. The table gives the package.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element
     - Value
   * - Bond wires, vdd and vss each
     - two of 1 nH and 0.1 Ohm in parallel
   * - On-chip decoupling, vdd to vss
     - 300 pF in series with 0.5 Ohm

Both filter nodes are held by bench sources through 1 Ohm, referred to the
chip's vss, through the rail's release and the ring's start. The held ring's
frequency is read from clk_p over each reference period, and once two periods
agree within 100 ppm the held voltages are moved by (N fref - f)/Kvco, until
the ring is within 100 ppm of N fref (three moves at most). The reference is
then placed on the divider's edges less the settling run's static phase, and
the filter is let go 3 ns after the next reference edge.

The transistor stage is two simulations of the same deck, run side by side
with one ngspice thread each. The lock run goes on after the let-go, and the
settling run's drift test (0.5 ps and 2 uV a cycle over 20 cycles) is applied
to its last 20 cycles, first at cycle 35 and then every 5 cycles. The bench
fails if it is not met by cycle 60. The first 15 cycles after the let-go are a
run-in. The count, whose error must be within half an output cycle of 20 N,
and the power come from the 20 counted cycles. The step run is the same
simulation up to 5 cycles after the let-go, where the reference is delayed by
1 ns, and it follows the correction for 21 cycles, whose sign must be right.
The step response is the step run's divided phase error less the lock run's,
cycle by cycle, so the let-go's transient and the loop's slow tail, which both
runs share, leave it. Over the 5 cycles before the step the two runs must
agree within 0.1 ps, or the bench fails. The chain of simulations is then the
lock run alone, not the run-in, the counted cycles and the step in one run.

The lock run is still settling with the slowest time constant of the settling
run, towards a static phase that 20 cycles cannot reach, and the let-go adds
a faster transient. static_phase_ps is therefore the end value a of
a + b exp(-k/tau) + c exp(-k/fast), fitted over every cycle from the sixth
after the let-go, with tau from the settling run and fast free; the fit's
residual, the fast time constant and the plain mean of the counted cycles are
printed beside it. spur_dbc is the 25 MHz sideband of clk_p from its edge
times (measure.reference_spur_dbc), read in two 10-cycle windows of the
counted cycles with the slow tail in the fit, and it is the worse of the two.
spur_ripple_dbc estimates the same sideband from the 25 MHz ripple of VREG
times Kvco (measure.ripple_spur_dbc). model_err_pct compares the step response
with the edge model's (section 5.3) over cycles 1 to 20 after the step.

Every run uses the trapezoidal method with a 40 ps step limit, stated as the
largest step of each transient, one thread and no device bypass. The transistor run uses reltol 1e-4; the characterisation
keeps ngspice's default. At tt, band 24, the held ring reads 504.07 MHz at
40 ps and 504.24 MHz at 10 ps with reltol 1e-4 (0.033% apart), and 503.30 MHz
at 40 ps with the default reltol (0.18% from its 10 ps ring) (``make
loop-held``, doc/runs/loop_held.txt, schematic). The held correction takes
up the ring's offset from the fit before the let-go. Halving every step at
tt moved the static phase from -12.3 to -15.7 ps (3.4 ps) and model_err_pct
from 1.761 to 1.722% (2.2%), with both drift tests met at cycle 25, so both
hold when the step is halved; spur_dbc moved from -76.7 to -84.4 dBc
(``make loop-step`` of commit 68b0547 with TUTRIN_RELTOL=1e-4, now the
bench's default, doc/runs/loop_step.txt, schematic). With the default
reltol the same record had read +2.8 and -15.5 ps and 1.57 and 1.77%
(doc/notes/loop-transistor-step-size.md). reltol 1e-4 raised the loop bench's
CPU time at tt from 900 to 1595 s.

6.3 Results
-----------

The table gives each corner's figures from the clean-clone CI run of commit
ab0b3f0 (loop bench, schematic blocks with the first drawing's extracted
ring, the transistor run at reltol 1e-4). The static phase error is a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Run
   * - N, band
     - 20, 24
     - 20, 31
     - 16, 0
     -
     - edge model's search
   * - Divided phase error pk-pk (ps)
     - 8.63
     - 9.27
     - 6.57
     - 100
     - settling
   * - Frequency error (ppm)
     - 11.9
     - 12.3
     - 8.7
     - 100
     - settling
   * - Cycles to settle
     - 80
     - 80
     - 80
     - 300
     - settling
   * - Held ring error at the let-go (ppm)
     - -5
     - -31
     - +5
     - 100
     - transistor
   * - Drift test met at cycle
     - 25
     - 30
     - 25
     - 60
     - transistor
   * - Count error over 20 cycles (output cycles)
     - 0.0056
     - 0.0035
     - 0.0026
     - 0.5
     - transistor
   * - Correction after the 1 ns step (%)
     - 103
     - 105
     - 107
     - right sign
     - transistor
   * - Model against transistors (%)
     - 1.67
     - 2.40
     - 1.57
     - 20
     - transistor and model
   * - Supply power (mW)
     - 11.97
     - 10.89
     - 13.85
     - 30 at tt, corrector included
     - transistor
   * - Static phase error (ps)
     - -12.5
     - -44.5
     - +1.2
     - 100 (stretch)
     - transistor
   * - Reference spur, edge times (dBc)
     - -81.5
     - -73.0
     - -87.4
     - -35, extracted ring
     - transistor
   * - Reference spur, rail ripple and Kvco (dBc)
     - -81.1
     - -76.4
     - -85.8
     -
     - transistor
   * - CPU time of the bench (s)
     - 1355
     - 1304
     - 1162
     -
     -

The two spur estimates agree within 3.4 dB at every corner, which is
consistent with a sideband set by the rail's 25 MHz ripple. On the schematic
ring (clean-clone CI run of commit 5a4ac1c) the edge-time spur read -76.7,
-76.4 and -87.2 dBc and the static phase -12.3, -47.1 and +2.0 ps. The run
of commit a3777ec gave the same figures with 1916, 1782 and 1635 s of CPU
time (doc/notes/ring-extracted-cpu.md).

doc/figures/lock_tt.png shows both runs at tt from the clean-clone CI run of
commit 5a4ac1c (schematic ring), drawn by ``python3 -m tutrin.plots lock``,
the transistor run from its let-go. It was not drawn again for the extracted
ring. The ring's tuning is shown in doc/figures/tuning_tt.png, from the first
cut's ring bench.

7. Layout
=========

The ring and its bank are the one drawn block. layout/tutrin_ring.py draws
them with klayout.db from the kit's layers (``make gds`` writes
build/gds/tutrin_ring.gds), and signoff/tutrin_ring.toml signs the cell off on
its own with Magic's full DRC rules, the kit's KLayout deck, netgen LVS and the
ring_alone bench. The cell is 78.4 um wide and 171.2 um tall (13,422 um2,
signoff's tutrin_ring.area_um2). Every bench of signoff/tutrin.toml simulates
the extracted ring in place of its schematic. doc/figures/layout.png shows the
drawing, drawn from the GDS by ``make layout-figure``.

7.1 Floorplan
-------------

Stages 0 and 1 sit on the upper row, left to right, and stages 2 and 3 on the
lower row as the same tile turned by 180 degrees, so the crossed return from
stage 3 to stage 0 runs straight down the middle. A stage is one half-stage
cell placed plain and mirrored, with the low-threshold pull-downs at the
inner edge, then the latch and forward pull-ups. Each ring node runs on a met4
spine that joins the top plates of its bank capacitors and ends at the cell's
outer edge, where p0 to n3 are labelled. A bank tap is one cell a bit, its MIM
over its own switch and pull-up, and the taps of a bit are placed alike on
every phase. Bit 0 exists on stages 0 and 2 only, and its place stays empty on
stages 1 and 3. The hold's switches form a row above the top bank (section
7.4), and the hold pair sits in the channel between the rows. The select
inverters, hold and b0 to b4 are on the left edge. vreg and vss run as 3 um
met4 straps down both sides and up to the switch row, and their pins are
placed halfway down the left straps, level with the channel, so that the
common path from a pin to either row is short.

7.2 Drawing for low resistance
------------------------------

The first drawing ran about a quarter slower on Magic's resistive extraction
than on the capacitance-only one. Magic's sky130A tech counts 585 Ohm for each
p-diffusion licon, 185 Ohm for each n-diffusion licon and 152 Ohm for each
poly licon, and poly at about 48 Ohm a square, so the stage was drawn again as
follows:

- Each row has met3 rails over its source bands (vss, vreg for the latch, vfp
  for the forward pull-ups) that run the full width of the ring to the met4
  straps on both sides, with via2 arrays down to the met2 bands and via3
  arrays at the straps.
- Every stage has its own forward source rails (vfp on met3 over the forward
  pull-ups, vfn on a met3 pad at each forward pull-down). The vfn pads of
  stages 1 to 3 reach the vss rail through a met3 tie at each half stage, and
  those of stage 0 go to the footer.
- Every source and drain strip carries met1 (0.23 um) over its whole length
  with an mcon every 0.36 um, so no current runs along li1.
- Every gate finger of the four stage devices is contacted at both ends. The
  two facing bars of the pull-ups share one npc region (npc.2).

7.3 Taps
--------

Magic's sky130A tech checks LU.2 (n+ diffusion to a p-tap in the substrate)
and LU.3 (p+ diffusion to an n-tap) at 15 um in its full DRC style. Every
stage is tapped well inside that:

- a p-tap strip along the row's edge under both halves, contacted by li1 and
  met1 and tied to the vss rail by via1 and via2 arrays,
- a p-tap column beside each pull-down, joined to that strip,
- an n-tap strip along the n-well's inner edge, between the pull-downs and
  the latch pull-ups, tied to vreg through the latch's source strips,
- an n-tap strip along the n-well's outer edge, on its own met3 rail to the
  vreg straps.

No n+ diffusion of a stage is more than 2.1 um from a p-tap, and no p+
diffusion more than 6.8 um from an n-tap. The path of the parasitic thyristor
from the latch pull-up to the pull-down crosses both an n-tap strip and a
p-tap strip (doc/notes/ring-layout-taps.md).

7.4 Hold
--------

Stage 0's part of the top row's vfp rail stops short of stage 1 and becomes
vfp0, which runs on a 1.5 um met4 line left of the ring up to the header's
drain band. vfn0 joins stage 0's two vfn pads on a met3 line above the
pull-downs and runs up a 1.6 um met4 line to the footer's drain band. hold
runs up a met4 line from its pin to a met3 line across the switches. The
table gives how each hold device is drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Device
     - Drawn as
   * - XMHH header
     - 80 fingers of 6 um in one row, gate bar below, n-well taps above and
       below
   * - XMHF footer
     - 16 fingers of 6 um, gate bar above, sources to a substrate tap strip
   * - XMBL bleed switch
     - 2 fingers of 4 um beside the footer
   * - XRBL bleed resistor
     - res_high_po_1p41 of 4.6 um, as the kit's generator draws it
   * - XIH hold inverter
     - the select inverter's cell
   * - XMHP, XMHN
     - one 4 um finger each, in the channel

7.5 Current ratings
-------------------

Every rail, strap and cut of the drawing is rated against the tech LEF's
DCCURRENTDENSITY for the larger of the running and held currents at ff,
-40 C and band 31 on a 1.56 V rail, the top of the span over which the loop is
characterised, 48 mV past the window's top at 1.89 V (1.512 V). ``make
ring-ratings`` runs bench/ring_currents.sp at that point and reads the widths
and cuts from the GDS through ``python3 -m tutrin.ratings``. The deck reads
each device's current by its schematic instance, which the flat extracted
netlist does not keep, so the currents are the schematic's: 9.33 mA running
and 1.33 mA held. The least margin is 1.39, on the via3 from the core vss
rail to its strap. The table below is
generated by that target.

.. include:: ring_ratings.rst

7.6 Extraction
--------------

Magic extracts capacitance only for the benches, and writes each finger as a
device of its own. The benches simulate that netlist with the fingers of each
transistor merged into one device with nf fingers (``python3 -m
tutrin.fingers``), which keeps every parasitic capacitor and returns the
schematic's devices. The kit's MIM capacitors and poly resistors pass the
merge unchanged. On the first drawing's ring_alone the merged netlist read
within 0.23% of Magic's at all six points and took a fifth of the time
(doc/notes/ring-extracted-fingers.md).

The first drawing carried 79 to 92 fF of wiring on each ring node. The met1
along every strip and the full-width rails raised that to 125 to 138 fF, most
of the rise coupling to vreg, and the drawing without the fixed MIM carries
121.7 to 129.4 fF (doc/notes/ring-layout-resistance.md, attempt 4, from the
merged netlist).

The halves of a period are not equal on the first drawing. Its p0 - n0 is
high for 50.124% of the period at ss, 125 C and band 31, so the halves are
0.25% apart. This comes from the first hold pair, 12 low-threshold fingers on
n0 and 8 on p0 (the plan review, R8-10). The present hold pair loads p0 and n0
alike. The schematic reads 49.995% at the same point
(doc/notes/ring-hold-no-fight.md), and the redrawn extracted ring 50.010% at
1.4 V (``make ring-hold``, doc/runs/ring_hold.txt). The characterisation reads whole periods,
so it does not depend on the halves being equal
(doc/notes/charac-unequal-half-periods.md).

7.7 Resistive extraction
------------------------

``make ring-rc`` runs the ring alone (bench/ring_band.sp, ring_alone with the
band, the rail and the stop time as parameters) on Magic's capacitance-only
netlist with merged fingers and on its resistive netlist, one ngspice thread
a run, and writes doc/runs/ring_rc.txt. Both netlists run on the KLU solver.
The points are listed in the following table. The window rails are the
window's fractions of vdd (tutrin.loopgain.WINDOW) times the corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 20 14 18 10 24 14

   * - Point
     - Corner
     - Temperature
     - Band
     - Rail
     - Stop
   * - bench_rail
     - ss
     - 125 C
     - 31
     - 1.4 V
     - 120 ns
   * - top_hot
     - ss
     - 125 C
     - 31
     - window top
     - 130 ns
   * - top_cold
     - ss
     - -40 C
     - 31
     - window top
     - 130 ns
   * - floor_hot
     - ff
     - 125 C
     - 0
     - window floor
     - 200 ns
   * - floor_cold
     - ff
     - -40 C
     - 0
     - window floor
     - 200 ns

The table gives the record of the present drawing (doc/runs/ring_rc.txt,
commit d759225, KLU, window top at 0.80 of vdd, so the top points sit at
1.368 V) against the first drawing's (doc/runs/ring_rc_first_drawing.txt, made
with ngspice's default solver and the window's top at 0.74 of vdd, so its top
points sit at 1.2654 V).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - Capacitance only (MHz)
     - Resistive (MHz)
     - Ratio
     - Ratio, first drawing
   * - bench_rail
     - 620.63
     - 544.18
     - 0.877
     - 0.740
   * - top_hot
     - 596.80
     - 524.67
     - 0.879
     - 0.758
   * - top_cold
     - 665.81
     - 558.87
     - 0.839
     - 0.705
   * - floor_hot
     - 329.04
     - 298.75
     - 0.908
     - 0.780
   * - floor_cold
     - 293.37
     - 258.78
     - 0.882
     - 0.739

The redrawn ring was checked at each step on the bench rail at ss and band 31,
by ring_alone from its first 16-period window after 40 ns, on both
extractions (doc/notes/ring-layout-resistance.md). The table gives the first
drawing and the two redrawn steps that were run at both temperatures, both
with the 20 fF fixed MIM still in place and the default solver.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 10 12 12 14

   * - Drawing
     - C, 125 C (MHz)
     - RC, 125 C (MHz)
     - RC/C
     - C, -40 C (MHz)
     - RC, -40 C (MHz)
     - RC/C
   * - First drawing
     - 650.8
     - 481.5
     - 0.740
     - 746.9
     - 502.9
     - 0.673
   * - Supply, diffusion and gates redrawn
     - 595.1
     - 521.0
     - 0.875
     - 677.9
     - 564.7
     - 0.833
   * - With the hold drawn
     - 587.3
     - 515.9
     - 0.878
     - 664.6
     - 556.8
     - 0.838

The redrawn ring therefore still runs 9 to 16% slower on the resistive
extraction at the window's ends, against the 5% aimed at. On the first
redrawn step, the licon resistances alone added to the capacitance-only
netlist cost 4.3% at 125 C, and they stay with 0.29 um strips of one licon
column. Four more attempts at the window's top (met4 over the core rails,
wider hold lines, two-licon strips on the header) moved the resistive ring by
0.1% or less, so what remains sits in the stage devices' own contacts and
strips.

``make rc-loop`` runs the ring bench and a lock-window plant (rc_plant, the
characterisation without its noise runs and the window margin of the searched
lock points) at ss and ff with the ring as Magic's resistive extraction, on
KLU for the ring runs, and writes doc/runs/rc_loop.txt. The table gives the
range rows from its ring bench, run on commit 50bc98c, each the worst of both
temperature ends.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Row
     - ss
     - ff
     - Limit
   * - range_low, slowest band at 1.0 V (MHz)
     - 136.8
     - 233.6
     - 400 or less
   * - range_high, fastest band at 1.4 V (MHz)
     - 547.4
     - 704.2
     - 500 or more
   * - band_overlap (%)
     - 92.8
     - 71.7
     - 1 or more
   * - band_step (%)
     - 4.28
     - 3.53
     - 4.5 or less

ring_fastest on the resistive ring, band 31 on the 1.4 V bench rail at ss,
125 C, reads 544.25 MHz in doc/runs/ring_rc.txt.

7.8 Re-centring
---------------

On the first drawing the extracted wiring replaced a 10 fF estimate, and the
ring with the schematic's 70 fF fixed MIM ran about 8% slow, and lock_window
read -7.4 mV at ss. The fixed MIM was cut to 20 fF there
(doc/notes/ring-layout-recentring.md). The redrawn ring carries about 45 fF
more wiring on each node, which slowed the capacitance-only ring by 8.6% and
9.2% at ss, and on the first drawing's resistive extraction band 31 read only
395 to 412 MHz at the window's top at ss. The fixed MIM was therefore removed
from the schematic and the drawing together, and the window's top tap was
raised from 0.74 to 0.78 of vdd (release at 0.772 instead of 0.732) in
spice/tutrin_window.spice, to let the bank's span fit the window at ss on both
extractions. At 0.78 the resistive ring at ss still read only 11.5 mV of
lock window, so the top went on to 0.80 of vdd (release at 0.792): 1.368 V
at ss, 1.71 V and 1.512 V at ff, 1.89 V. The characterisation's rail, pump
and ramp grids run to 1.56 V, 48 mV past the top at 1.89 V.
tutrin.loopgain.WINDOW holds the fractions (0.60 and 0.80) for the
characterisation and the ring records. The table gives the lock window, the
least distance of the searched lock point inside the window's thresholds over
N = 16 to 20 and both temperature ends, from ``make plants`` on commit
4cb3fe6 (doc/runs/characterisation.txt, capacitance-only) and from ``make
rc-loop`` (doc/runs/rc_loop.txt: rc_plant, resistive, with KLU on the ring
runs and the capacitance-only plant's divider delay, run on commit
50bc98c).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Capacitance only (mV)
     - Resistive (mV)
   * - tt
     - 119.7
     - not run
   * - ss
     - 116.1
     - 45.2
   * - ff
     - 106.6
     - 118.2

On the resistive ring at ss, band 31 locks N = 20 at 1.3228 V at 125 C,
45.2 mV under the 1.368 V top, so lock_window is 20 mV or more on both
extractions at ss and ff (doc/notes/ring-rc-recentring.md). The window's trip
points at the crossings where its taps move most are recorded by ``make
window-crossings`` (doc/runs/window_crossings.txt).

7.9 Drawn ring alone
--------------------

ring_alone holds the extracted ring on a 1.4 V bench rail behind 2 Ohm and
1 nH with 200 pF of decoupling, at band 31, each phase pair driving its level
shifter, and judges f_high_mhz (the row ring_fastest) against the
specification's 500 MHz. On the first drawing it read 650.8 MHz at ss, 125 C
and 746.9 MHz at ss, -40 C. With the hold drawn and the 20 fF fixed MIM
still in place, ``signoff run signoff/tutrin_ring.toml`` on a merged netlist
with the bleed resistor put back by hand ended SIGNOFF PASS, with ring_fastest at 587.3 MHz at its worst (ss, 125 C), clean in Magic's DRC
and the KLayout deck, matched in LVS and with the planted layout fault (bit
3's taps drawn at bit 2's MIM size) caught (doc/notes/ring-layout-resistance.md,
doc/notes/ring-layout-hold.md). The same run on the final drawing, without
the fixed MIM, gives the cell's present figures, which are not recorded in a
file yet.

8. Known limitations
====================

The points below are known in this cut. Open rows and their figures are
listed in ``signoff/pending``, which ``make test`` prints.

- The duty-cycle corrector and the OpenROAD flow of the logic are not built,
  so the duty rows, the flow's slack and routing rows and the power row with
  the corrector included are open.
- The loop figures of section 6.3 come from runs on the first drawing. The
  README's table gives the loop rows of the clean-clone run of commit d952c06
  on the redrawn ring, all met.
- lock_window is met at tt, ss and ff on the capacitance-only ring (106.6 mV
  at ff, the least margin, section 5.4) and at ss and ff on the resistive
  ring (45.2 and 118.2 mV, section 7.8).
- The largest band step reads 4.43% on the redrawn extracted ring (ss,
  -40 C, ring bench through ``signoff sim``), within the specification's 4.5%
  and above the plan's 3%. On the schematic, which has no wiring, the ring
  bench reads 5.65% at that crossing; the row is judged on the extracted ring.
- Every bench simulates the capacitance-only extraction. The redrawn ring
  still runs 9 to 16% slower on the resistive extraction at the window's ends
  (section 7.7), against the 5% aimed at, after seven recorded attempts.
- The ring started from its operating point with neither hold nor a kick
  makes 9 cycles at the ss, 1.71 V, -40 C crossing on the redrawn ring (``make
  dr9``), where the first drawing made 58. The start from hold, which the
  logic always uses, makes 53 cycles there and 53 to 93 at every corner.
- The supply figure read 0.091% at ss against 0.1% in the clean-clone run of
  commit ab0b3f0 (first drawing), against 0.059% on the schematic ring.
- The bank's pull-ups settle in about 180 ns after a band step at ss, 125 C
  (scratch copies of bench/ring_window.sp, schematic). Their resistance is
  estimated from an operating point to be 9 to 18 times higher at -40 C,
  which was not simulated. The ring bench reads each band 3.5 band-0 periods
  (tens of ns) after the band change, before the pull-ups have settled.
- At the ss, 1.71 V, -40 C crossing the supply figure reaches 0.168% at band 0
  and 1.0 V, and the rail passes about -32 dB of the 10 MHz ripple at the
  window floor against the -34 dB needed. The lock points meet the row.
- At ss, -40 C on a 1.0 V rail the held ring (0.64 mA) draws more than the
  running ring at band 31 (0.47 mA), and band 0 makes too few periods for
  ``make ring-hold`` to read. That rail is below the window's floor at ss.
- The hold input drives the header's 480 um gate, and that load on the
  control logic's output was not measured.
- The window's vmid buffer slews, so with the 110 pF filter the preset leaves
  vctrl about 20 mV below vmid when the first search bit is counted at the
  ss, -40 C crossing.
- Icp is 5.7 to 9.5 uA at the -40 C lock points, below the 10 uA aimed at for
  the filter resistor's noise. The jitter row is judged at ss, 125 C, where Icp
  is 11.6 uA or more.
- The temperature ramp makes no band step on the characterised plants, because
  a band's locked VREG moves 40 mV or less over -40 to 125 C. The band-step
  response is covered by the model's own tests.
- The clean-clone run of commit d952c06 on the redrawn ring took 147
  CPU-minutes and 87 minutes of wall time with two simulations at a time,
  while recorded resistive-ring runs shared the machine, against the 45
  minutes CI must keep to. The loop bench took 4782 CPU-seconds of it.
