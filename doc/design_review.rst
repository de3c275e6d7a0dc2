=====================
Tutrin design review
=====================

1. Findings on the plan
=======================

The plan was reviewed before design work by reading and arithmetic alone, with
no simulation. Each finding below was worked as a concrete failing case, and the
plan was changed before any block was drawn. No limit was eased. The table gives
each case, its severity, the fix and the run that covers it, with the state of
that run in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss and 1.71 V, band 31 reaches 500 MHz only with VREG near 1.4 V,
       above the window. The tracker steps past band 31 and sets err_range
       although every range row passes. The mirror case is ff at band 0.
     - Fatal
     - At band 0 and 31 the tracker holds the band and keeps lock while the
       count holds. err_range needs a failing count too. Window taps moved to
       0.60 and 0.74 of vdd.
     - Window taps: built (tutrin_window, window testbench). Tracker cases in
       cocotb: not built yet, they come with the control logic.
   * - DR-2
     - The jitter budget assumed a sharp high-pass at the loop bandwidth. The
       real error transfer peaks near crossover, and the total reaches about
       20 ps at ss, 125 C.
     - Fatal
     - Allocations through the loop's own error transfer at the lowest loop
       gain. Ring -102 dBc/Hz at 1 MHz, rail noise 20 nV/rtHz.
     - The model's jitter row by source and a unit test of the integrator: not
       built yet, they come with the model.
   * - DR-3
     - A 4 us transistor loop run at ss does not settle (slow pole near 1.3 us).
       The last 20 cycles still drift 53 ps and 66 ppm.
     - Serious
     - Both filter nodes preset to the predicted locked vctrl (within 2 mV), a
       1 ns reference delay and a run of up to 6 us.
     - The loop bench (lock and count rows, met at tt, ss and ff with 100
       closed-loop cycles). The run at ss with the preset moved by +5 and
       -5 mV (make target ``dr3``, recorded in
       doc/runs/dr3_preset_offset.txt) fails: 148 and 261 ps, 184 and
       337 ppm, because the run is 4.1 us rather than 6 us (listed on
       signoff/pending).
   * - DR-4
     - A binary bank's largest step is its mean step times its range. A 2.5%
       mean gives 3.7% at the fast end and 8.6 ns of phase error on a band step.
     - Serious
     - The bank is sized by its largest step, 3% or less at the fast end.
     - The ring bench prints the step of every band at both rail ends and both
       temperature ends. Largest step 2.07% (ss, 125 C) in the signoff run of
       this tree, schematic.
   * - DR-5
     - A pump current scaled with N adds the N dependence that it meant to
       remove, since Kvco/N is already constant with a capacitor bank.
     - Serious
     - A fixed multiple of the rail-replica current. s[2:0] goes to the
       counter alone.
     - The charge-pump testbench (make target ``dr5``, recorded in
       doc/runs/dr5_charge_pump.txt): Icp follows the rail replica, up/down
       mismatch under 1% from 1.0 to 1.4 V. The bandwidth at N = 16 and 20
       within 5%: not built yet, it comes with the model.
   * - DR-6
     - A reference that no band can reach ends the search at band 31 with no
       flag. With tracking off the logic waits forever.
     - Serious
     - Loss of lock armed only after lock. A window flag held at band 0 or 31
       with a failing count sets a sticky err_range, stops the pump and holds
       the preset.
     - cocotb cases 8% beyond each end of the range: not built yet, they come
       with the control logic.
   * - DR-7
     - A preset through the 18 kOhm filter resistor from C = 0 has a time
       constant near 2 us. VREG sags during the first count and the search
       ends on the wrong band.
     - Serious
     - Switches tie both vctrl and the R-C node to a buffered vmid of 3 kOhm or
       less. The search starts 48 cycles after the regulator is enabled.
     - The preset testbench from C = 0 at both crossings (make target ``dr7``,
       recorded in doc/runs/dr7_preset.txt): both nodes within 0.8 mV of vmid
       at 1.92 us at ss, 1.71 V, -40 C and at ff, 1.71 V, 125 C.
   * - DR-8
     - Counting the divided clock over 16 cycles resolves 6.25%, coarser than
       two band steps, so the search can end 9% low.
     - Serious
     - The prescaler output is counted (four edges a reference cycle), and a
       bit is kept at or below the target plus half a step.
     - A cocotb sweep of the target in tenths of a band: not built yet, it
       comes with the control logic.
   * - DR-9
     - The pseudo-differential ring has a stable stopped state, which a weak
       cross-coupling keeps at ss and 125 C.
     - Serious
     - The hold input pulls p0 low and n0 high during the preset. A count of
       zero cycles the regulator once, then sets err_noclk.
     - The ring started with no initial condition at both crossings (make
       target ``dr9``, recorded in doc/runs/dr9_ring_start.txt). From hold it
       starts at ss, 1.71 V, -40 C and at ff, 1.71 V, 125 C. From the DC
       operating point it starts at ff but not within the counting window at
       ss, -40 C, where the rail was still at 1.14 V (listed on
       signoff/pending). The mismatch samples and the dead-ring
       cocotb case: not built yet.

2. Cases from a second review
=============================

