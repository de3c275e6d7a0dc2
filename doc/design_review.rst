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

4. Repairs after the first cut
==============================

The first transistor cut was measured against the plan, and the faults it
showed were fixed at their causes in the second cut. No limit was eased. The
table gives each case, its severity, the fix and the test or run that covers
it. Figures come from the schematics unless the model is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The pump's NMOS-diode replica did not track a ring whose pfet_01v8
       pull-ups work near threshold. G ran from 227 to 524 A.Hz/V, and ss,
       -40 C, N = 16 gave 2.40 MHz, 2.47 dB and 44 deg in a linear model.
       The matching amplifier left its replica midpoint 146 mV above vctrl.
     - Serious
     - The replica is a pfet_01v8 diode at the ring's length run at high
       current density, so Icp = (VREG - Vsg)/(2 Rb). G now runs from 507 to
       804 A.Hz/V, a G R spread of 1.32 over tt, ss, ff, both temperature
       ends, N = 16 and 20 and the window's span. The matching amplifier's
       tail is half of Icp, so its pair sits balanced. A 20 mV vctrl step
       moves the up current by under 10% at 20 ns and under 0.3% after
       100 ns. The filter is 9.5 kOhm, 110 pF and 2.8 pF.
     - ``make loopgain`` (doc/runs/loop_gain.txt), ``make dr5``, and the
       model's bandwidth and peaking rows, each case printed with its G,
       VREG and band: 1.22 to 1.45 MHz and 1.28 dB or less at tt, ss and ff
       (clean-clone CI run).
   * - R4-2
     - The 20 um2 regulator pair gave 124, 49, 24 and 22 nV/rtHz at 10 kHz,
       100 kHz, 1 MHz and 10 MHz (ss, 125 C), 11 to 12 ps of jitter alone.
     - Serious
     - The 240 um2 pair is restored with a 240 uA tail and 24 pF, 0.53 kOhm
       compensation. The rail reads 36.8, 15.5, 9.3 and 8.3 nV/rtHz at the
       window floor (ss, 125 C), with a phase margin of 60 deg or more.
     - ``make regulator-noise``, ``make regulator-stability``, and the
       model's jitter row by source: 8.5 ps at ss (rail 4.7 ps, estimate
       from .noise and the ISF, clean-clone CI run).
   * - R4-3
     - Every deck set device bypass, which moved vctrl by half a millivolt in
       250 ns where the circuit moves it by 5 to 9 uV. Lock figures came
       from a run that had not settled.
     - Serious
     - No deck sets bypass. The loop bench's settling run must pass a stated
       test (phase error drift under 0.5 ps and vctrl drift under 2 uV a
       cycle over the last 20 cycles, within 300 cycles) or the bench fails.
       The note that shrank the regulator pair is corrected.
     - Lock and count rows at every corner: 6.1 to 9.4 ps and 8.2 to 13.1 ppm
       from settling runs that passed the test at 80 to 100 cycles.
       doc/runs/loop_step.txt: halving the step moved the settling run's
       figures at tt by 6.5% and 3.1%.
       doc/notes/regulator-input-coupling.md holds the run with and without
       bypass.
   * - R4-4
     - The ring bench's rail probe sat inside the release overshoot, so
       f_high read 585 MHz where a settled run gives about 573.
     - Fatal (for the layout)
     - Each window is judged settled, and each band is carried to 1.0 and
       1.4 V along its local slope from 1.05 and 1.35 V points. f_high reads
       576.0 MHz at ss, 125 C, and f_high at ss over f_low at ff is 1.76.
     - range_low, range_high, band_overlap, band_step at every corner and
       both temperature ends, on the extracted ring. ring_fastest on the drawn
       ring alone reads 650.8 MHz at ss, 125 C (signoff/tutrin_ring.toml,
       commit cfa0087).
   * - R4-5
     - Cycling the regulator without hold restarted a stopped ring from its
       DC point.
     - Serious
     - Hold and preset stay asserted while the regulator is off.
     - Logic bench, case stopped_ring_recovery.
   * - R4-6
     - The supply bench judged points the loop never holds, on an unsettled
       rail, and several decks used an ideal bias or an ideal vctrl source.
     - Moderate
     - The supply bench is a command bench at the search's lock points for
       N = 16 and 20, band 0 at 1.0 V, band 31 at 1.4 V and the window
       floor, each on a settled rail. Every deck takes its bias from
       tutrin_bias and drives vctrl through the loop filter.
     - supply_rejection (0.054 to 0.069% at tt, ss and ff). Open: 0.161% at
       the ss, -40 C, 1.71 V crossing (make supply-cold).
   * - R4-7
     - 13 of 25 planted measurement bugs passed the tests, and the README
       table judged met and missed itself.
     - Serious
     - Known-answer tests of every measurement and loop-bench figure, each
       planted bug checked by hand. The results table is built from
       signoff's own verdicts and fails on anything it cannot read.
     - tests/test_measure.py, test_loopbench.py, test_results.py,
       test_cputime.py.
   * - R5-1
     - A reference just past the bank locked at a pinned band with no flag.
     - Moderate
     - Pump and regulator are characterised over 0.92 to 1.48 V, and the
       logic's lock timeout runs in every mode.
     - Logic bench, case unreachable_reference_sets_err_range (8% beyond the
       rail limits, tracking on and off).
   * - R5-2
     - Supply rejection at the cold window floor needs -34 dB at 10 MHz.
     - Serious
     - The supply bench runs the window floor; its cold crossing is a
       recorded run.
     - Open: the rail passes 0.125 mV of the 5 mV ripple at ss, -40 C,
       1.71 V (about -32 dB), 0.154% at the floor (doc/runs/supply_cold.txt).
   * - R5-3
     - Jitter's worst point is the window floor, and the resistor term needs
       Icp of 10 uA or more.
     - Serious
     - Jitter is taken at the floor for N = 16 and 20. Icp is 11.6 uA or
       more at ss, 125 C.
     - Model's jitter row (8.5 ps at ss). Open: Icp is 5.7 to 9.5 uA at the
       -40 C lock points, where the jitter row is not judged.
   * - R5-4
     - The start-up sequence took about 11.5 us before acquisition.
     - Minor (stretch)
     - An 8-cycle early decision for each search bit, 32-cycle lock windows
       and a 2-cycle settling.
     - cold_start: 8.3 to 9.6 us (model).
   * - R3-3
     - The supply sensitivity at the ff lock point was not in the supply
       bench.
     - Minor
     - The supply bench runs each corner's lock points.
     - supply_rejection row.
   * - R3-5
     - At 1.89 V the window's top tap trips above 1.4 V, beyond the span over
       which regulator and pump were held.
     - Minor
     - Pump and regulator are characterised to 1.48 V, and the rail holds to
       1.48 V at ss.
     - Regulator bench. Open: rail_max_v is 1.40 V at tt and ff because the
       1.48 V point does not settle there.
   * - R3-6
     - The held ring draws 7 to 8 mA, beyond the load over which the
       regulator was characterised.
     - Minor
     - The stability run covers a measured ring load of 0.66 to 7.7 mA.
     - ``make regulator-stability``: 60.2 deg or more.

5. Review of the second cut's plan
==================================

The second cut changed the pump's replica, the loop filter, the regulator's
input stage, the supply and loop benches and the logic's sequence. The
specification and a summary of those changes were given to a fresh reviewer,
who worked cases by arithmetic and a sampled linear loop model (no circuit
simulation). The findings and what was done with them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - A regulator that meets -26 dB at 10 MHz passes 0.25 mV of the 5 mV
       ripple. At ss, -40 C and the window floor (Kvco/f of 9 per volt) the
       period moves 0.23%. Band 0 at 1.0 V lies below every floor at that
       crossing and needs -35 to -37 dB.
     - Serious
     - Not fixed. The regulator's target is -34 dB at the cold floor.
     - supply-cold run: 0.161% (band 0, 1.0 V) and 0.154% (floor) at ss,
       -40 C, 1.71 V; the lock points pass. Listed as open.
   * - R6-2
     - With G normalised, Icp at the jitter point is set by G. At the floor
       the resistor term can reach 7.7 to 8.3 ps against 6.5 ps.
     - Moderate
     - None needed at ss, 125 C, where Icp is 11.6 uA or more.
     - Model's jitter row at ss: resistor 6.1 ps, total 8.5 ps.
   * - R6-3
     - The transistor run starts from filter voltages found with a fitted
       behavioural ring. A fit error shows as a frequency step at the start,
       which adds to the phase step's response and pollutes model_err_pct.
     - Serious
     - Partly met. The settling run's ring is fitted to the characterised
       ring table instead of a scan, and the transistor run's reference
       meets the divider's partial first count, so the divided phase error
       settles within four cycles; 5 run-in cycles come before the 10
       counted cycles and the step. The model is not given the drift that
       remains before the step (up to 3 ps a cycle at tt), so this stays
       open.
     - model_agreement row: 4.5 to 6.1% at tt, ss and ff in the clean-clone
       run of the first corner-complete cut; 2.7 to 4.9% in signoff sim runs
       of the loop bench at each corner after the fix; 7.3, 3.7 and 2.4% in
       the clean-clone run of ab463fd, whose start differs (new divider
       delay, one operating point for the three transistor runs). The
       transistor run's figures also move with its time step
       (doc/notes/loop-transistor-step-size.md).
   * - R6-4
     - The vmid preset is slower with 110 pF, and the first search bit comes
       before vctrl has reached vmid at the cold crossing.
     - Moderate
     - Not fixed.
     - bench/preset.sp at ss, 1.71 V, -40 C leaves vctrl 19.6 mV below vmid
       at 1.92 us. Listed as open.
   * - R6-5
     - At ss, 125 C and the window's top, the replica's density cap gives
       G of about 469 A.Hz/V, below the designed 510.
     - Minor
     - None needed: the loop tolerates G from about 400 to 1100.
     - Model's bandwidth rows at every N and VREG.
   * - R6-6
     - In manual mode a wrong BAND times out and a corrected BAND does not
       restart the sequence.
     - Minor
     - A BAND write in manual mode restarts the sequence, in the RTL and its
       Python copy alike.
     - Logic bench, case timeout_in_manual_mode_until_band_is_written.
   * - R6-7
     - The pclk-domain counter could stay unknown after reset, since pclk
       has no edges while hold is asserted.
     - Minor
     - None needed: the Gray count and both synchroniser stages already
       reset asynchronously. The old reset test could not have shown such a
       fault, so it now also checks the count handed to the reference domain,
       in four orders of reset and pclk.
     - logic_reset row (0 unknown bits), and the planted fault
       pclk_count_reset_on_pclk (10 unknown bits).
   * - R6-8
     - Cold start can pass 10 us when a search bit takes the 16-cycle
       extension.
     - Minor (stretch)
     - None. The row gates nothing.
     - cold_start: 8.3 to 9.6 us (model).