A second review read the specification and the plan and worked four more
cases, again without simulation. The table gives each case as it held for the
plan, and what was done with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - Locked at N = 20 with tracking off, the rail reaches its limit and the
       ring stays 1% low. A slip every 100 cycles moves a 16-cycle count by
       about 0.6, never by 3, so lol is never set. A single slip can also fall
       as 2 and 2 across two windows.
     - Serious
     - After lock, the count less 4 a reference cycle is accumulated across
       windows, and a total of 3 either way sets lol.
     - Rule in the datasheet, section 3.2. cocotb cases with a 1% and a 2%
       lasting error and a split slip: not built yet, they come with the
       control logic (pending case_lol_drift).
   * - R2-2
     - A shifter whose outputs are both high for 45% of the period gives equal
       averages, so a differential corrector applies no trim, and both outputs
       leave at about 45%.
     - Serious
     - Cross-coupled inverters between the two first-stage outputs of the
       buffer make the outputs complementary. The corrector's bench reports
       each output's duty cycle at half supply.
     - The buffer testbench (make target ``buffer``) drives both inputs high
       for 45%: both outputs come out within 0.7% of 50% at tt, ss and ff.
       The duty rows wait for the corrector (pending tutrin_dcc).
   * - R2-3
     - Jitter, bandwidth and supply figures taken near vmid pass, while the
       tracker lets VREG reach 1.0 or 1.4 V, where Kvco/f differs by 2 and the
       jitter total reaches about 15.6 ps.
     - Serious
     - Each such figure is the worst over every VREG the tracker allows, and
       jitter is budgeted at the highest Kvco found there.
     - The supply bench reports the worst of 1.0, 1.2 and 1.4 V. The model's
       rows: not built yet (pending case_vreg_range_rows).
   * - R2-4
     - At ss with tracking off, a 40 MHz reference cannot be reached. The
       search ends at band 31, lock is never declared, so lol is not armed,
       err_range belongs to tracking alone and pclk is not zero. The
       sequencer waits forever with ERROR = 0.
     - Serious
     - A lock timeout in every mode sets err_range whatever the band, the
       window flags or track_en.
     - Rule in the datasheet, section 3.3. cocotb cases with the unreachable
       reference, tracking on and off: not built yet (pending
       case_unreachable_track_off).

3. Review of the changed plan
=============================

The first transistor cut changed the plan's loop values: the ring's gain is
about twice the planned one, the pump current was halved to match, the bank's
range is narrower, the rail capacitor was doubled and the regulator's input pair
was made small. The specification and the changed plan were given to a fresh
reviewer, who worked cases through them by arithmetic with a linear loop model
(no circuit simulation). The findings and what was done with them are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At ff, -40 C and N = 16 the band is pinned at 0 and the rail near
       1.14 V, where Kvco/f is 3.3 per volt. G reaches about 535 A.Hz/V and
       the closed-loop bandwidth 2.63 MHz against 2.5 MHz.
     - Serious
     - Not fixed yet. A pump trim taken from the band code, or a filter with
       R lowered and both capacitors scaled up, brings G below 440. The choice
       waits for the model, which will sweep every N and corner.
     - The model's bandwidth rows (pending). The transistor loop at ff, N = 16
       locks (loop bench, 99 ps pk-pk).
   * - R3-2
     - At ss, 125 C the measured Kvco of 0.72 GHz/V raises the rail and
       resistor terms, and with the ring term counted as 2 L(f) the jitter
       reaches 15 to 16 ps at 500 MHz and 17 to 19 ps at 400 MHz.
     - Serious
     - Not fixed yet. Budget at N = 16 with 2 L(f), measure the rail noise of
       the small input pair, and lower R with C, C2 and Icp scaled if needed.
     - The model's jitter row by source (pending).
   * - R3-3
     - The supply sensitivity at the ff lock point (band 0, 1.14 V) is
       0.33% a mV, so -26 dB leaves 1.6 dB of margin to 0.1%.
     - Minor
     - Not fixed yet. The supply bench takes the worst of 1.0, 1.2 and 1.4 V,
       which does not include the ff lock point.
     - supply_rejection row, 0.065% at ff in this tree.
   * - R3-4
     - The start-up sequence alone takes about 11.5 us, over the 10 us
       stretch row, before the pinned rail has slewed.
     - Minor
     - The sequence timing is set with the logic; the stretch row gates
       nothing.
     - cold_start (pending, stretch).
   * - R3-5
     - At 1.89 V the window's top tap is 1.399 V and trips at up to 1.417 V,
       beyond the 1.0 to 1.4 V over which the regulator and pump are held.
     - Minor
     - Not fixed yet. The regulator holds to 1.48 V in this tree
       (rail_max_v); the pump's mismatch has been run only to 1.4 V.
     - Regulator bench (rail_max_v 1.48 V at every corner).
   * - R3-6
     - The held ring draws 7 to 8 mA, beyond the 0.5 to 5 mA over which the
       regulator's loop was characterised, and the measured 17 MHz, 44 deg
       miss the regulator's 20 MHz, 55 deg budget.
     - Minor
     - Not fixed yet: listed with the regulator's open items in the
       datasheet, section 5.
     - None yet.
   * - R3-7
     - With tracking off, an unreachable reference ends with no flag.
     - Minor
     - Already handled as R2-4: a lock timeout in every mode sets err_range.
     - Datasheet, section 3.3 (logic not built yet).

Cases the reviewer worked and found to pass include tt at every N (G = 344,
1.7 MHz, 1.1 dB), ss at every N (about 1.04 MHz, 1.3 dB), the band-step phase
error (3.9 ns at ss), the tracker bursts, the range rows, the preset settling
and the reference spur estimate.