The reviewer also worked these cases and found them to pass: bandwidth and
peaking over G of 510 to 800 with R at +/-15% and MIM at +/-11.5% (1.04 to
1.74 MHz, 1.45 dB or less), a 3% band step (5.3 ns peak divided phase error),
the tracker against the ramp, the lock windows and loss-of-lock sums, the lock
timeout, the stopped ring, the search thresholds, the start-up order, the
settling test (passes at 80 to 260 cycles in the linear model) and the up
source's headroom at a 1.4 V rail.

6. Cases found at the crossings
===============================

Each block's shortest bench was run once outside CI at the crossings that the
specification's ranges allow: ss devices at -40 C and 1.71 V, ff devices at
125 C and 1.71 V, ss devices with low passives and ff devices with high
passives (``make crossings`` and ``make crossings-io``). The divider, output
buffer, level shifter, PFD and ring start pass at every crossing. The cases
below failed, and each is listed as open unless a fix is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X-1
     - tutrin_bias gives 6.6 uA a port at ss, -40 C and with ff devices and
       high passives at -40 C. The regulator's rail then read 1.200 V (ss)
       and 1.347 V (ff, high passives) at the 1.4 V set point, because its
       first stage slewed the compensation node with 4 units of bias
       current after the ring's release.
     - Serious
     - The fold sources carry 180 uA and the cascodes 60 uA, at the same
       current a finger, so the node slews with 120 uA at 10 uA of bias. The
       rail recovers within 75 ns. Rail noise rose by 2 to 6% and the
       smallest phase margin is 57.0 deg.
     - ``make crossings`` (rail_high 1.480 V at ss, -40 C). Open: rail_low
       reads 1.00012 V there, because the 0.92 V point does not settle in
       the bench's window.
   * - X-2
     - With the same 6.6 uA the window's high comparator lost its hysteresis
       at ss, -40 C, 1.71 V (-0.017 mV against 10 to 20 mV). Its second
       stage is slow, a tap switch floated, and win_hi coupled the tap up.
     - Serious
     - Both tap switches are driven with full swing from win_hi and its
       complement, so their coupling cancels.
     - ``make window`` and ``make crossings``: 13.5 to 15.7 mV.
   * - X-3
     - The pump's charge per aligned cycle has not settled within the cp
       bench's window at ff with high passives (2.0 fC between windows).
     - Minor
     - None yet.
     - doc/runs/crossings_divider_buffer.txt

7. Review of the logic, model and corners
=========================================

The cut with the control logic, the edge model and every row at every corner
was read through, and its claims were run again: the model bench at ss, the
loop bench at tt with the transistor ring alone at four time steps, the ring
bench at ss and ff with added node capacitance and two bank proposals, a
buffer deck at ff, the logic bench with twelve planted faults kept out of the
tree, and a linear loop from the plants. Every run was on the schematics. No
limit was eased. The table gives each case, its severity, the
fix and the test or run that covers it, with the state of that test in this
tree. Case R7-11 was found in the loop bench at ss while the earlier cases
were repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - The window's taps follow vdd. At ss, 125 C its top is 1.265 V, where
       band 31 runs at 476.5 MHz, and at ff, 1.89 V its floor is 1.134 V,
       where band 0 runs at 432.5 MHz (125 C). The window needs a bank span
       of 1.25 and the bank gives 1.10, so ss (N = 19 and 20) and ff
       (N = 16) lock at an end band outside the window. The range rows,
       judged at 1.0 and 1.4 V, still pass. Re-centring by the fixed MIM
       moves both ends together and cannot widen the span.
     - Serious
     - The bank is widened before it is drawn. A bank of 1.6 times the area
       with the fixed MIM cut to about 5.3 um a side gave 526 MHz at the ss
       top, 396 and 362 MHz at the ff floor and band steps of 2.7 to 3.05%.
       A new row, lock_window, needs the searched lock point 20 mV or more
       inside the window for N = 16 to 20 at both temperature ends.
     - The model bench's window_margin_mv (row lock_window, 20 mV or more)
       and bench/ring_window.sp (``make ring-window``) on the widened bank.
       The clean-clone run of commit 45f7e05 read 118.3, 35.2 and 56.2 mV
       at tt, ss and ff (model), and ``make ring-window`` (schematic,
       recorded by commit 9a93512) gave band 31 at 522.7 MHz or more and
       band 0 at 378.6 MHz or less at the window's ends.
   * - R7-2
     - At tt, N = 20 the transistor ring at the settling run's preset runs at
       500.10, 500.90, 501.73 and 501.93 MHz with time steps of 80, 40, 20
       and 10 ps, where the fitted ring gives 500.05 MHz. After the held
       rail is released, vreg falls 80 mV, vctrl sits 20 to 31 mV low for
       50 ns and the filter's R-C node loses 1.26 mV (0.26% of frequency). A
       linear loop turns start errors of 0.009, 0.167 and 0.334% into 13,
       240 and 480 ps, close to the 56, 258 and 495 ps of static phase that
       the transistor run reads at 80, 40 and 20 ps. count_error (+0.11 cycle) and most of
       model_err_pct (7.35%) come from the same recovery. The pump's measured
       charge per cycle points to a static phase near 10 ps.
     - Serious
     - The transistor run takes converged settings (reltol 1e-4 at 40 ps
       came within 0.035% of the 10 ps ring), holds the filter preset
       through the rail's release and closes the loop once vreg has settled.
       The settling test is applied to its counted window, the static phase
       keeps its sign, and the count and the step's baseline come from a
       window that has passed the test.
     - The loop bench's transistor run, held through the rail's release and
       corrected to within 100 ppm of N fref before the filter is let go,
       and its drift test over 20 cycles, which the bench must meet (met at
       cycles 30, 25 and 30 at tt, ss and ff in the clean-clone run of
       commit 45f7e05 at the default reltol). The transistor run now uses
       reltol 1e-4 (met at cycles 25, 30 and 25 in the clean-clone run of
       commit 5a4ac1c, static phase -12.3, -47.1 and +2.0 ps, model_err_pct
       1.76, 2.61 and 1.53%), whose held ring at 40 ps is 0.033% from the 10 ps
       ring (``make loop-held``, schematic). The halved-step record at tt
       (``make loop-step`` of commit 68b0547 with reltol 1e-4, schematic)
       reads static phase -12.3 and -15.7 ps and model_err_pct 1.761 and
       1.722%, within the 5 ps and 10% asked.
   * - R7-3
     - The reference is 0.3 to 1% above band 31 at the regulator's top rail,
       or below band 0 at its floor, with tracking on or off. Two 32-cycle
       windows of 128 +/- 1 pass about 1% of error, so lock is declared, the
       accumulated count then sets lol and the sequence restarts. Over 6000
       cycles lock was declared 12 to 18 times and err_range was never set,
       because the timeout runs only while acquiring and lol re-arms it.
     - Serious
     - lol at band 0 or 31 with that end's window flag set, or a second lol
       with no register write in between, sets err_range and stops the loop.
     - cocotb cases with the reference 0.5% beyond each end, tracking on and
       off: not built yet. The logic bench's present cases put it 8% beyond
       each end (unreachable_reference_sets_err_range).
   * - R7-4
     - Of twelve faults planted one at a time in the RTL, the logic bench's
       own checks caught 5 and its comparison with the Python copy of the
       logic 5 more, so a fault made in both copies goes unseen. STATUS read
       back with win_hi and win_lo swapped was not caught, because reg_rdata
       is never read. A binary count through the synchroniser was not caught
       either, because pclk edges are kept 1 ps clear of reference edges and
       Icarus has no metastability. A flop left out of reset was caught only
       through state carried over from the case before.
     - Serious
     - Check the band at search_done with tracking off and the preset's
       length after a restart. Read STATUS and ERROR through reg_rdata.
       Assert that the Gray count changes one bit a pclk edge, and place pclk
       edges inside the sampling window with a seeded choice of the first
       stage's value. Check in synthesis that every flop has its reset, and
       run the slip case at several phases against lock.
     - These logic bench checks: not built yet. ``make synth`` checks for
       latches but not for resets.
   * - R7-5
     - At ff, -40 C, 1.89 V and 500 MHz, with 200 fF loads, no mismatch, 42%
       duty at the input and the trims at the rails, outp reads 48.74% and
       outn 51.67% (51.90% with the trims at 1.5 and 0.3 V). The buffer's
       trim range at ff is +6.0 and -7.1%.
     - Serious
     - Move strength into the trimmed legs, or trim the output stage, for at
       least +/-11% at ff within the corrector's output swing, with edges of
       150 ps or less.
     - The output buffer's trim range at ff: not built yet, it comes with
       the duty-cycle corrector.
   * - R7-6
     - tests/cases/plant_ff.json holds 15.0 kOhm and 62 pF from before the
       merged pump, regulator and filter (tt holds 9.5 kOhm and 110 pF, ss
       11.4 kOhm and 123 pF). Its own linear response gives 0.92 to 1.78 MHz
       and 1.52 dB, against the model bench's 1.33 to 1.45 MHz and 1.28 dB
       at ff, and the logic bench's ff cases run on it. plant_ss.json
       predates a regulator change that moved a pole by 16%.
     - Moderate
     - Every plant is made again from the current netlists and records their
       hash.
     - The sha256 of ``spice/*.spice`` recorded in each plant by ``make plants``
       and the unit test that fails when it differs. The committed plants
       were made again from the widened bank and carry the hash.
   * - R7-7
     - At ss, 125 C, with the regulator loaded by the ring's own conductance,
       the vreg/vctrl phase is -3.2 and -6.1 deg at 1 and 2 MHz. The model's
       single pole, fitted under a resistor load, gives -0.9 and -1.8 deg.
       The bandwidth moves by 3% and the jitter from 8.47 to 8.62 ps.
     - Moderate
     - Characterise the regulator under the ring's load and use its complex
       response in the model.
     - The regulator's complex response in the model: not built yet.
   * - R7-8
     - At tt, N = 16, band 31, G is 673, 593 and 657 A.Hz/V at -40, 27 and
       125 C. At ss and ff only the temperature ends are characterised, and
       the product of two interpolations gives G of 631 at 40 C (529 and 548
       at the ends) and 1.645 MHz, above the model bench's largest
       bandwidth of 1.40 MHz.
     - Moderate
     - A middle temperature at every corner, at least as a recorded run,
       with its bandwidth and peaking.
     - Middle temperature: not built yet.
   * - R7-9
     - At ss, 125 C, band 31, 40 fF more on every ring node moved f_high from
       576.0 to 539.4 MHz, which puts a node near 589 fF. The schematic gives
       every device one finger. 6 um fingers with shared drains raised the
       frequency from 572.6 to 609.4 MHz, and 570.0 MHz with 40 fF of wiring
       added. The extracted ring would need 150 to 700 fF more a node to
       fall to the 0.45 to 0.8 of the schematic frequency assumed in case
       R4-4, so it may come out faster than the schematic.
     - Moderate
     - Put the drawn finger geometry into the schematic before drawing,
       allow +/-3% each way for centring, and drop the bottom-plate estimate
       once the layout is extracted.
     - The drawn fingers (nf, shared drains) in tutrin_ring's schematic,
       under the ring bench's range rows and bench/ring_window.sp. The
       extracted ring carries 80 to 92 fF of wiring a node and ran about 8%
       slower than the schematic with its 70 fF fixed MIM; the MIM was cut
       to 20 fF (doc/notes/ring-layout-recentring.md). The wire and
       bottom-plate estimates are gone from the ring's schematic.
   * - R7-10
     - At tt, in the transistor run before it had settled, the 25 MHz
       sideband read -48.0 dBc from the output's edge times and -49.3 dBc
       from the rail's ripple and Kvco. The ripple grows by about 1 uV for
       each ps of static phase, so -35 dBc is reached near 0.8 ns. The
       bench's supply was ideal.
     - Note
     - Measure in settled lock over whole reference cycles, with a package
       impedance on vdd and vss, on the extracted ring, at every corner.
     - spur_dbc from the edge times of clk_p over the transistor run's 20
       drift-tested cycles, behind the package model. The clean-clone run
       of commit 45f7e05 read -86.0, -72.6 and -74.7 dBc at tt, ss and ff
       (schematic ring). On the extracted ring the clean-clone run of
       commit ab0b3f0 read -81.5, -73.0 and -87.4 dBc.
   * - R7-11
     - The bottom plates of the off bank taps had no DC path and crept for
       microseconds after a start or a band change. In the loop bench at ss
       vctrl still drifted -3.7 uV a cycle at cycle 60, against 2 uV, and the
       held ring rose 650 ppm over 1 us.
     - Serious
     - Each tap's bottom plate is pulled to vreg by a weak pfet while its
       switch is off. It then settles in about 180 ns at ss, 125 C.
     - The loop bench's drift test at ss, met at cycle 20 with the pull-ups
       (``signoff sim``, schematic, commit e6afbe5) and at cycle 25 over 20
       cycles in the clean-clone run of commit 45f7e05.
