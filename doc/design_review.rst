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
     - Window taps: ``make window`` (doc/runs/window.txt, schematic) reads them
       at 1.028 and 1.266 V at ss, 1.71 V, which is 0.60 and 0.74 of vdd.
       Tracker: logic bench cases lock_held_at_end_band_with_flag (band 0 and
       band 31) and unreachable_reference_sets_err_range, and
       test_tracker_cases_hold_the_end_bands_beyond_the_window in
       tests/test_model.py. The lock_window row (R7-1) keeps the searched lock
       point inside the window.
   * - DR-2
     - The jitter budget assumed a sharp high-pass at the loop bandwidth. The
       real error transfer peaks near crossover, and the total reaches about
       20 ps at ss, 125 C.
     - Fatal
     - Allocations through the loop's own error transfer at the lowest loop
       gain. Ring -102 dBc/Hz at 1 MHz, rail noise 20 nV/rtHz.
     - The model's jitter row by source (jitter_ring_ps, jitter_rail_ps,
       jitter_resistor_ps, jitter_pump_ps and jitter_bias_ps), 9.72 ps in all
       at ss in doc/runs/characterisation.txt (make plants of commit 0053267,
       model). The integrator's unit tests are
       test_jitter_of_each_source_through_a_first_order_loop and
       test_ring_jitter_through_a_second_order_loop in tests/test_model.py.
   * - DR-3
     - A 4 us transistor loop run at ss does not settle (slow pole near 1.3 us).
       The last 20 cycles still drift 53 ps and 66 ppm.
     - Serious
     - Both filter nodes preset to the predicted locked vctrl (within 2 mV), a
       1 ns reference delay and a run of up to 6 us.
     - The loop bench's lock and count rows, met at tt, ss and ff in the
       clean-clone run of commit ab0b3f0: 8.63, 9.27 and 6.57 ps pk-pk and
       11.9, 12.3 and 8.7 ppm (datasheet, section 6.3, schematic blocks with
       the capacitance-only extracted ring). The settling run starts from the
       edge model's lock point. The run with the preset moved by +5 and -5 mV
       (``make dr3``, doc/runs/dr3_preset_offset.txt) was made with the first
       cut's whole transistor loop and reads 148 and 261 ps, 184 and 337 ppm
       after 4.1 us. It has not been made again with the two-run bench
       (dr3_preset_offset_ss on signoff/pending). R8-4 found that the settling
       run's figures still follow a slow tail.
   * - DR-4
     - A binary bank's largest step is its mean step times its range. A 2.5%
       mean gives 3.7% at the fast end and 8.6 ns of phase error on a band step.
     - Serious
     - The bank is sized by its largest step, 3% or less at the fast end.
     - The ring bench prints the step of every band at both rail ends and both
       temperature ends (row band_step). The largest step is 4.13% at ss, -40 C
       in the clean-clone run of commit ab0b3f0 (README table, capacitance-only
       extracted ring), within the specification's 4.5% and above the plan's 3%
       (band_step_plan on signoff/pending).
   * - DR-5
     - A pump current scaled with N adds the N dependence that it meant to
       remove, since Kvco/N is already constant with a capacitor bank.
     - Serious
     - A fixed multiple of the rail-replica current. s[2:0] goes to the
       counter alone.
     - The charge-pump testbench (``make dr5``, doc/runs/dr5_charge_pump.txt,
       schematic, recorded by commit 5e8abab): Icp follows the rail replica,
       and the up/down mismatch reads 0.46, 0.64 and 0.84% at tt, ss and ff.
       The pump's netlist changed after that record (commit 966061d). The
       bandwidth at N = 16 and 20 differs by 5.6, 6.8 and 6.2% at tt, ss and
       ff, over the 5% aimed at (bw_n_spread_pct in
       doc/runs/characterisation.txt (make plants of commit 0053267, model)).
       It is listed as bw_n_spread on signoff/pending. The figure's test is
       test_n_spread_is_taken_over_the_smaller_in_either_order.
   * - DR-6
     - A reference that no band can reach ends the search at band 31 with no
       flag. With tracking off the logic waits forever.
     - Serious
     - Loss of lock armed only after lock. A window flag held at band 0 or 31
       with a failing count sets a sticky err_range, stops the pump and holds
       the preset.
     - Logic bench, case unreachable_reference_sets_err_range: a reference 8%
       beyond band 31 at the top rail or band 0 at the floor, with tracking on
       and off, sets err_range within 720 cycles, and the pump stays off, the
       preset on and the band still for 2000 cycles after it. The logic bench
       had no failure in the clean-clone run of commit ab0b3f0 (README table,
       row logic_bench).
   * - DR-7
     - A preset through the 18 kOhm filter resistor from C = 0 has a time
       constant near 2 us. VREG sags during the first count and the search
       ends on the wrong band.
     - Serious
     - Switches tie both vctrl and the R-C node to a buffered vmid of 3 kOhm or
       less. The search starts 48 cycles after the regulator is enabled.
     - The preset testbench from C = 0 (``make dr7``, doc/runs/dr7_preset.txt,
       schematic) reads both nodes within 0.8 mV of vmid at 1.92 us at both
       crossings, but that record (commit b823bc5) predates the 110 pF filter.
       With 110 pF, bench/preset.sp at ss, 1.71 V, -40 C leaves vctrl 19.6 mV
       below vmid (doc/notes/lpf-preset-larger-capacitor.md, schematic), listed
       as preset_vmid_slew_ss_cold on signoff/pending (R6-4).
   * - DR-8
     - Counting the divided clock over 16 cycles resolves 6.25%, coarser than
       two band steps, so the search can end 9% low.
     - Serious
     - The prescaler output is counted (four edges a reference cycle), and a
       bit is kept at or below the target plus half a step.
     - Logic bench, case search_sweep_in_tenths_of_a_band: ten targets across
       one band step each lock within one step of vmid on band 20 or 21.
       test_search_ends_on_the_band_below_the_target and
       test_search_verdicts_at_their_edges in tests/test_control.py cover the
       Python copy.
   * - DR-9
     - The pseudo-differential ring has a stable stopped state, which a weak
       cross-coupling keeps at ss and 125 C.
     - Serious
     - The hold input pulls p0 low and n0 high during the preset. A count of
       zero cycles the regulator once, then sets err_noclk.
     - The ring started with no initial condition at both crossings
       (``make dr9``, doc/runs/dr9_ring_start.txt, schematic ring, recorded by
       commit 9a93512): free, kicked and held starts all run at ss, 1.71 V, -40
       C and at ff, 1.71 V, 125 C, within 58 to 101 cycles. Logic bench, case
       stopped_ring_recovery: a dead ring cycles the regulator once with hold
       asserted and then sets err_noclk. Mismatch samples of the start: not
       built yet, they come with bench/ring_start.sp.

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
     - Rule in the datasheet, section 3.2. Logic bench cases
       lasting_frequency_error_sets_lol (1% and 2%) and
       slip_across_two_windows_sets_lol, and for the Python copy
       test_lasting_one_percent_error_sets_lol_either_way and
       test_slip_split_over_two_windows_sets_lol in tests/test_control.py.
   * - R2-2
     - A shifter whose outputs are both high for 45% of the period gives equal
       averages, so a differential corrector applies no trim, and both outputs
       leave at about 45%.
     - Serious
     - Cross-coupled inverters between the two first-stage outputs of the
       buffer make the outputs complementary. The corrector's bench reports
       each output's duty cycle at half supply.
     - The buffer testbench (``make buffer``, doc/runs/buffer.txt, schematic)
       drives both inputs high for 45%: both outputs come out within 0.71% of
       50% at tt, ss and ff. The duty rows wait for the corrector (tutrin_dcc
       on signoff/pending).
   * - R2-3
     - Jitter, bandwidth and supply figures taken near vmid pass, while the
       tracker lets VREG reach 1.0 or 1.4 V, where Kvco/f differs by 2 and the
       jitter total reaches about 15.6 ps.
     - Serious
     - Each such figure is the worst over every VREG the tracker allows, and
       jitter is budgeted at the highest Kvco found there.
     - The supply bench runs the search's lock points, band 0 at 1.0 V, band 31
       at 1.4 V and the window floor (R4-6). The model's bandwidth and peaking
       cases run every N at the floor, searched and top VREG at both
       temperature ends, and jitter is taken at the window floor (R5-3), as
       printed in doc/runs/characterisation.txt (make plants of commit 0053267,
       model). Tests: test_tracker_cases_span_the_window and
       test_bandwidth_at_a_given_rail_away_from_the_lock_point in
       tests/test_model.py.
   * - R2-4
     - At ss with tracking off, a 40 MHz reference cannot be reached. The
       search ends at band 31, lock is never declared, so lol is not armed,
       err_range belongs to tracking alone and pclk is not zero. The
       sequencer waits forever with ERROR = 0.
     - Serious
     - A lock timeout in every mode sets err_range whatever the band, the
       window flags or track_en.
     - Rule in the datasheet, section 3.3. Logic bench cases
       unreachable_reference_sets_err_range (tracking on and off) and
       timeout_in_manual_mode_until_n_is_written.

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
     - The model's bandwidth rows over N = 16 to 20, both temperature ends and
       the tracker's VREG span: 1.24 to 1.44 MHz at ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model),
       met. The replica of R4-1 fixed the gain spread.
   * - R3-2
     - At ss, 125 C the measured Kvco of 0.72 GHz/V raises the rail and
       resistor terms, and with the ring term counted as 2 L(f) the jitter
       reaches 15 to 16 ps at 500 MHz and 17 to 19 ps at 400 MHz.
     - Serious
     - Not fixed yet. Budget at N = 16 with 2 L(f), measure the rail noise of
       the small input pair, and lower R with C, C2 and Icp scaled if needed.
     - The model's jitter row by source: 9.72 ps at ss, of which ring 2.90,
       rail 5.40, resistor 7.09 and pump 2.54 ps, in
       doc/runs/characterisation.txt (make plants of commit 0053267, model).
   * - R3-3
     - The supply sensitivity at the ff lock point (band 0, 1.14 V) is
       0.33% a mV, so -26 dB leaves 1.6 dB of margin to 0.1%.
     - Minor
     - Not fixed yet. The supply bench takes the worst of 1.0, 1.2 and 1.4 V,
       which does not include the ff lock point.
     - supply_rejection row, 0.091% at ss in the clean-clone run of commit
       ab0b3f0 (README table, capacitance-only extracted ring). The supply
       bench runs each corner's lock points (R4-6).
   * - R3-4
     - The start-up sequence alone takes about 11.5 us, over the 10 us
       stretch row, before the pinned rail has slewed.
     - Minor
     - The sequence timing is set with the logic; the stretch row gates
       nothing.
     - cold_start (stretch): 9.24, 7.64 and 7.96 us at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model),
       with the sequence of R5-4.
   * - R3-5
     - At 1.89 V the window's top tap is 1.399 V and trips at up to 1.417 V,
       beyond the 1.0 to 1.4 V over which the regulator and pump are held.
     - Minor
     - Not fixed yet. The regulator holds to 1.48 V in this tree
       (rail_max_v); the pump's mismatch has been run only to 1.4 V.
     - Regulator bench: rail_high 1.4799 V at ss, 1.71 V in the clean-clone run
       of commit ab0b3f0 (README table), and the characterised rail_max_v is
       1.48 V at tt, ss and ff in doc/runs/characterisation.txt (make plants of
       commit 0053267, schematic regulator). The pump's current is tabulated to
       about 1.45 V in doc/runs/dr5_charge_pump.txt.
   * - R3-6
     - The held ring draws 7 to 8 mA, beyond the 0.5 to 5 mA over which the
       regulator's loop was characterised, and the measured 17 MHz, 44 deg
       miss the regulator's 20 MHz, 55 deg budget.
     - Minor
     - Not fixed yet: listed with the regulator's open items in the
       datasheet, section 5.
     - ``make regulator-stability`` (doc/runs/regulator_stability.txt,
       schematic): ring loads of 0.66 to 7.7 mA, smallest phase margin 57.0
       deg.
   * - R3-7
     - With tracking off, an unreachable reference ends with no flag.
     - Minor
     - Already handled as R2-4: a lock timeout in every mode sets err_range.
     - Logic bench, case unreachable_reference_sets_err_range with tracking off
       (R2-4).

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
       model's bandwidth and peaking rows, each case printed with its G, VREG
       and band: 1.19 to 1.44 MHz and 1.34 dB or less at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model) and
       in the clean-clone run of commit ab0b3f0 (README table).
   * - R4-2
     - The 20 um2 regulator pair gave 124, 49, 24 and 22 nV/rtHz at 10 kHz,
       100 kHz, 1 MHz and 10 MHz (ss, 125 C), 11 to 12 ps of jitter alone.
     - Serious
     - The 240 um2 pair is restored with a 240 uA tail and 24 pF, 0.53 kOhm
       compensation. The rail reads 36.8, 15.5, 9.3 and 8.3 nV/rtHz at the
       window floor (ss, 125 C), with a phase margin of 60 deg or more.
     - ``make regulator-noise``, ``make regulator-stability``, and the model's
       jitter row by source: 9.72 ps at ss, of which the rail 5.40 ps, in
       doc/runs/characterisation.txt (make plants of commit 0053267, model), an
       estimate from .noise and the ISF.
   * - R4-3
     - Every deck set device bypass, which moved vctrl by half a millivolt in
       250 ns where the circuit moves it by 5 to 9 uV. Lock figures came
       from a run that had not settled.
     - Serious
     - No deck sets bypass. The loop bench's settling run must pass a stated
       test (phase error drift under 0.5 ps and vctrl drift under 2 uV a
       cycle over the last 20 cycles, within 300 cycles) or the bench fails.
       The note that shrank the regulator pair is corrected.
     - Lock and count rows at every corner: 6.57 to 9.27 ps and 8.7 to 12.3 ppm
       from settling runs that passed the test at 80 cycles (datasheet, section
       6.3, clean-clone run of commit ab0b3f0). doc/runs/loop_step.txt (commit
       5a4ac1c, schematic ring) shows that halving every step moved the
       settling run's figures at tt from 9.48 to 3.63 ps and from 13.19 to 5.17
       ppm, far more than 10%, which R8-4 traces to the filter's slow tail.
       doc/notes/regulator-input-coupling.md holds the run with and without
       bypass.
   * - R4-4
     - The ring bench's rail probe sat inside the release overshoot, so
       f_high read 585 MHz where a settled run gives about 573.
     - Fatal (for the layout)
     - Each window is judged settled, and each band is carried to 1.0 and
       1.4 V along its local slope from 1.05 and 1.35 V points. f_high reads
       576.0 MHz at ss, 125 C, and f_high at ss over f_low at ff is 1.76.
     - range_low, range_high, band_overlap and band_step at every corner and
       both temperature ends on the capacitance-only extracted ring: range_high
       reads 659.95 MHz at ss, 125 C in the clean-clone run of commit ab0b3f0
       (README table). ring_fastest on the drawn ring alone reads 650.8 MHz at
       ss, 125 C in the same run (datasheet, section 7.4). R8-1 found the
       resistive extraction about 27% slower there.
   * - R4-5
     - Cycling the regulator without hold restarted a stopped ring from its
       DC point.
     - Serious
     - Hold and preset stay asserted while the regulator is off.
     - Logic bench, case stopped_ring_recovery, with a ring that stays dead and
       one that recovers after the regulator's cycle.
   * - R4-6
     - The supply bench judged points the loop never holds, on an unsettled
       rail, and several decks used an ideal bias or an ideal vctrl source.
     - Moderate
     - The supply bench is a command bench at the search's lock points for
       N = 16 and 20, band 0 at 1.0 V, band 31 at 1.4 V and the window
       floor, each on a settled rail. Every deck takes its bias from
       tutrin_bias and drives vctrl through the loop filter.
     - supply_rejection: 0.091% at ss in the clean-clone run of commit ab0b3f0
       (README table, capacitance-only extracted ring). Open: 0.161% at the ss,
       -40 C, 1.71 V crossing (``make supply-cold``, doc/runs/supply_cold.txt,
       schematic ring), listed as supply_floor_ss_cold on signoff/pending.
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
     - Open: the rail passes 0.125 mV of the 5 mV ripple at ss, -40 C, 1.71 V
       (about -32 dB), 0.154% at the floor (doc/runs/supply_cold.txt, schematic
       ring), listed as supply_floor_ss_cold on signoff/pending.
   * - R5-3
     - Jitter's worst point is the window floor, and the resistor term needs
       Icp of 10 uA or more.
     - Serious
     - Jitter is taken at the floor for N = 16 and 20. Icp is 11.6 uA or
       more at ss, 125 C.
     - The model's jitter row, taken at the window floor for N = 16 and 20:
       9.72 ps at ss in doc/runs/characterisation.txt (make plants of commit
       0053267, model). Open: Icp is 5.7 to 9.5 uA at the -40 C lock points,
       where the jitter row is not judged (cp_icp_cold on signoff/pending).
   * - R5-4
     - The start-up sequence took about 11.5 us before acquisition.
     - Minor (stretch)
     - An 8-cycle early decision for each search bit, 32-cycle lock windows
       and a 2-cycle settling.
     - cold_start: 9.24, 7.64 and 7.96 us at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model).
   * - R3-3
     - The supply sensitivity at the ff lock point was not in the supply
       bench.
     - Minor
     - The supply bench runs each corner's lock points.
     - supply_rejection row (R4-6).
   * - R3-5
     - At 1.89 V the window's top tap trips above 1.4 V, beyond the span over
       which regulator and pump were held.
     - Minor
     - Pump and regulator are characterised to 1.48 V, and the rail holds to
       1.48 V at ss.
     - Regulator bench: rail_max_v 1.48 V at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, schematic
       regulator), and rail_high 1.4799 V at ss, 1.71 V in the clean-clone run
       of commit ab0b3f0 (README table).
   * - R3-6
     - The held ring draws 7 to 8 mA, beyond the load over which the
       regulator was characterised.
     - Minor
     - The stability run covers a measured ring load of 0.66 to 7.7 mA.
     - ``make regulator-stability`` (doc/runs/regulator_stability.txt,
       schematic): 57.0 deg or more over ring loads of 0.66 to 7.7 mA.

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
     - ``make supply-cold`` (doc/runs/supply_cold.txt, schematic ring): 0.161%
       (band 0, 1.0 V) and 0.154% (floor) at ss, -40 C, 1.71 V, and the lock
       points pass. Listed as supply_floor_ss_cold on signoff/pending.
   * - R6-2
     - With G normalised, Icp at the jitter point is set by G. At the floor
       the resistor term can reach 7.7 to 8.3 ps against 6.5 ps.
     - Moderate
     - None needed at ss, 125 C, where Icp is 11.6 uA or more.
     - The model's jitter row at ss: resistor 7.09 ps, total 9.72 ps, in
       doc/runs/characterisation.txt (make plants of commit 0053267, model).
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
     - model_agreement row: 1.67, 2.40 and 1.57% at tt, ss and ff in the
       clean-clone run of commit ab0b3f0 (datasheet, section 6.3). R8-3 found
       that the figure's normalisation also passes a loop gain 50% off, so the
       row does not show agreement until that is fixed. The transistor run's
       figures also move with its time step
       (doc/notes/loop-transistor-step-size.md).
   * - R6-4
     - The vmid preset is slower with 110 pF, and the first search bit comes
       before vctrl has reached vmid at the cold crossing.
     - Moderate
     - Not fixed.
     - bench/preset.sp at ss, 1.71 V, -40 C leaves vctrl 19.6 mV below vmid at
       1.92 us (doc/notes/lpf-preset-larger-capacitor.md, schematic). Listed as
       preset_vmid_slew_ss_cold on signoff/pending.
   * - R6-5
     - At ss, 125 C and the window's top, the replica's density cap gives
       G of about 469 A.Hz/V, below the designed 510.
     - Minor
     - None needed: the loop tolerates G from about 400 to 1100.
     - The model's bandwidth rows at every N and VREG, 1.19 MHz or more in
       doc/runs/characterisation.txt (make plants of commit 0053267, model).
   * - R6-6
     - In manual mode a wrong BAND times out and a corrected BAND does not
       restart the sequence.
     - Minor
     - A BAND write in manual mode restarts the sequence, in the RTL and its
       Python copy alike.
     - Logic bench, case timeout_in_manual_mode_until_band_is_written, and
       test_band_written_in_manual_mode_restarts_after_err_range in
       tests/test_control.py for the Python copy.
   * - R6-7
     - The pclk-domain counter could stay unknown after reset, since pclk
       has no edges while hold is asserted.
     - Minor
     - None needed: the Gray count and both synchroniser stages already
       reset asynchronously. The old reset test could not have shown such a
       fault, so it now also checks the count handed to the reference domain,
       in four orders of reset and pclk.
     - logic_reset row (0 unknown bits in the clean-clone run of commit ab0b3f0
       (README table), and the planted fault
       tests/faults/pclk_count_reset_on_pclk.patch, which leaves 10 unknown
       bits (doc/notes/logic-reset-test-unknown-count.md).
   * - R6-8
     - Cold start can pass 10 us when a search bit takes the 16-cycle
       extension.
     - Minor (stretch)
     - None. The row gates nothing.
     - cold_start: 9.24, 7.64 and 7.96 us at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model).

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
     - ``make crossings`` (doc/runs/crossings.txt, schematic): rail_max_v
       1.4798 V at ss, -40 C and at ff, 125 C, 1.71 V. Open: rail_min_v reads
       1.0001 V at ss, -40 C, because the 0.92 V point does not settle in the
       bench's window (regulator_rail_low_ss_cold on signoff/pending).
   * - X-2
     - With the same 6.6 uA the window's high comparator lost its hysteresis
       at ss, -40 C, 1.71 V (-0.017 mV against 10 to 20 mV). Its second
       stage is slow, a tap switch floated, and win_hi coupled the tap up.
     - Serious
     - Both tap switches are driven with full swing from win_hi and its
       complement, so their coupling cancels.
     - ``make window`` (doc/runs/window.txt) and ``make crossings``
       (doc/runs/crossings.txt), schematic: the high comparator's hysteresis
       reads 13.5 to 15.7 mV.
   * - X-3
     - The pump's charge per aligned cycle has not settled within the cp
       bench's window at ff with high passives (2.0 fC between windows).
     - Minor
     - None yet.
     - doc/runs/crossings_divider_buffer.txt (2.0 fC, pump before its last
       change). Listed, with 0.88 fC for the final pump at ss, -40 C, as
       cp_lock_charge_unsettled on signoff/pending.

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
     - The model bench's window_margin_mv (row lock_window, 20 mV or more):
       117.3, 42.6 and 81.7 mV at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model with
       the extracted ring). ``make ring-window`` (doc/runs/ring_window.txt,
       recorded by commit a3777ec, capacitance-only extracted ring) gives band
       31 at 534.0 MHz or more and band 0 at 362.2 MHz or less at the window's
       ends.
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
       corrected to within 100 ppm of N fref before the filter is let go, and
       its drift test over 20 cycles, which the bench must meet (met at cycles
       30, 25 and 30 at tt, ss and ff in the clean-clone run of commit 45f7e05
       at the default reltol). The transistor run now uses reltol 1e-4 (met at
       cycles 25, 30 and 25 in the clean-clone run of commit 5a4ac1c, static
       phase -12.3, -47.1 and +2.0 ps, model_err_pct 1.76, 2.61 and 1.53%),
       whose held ring at 40 ps is 0.033% from the 10 ps ring
       (``make loop-held``, schematic). The halved-step record at tt
       (``make loop-step`` of commit 68b0547 with reltol 1e-4, schematic) reads
       static phase -12.3 and -15.7 ps and model_err_pct 1.761 and 1.722%,
       within the 5 ps and 10% asked. With the extracted ring the drift test
       was met at cycles 25, 30 and 25 in the clean-clone run of commit ab0b3f0
       (datasheet, section 6.3). R8-5 found that the held ring also moves by
       0.41% with the stop time.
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
       off: not built yet, they come with the logic bench's next cases. The
       present cases put it 8% beyond each end
       (unreachable_reference_sets_err_range).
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
     - Not built yet, they come with the logic bench's added checks. No case
       reads reg_rdata, the Gray count has no assertion in the RTL or the
       bench, and ``make synth`` checks for latches but not for resets. The
       Python copy's Gray code is tested
       (test_gray_round_trip_and_single_bit_steps in tests/test_control.py),
       and the reset test reads every output and the pclk count in four orders
       (row logic_reset).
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
     - Each plant records netlist_hash, now over ``spice/*.spice`` and the
       merged ring netlist (R8-7), and
       test_committed_plant_matches_the_netlists in tests/test_plant_hash.py
       fails when it differs. The committed plants were made on commit 0053267
       under the earlier hash, so that test fails until ``make plants`` makes
       them again from the final drawing.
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
     - Middle temperature: not built yet, it comes with the characterisation.
       tutrin.characterise.corner_temps takes the corner's own temperature and
       the two ends, so ss and ff hold -40 and 125 C alone.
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
     - The drawn fingers (nf, shared drains) in tutrin_ring's schematic, under
       the ring bench's range rows and bench/ring_window.sp. The extracted ring
       carries 80 to 92 fF of wiring a node and ran about 8% slower than the
       schematic with its 70 fF fixed MIM; the MIM was cut to 20 fF
       (doc/notes/ring-layout-recentring.md). The wire and bottom-plate
       estimates are gone from the ring's schematic. R8-1 found the resistive
       extraction about 27% slower than the capacitance-only one at ss, 125 C,
       band 31.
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

8. Review of the drawn ring and the extracted loop
==================================================

The drawn ring and the loop around its extraction were read and measured on
commit d34208c: the layout script and its GDS, Magic's capacitance-only and
resistive extractions of the ring, the merged netlist, the loop bench at ss
with a 65-cycle rerun of its transistor run, the model with forced band steps
and supply ends, and two of the kit's standard cells against its Liberty
delays. A second reviewer then read the specification and the changed plan
by arithmetic alone, with those findings as background, and added R8-13 to
R8-17. No limit was eased. The failing cases quote the reviewers' figures,
which come from the capacitance-only extraction that the benches simulate
unless the resistive extraction, the schematic or the model is named. The
table gives each case, its severity, the fix and the test or run that covers
it. Several of those runs are not in this tree yet, and each such cell names
the run that will cover the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - At ss, 125 C, band 31 on a 1.4 V bench rail the ring reads 654.5 MHz on
       the capacitance-only netlist and 477.7 MHz on the resistive one, below
       500 MHz (ff, -40 C: 1030 against 662 MHz). On the kit's inv_4 and
       clkinv_8 the resistive extraction is the nearer to the Liberty delays.
       Most of the gap is the supply mesh, the diffusion contacts and gate poly
       contacted at one end, since the models carry no gate resistance.
     - Fatal
     - The ring is drawn for low resistance: the supply mesh first, with wide
       straps and many cuts to every source, then the diffusion and gate
       contacts. It is re-centred and recorded at the window's ends on both
       extractions. The loop benches keep the capacitance-only netlist once the
       two agree within a stated bound.
     - ``make ring-rc`` (doc/runs/ring_rc.txt, KLU): the redrawn ring reads
       0.839 to 0.908 of its capacitance-only frequency at the window's ends,
       against 0.705 to 0.780 on the first drawing
       (doc/runs/ring_rc_first_drawing.txt, default solver). Seven recorded
       attempts (doc/notes/ring-layout-resistance.md) leave about 4% in the
       stage devices' own contacts and strips, so the 5% aimed at is not met
       (ring_rc_gap on signoff/pending). The loop benches keep the
       capacitance-only netlist, and ``make rc-loop`` records the ring bench
       and the lock window on the resistive one.
   * - R8-2
     - At ff, -40 C, 1.4 V, band 31 the ring draws 6.9 mA running and 13.9 mA
       held, 9.8 mA of it through the hold pull-down fighting stage 0's 120 um
       pull-up, and HALT keeps hold asserted indefinitely. That current leaves
       through one via1 rated 0.29 mA. Each row's vss returns 3.5 mA through a
       0.6 um met2 rail (5.8 mA/um against 2.8 in the tech LEF) and four via2
       (0.87 mA each against 0.48).
     - Serious
     - A hold that does not fight the forward pull-up, so that the held current
       is at most the running current (R8-16), with the hold pair balanced
       (R8-10). Rails and cuts are sized to the tech LEF's ratings for the
       larger of the running and held currents at ff, -40 C, 1.4 V.
     - The hold opens stage 0 through a header and a footer
       (doc/notes/ring-hold-no-fight.md). Held at ff, -40 C, 1.4 V, band 31 the
       extracted ring draws 1.22 mA against 6.86 mA running (``make
       ring-hold``, doc/runs/ring_hold.txt). ``make ring-ratings`` rates every
       rail, strap and cut at 1.48 V, the top of the characterised span (7.95
       mA running, 1.27 mA held, schematic currents), and the least margin in
       doc/ring_ratings.rst is 1.63.
   * - R8-3
     - model_err_pct divides the rms difference over 10 cycles by the largest
       transistor value, which is the 1 ns step at element 0 that both series
       hold by construction. A linear edge loop with the bench's own R, C, C2,
       Icp, Kvco and N at ss reads 14.8% at 0.67 times the loop gain and 15.4%
       at 1.5 times, and first fails at 1.8 times.
     - Serious
     - Element 0 is left out, and the difference is normalised by the
       transistor series' rms over cycles 1 to K, with K past the overshoot (20
       or more). Known-answer tests show 0.67 and 1.5 times the gain failing
       the 20% row and the same loop passing.
     - Not built yet: it comes with the loop bench's measures
       (tutrin.model.model_err_pct and its tests). The present
       test_model_err_pct_known_answers checks the old normalisation.
   * - R8-4
     - At ss the settling run still moves -0.48 ps a cycle at cycle 80. A fit
       gives a time constant near 30 cycles and an end value of -18.6 ps,
       against the -4.5 ps handed to the transistor run, so lock_pp_ps (9.27)
       and freq_err_ppm (12.3) measure that ramp. The same commit read
       lock_pp_ps of 8.63 and 9.51 ps at tt on two machines of the same kind.
     - Moderate
     - A drift bound matched to the slowest time constant (about 0.05 ps a
       cycle) on the settling run, or a fitted end value reported with its
       window. The settling run is made long enough for the transistor run to
       start from its settled phase.
     - Not built yet: it comes with the loop bench's measures.
       doc/runs/loop_step.txt (commit 5a4ac1c, schematic ring) shows the effect
       at tt, where halving every step moved the settling run's lock_pp_ps from
       9.48 to 3.63 ps and freq_err_ppm from 13.19 to 5.17 ppm.
   * - R8-5
     - The held transistor deck reads 501.13 MHz with a 4.885 us stop and
       503.20 MHz with 5.885 us. The 0.41% is twelve times the 0.033% shown
       converged, and the held correction absorbs it.
     - Minor
     - The maximum time step is set explicitly, and the held record is repeated
       at two stop times.
     - Not built yet: it comes with the loop bench's measures.
       ``make loop-held`` (doc/runs/loop_held.txt) runs one stop time.
   * - R8-6
     - Every plant's temperature ramp makes no band step, so ramp_phase and
       ramp_slips are met without one. In the model a forced 4.13% step at the
       window's ends gives at most 6.78 ns and no slip (ss, -40 C, N = 20, top
       of the 1.89 V window). The transistor ring also jumps in phase at a band
       switch (+350 ps from band 15 to 16, -860 ps back, ss, -40 C), which the
       model's switch omits.
     - Minor
     - The ramp row is judged on a forced-crossing ramp as well, with the
       window moved to the searched VREG +/- 10 mV, and the measured jump per
       transition is put into the model.
     - Not built yet: it comes with the model's ramp with band steps.
       ramp_band_steps reads 0 at tt, ss and ff in
       doc/runs/characterisation.txt (make plants of commit 0053267, model),
       listed as ramp_no_band_step on signoff/pending.
       test_ramp_peak_matches_the_band_step_response and
       test_ramp_counts_slips_of_too_large_a_band_step cover a band step in the
       model's own tests.
   * - R8-7
     - The plant hash covered ``spice/*.spice`` and the drawing scripts but not
       tutrin/fingers.py, which makes the merged netlist that every bench
       simulates. A change to the finger merge left the plant test green.
     - Minor
     - The hash covers ``spice/*.spice`` and
       build/extracted/tutrin_ring_merged.spice in place of the drawing
       scripts. A merged netlist that is missing, or older than
       layout/tutrin_ring.py, spice/tutrin_ring.spice or tutrin/fingers.py,
       fails the hash.
     - tests/test_plant_hash.py: test_netlist_hash_known_answer,
       test_netlist_hash_follows_every_byte_of_the_merged_netlist,
       test_changed_finger_merge_fails_the_check,
       test_merge_sources_are_not_hashed_but_a_stale_merge_is_refused,
       test_missing_merged_netlist_fails and
       test_hashed_netlist_is_the_one_the_benches_simulate.
       test_committed_plant_matches_the_netlists fails until ``make plants``
       makes the plants again from the final drawing.
   * - R8-8
     - lock_window is judged at each corner's own supply only. Scaled to the
       other supply end the margin reads 123.4 mV (ss, 1.89 V) and 108.4 mV
       (ff, 1.71 V) in the model, estimates with the pump and regulator
       characterised at the corner's own supply. The thresholds follow vdd, so
       a supply move after lock is the common way the tracker steps.
     - Minor
     - The other supply end is added to the window margin, at least as a
       recorded run.
     - Not built yet: it comes with the window margin at the other supply end.
       At each corner's own supply window_margin_mv reads 117.3, 42.6 and 81.7
       mV at tt, ss and ff in doc/runs/characterisation.txt (make plants of
       commit 0053267, model).
   * - R8-9
     - Magic counts 22.5 to 24.2 fF a node of met4 over met3 under the bank's
       plates, which the MIM's plate between them would screen. Without it band
       0 at tt moves by +2.4% and band 31 at ss by +0.04%.
     - Minor (no change)
     - None. The extra capacitance is conservative for range_high and
       band_step, and slightly optimistic for range_low and the ff end of
       lock_window.
     - Nothing to build. The overlap is listed as mim_top_plate_overlap on
       signoff/pending.
   * - R8-10
     - The extracted ring's p0-n0 duty reads 50.124% at ss, 125 C, band 31, its
       halves 0.25% apart rather than the 0.6% that the datasheet, section 7.2,
       gives. Without the hold pair (12 low-threshold fingers on n0, 8 on p0)
       the schematic reads 49.999%, and the pair costs 1.6% of the top band.
     - Minor
     - The datasheet's text is corrected, and the hold pair is balanced
       together with the repair of R8-2.
     - The hold pair is two matched 4 um devices (doc/notes/ring-hold-no-fight.md).
       The redrawn extracted ring's p0 is high for 50.010% of the period at
       ss, 125 C, band 31, 1.4 V (``make ring-hold``), and the datasheet gives
       the corrected 0.25% for the first drawing.
   * - R8-11
     - Each stage's n-well has one tap row at its far edge, 13.4 um from the
       latch pull-up, which sits 1.5 um from the pull-down's n+. There is no
       guard ring.
     - Minor
     - Tap strips along the well's inner edge and along the pull-downs, to the
       kit's latch-up rules.
     - Tap strips along each n-well's edges and a p-tap strip and columns by the
       pull-downs in layout/tutrin_ring.py, to Magic's LU.2 and LU.3 rules
       (doc/notes/ring-layout-taps.md). DRC of both decks passes in
       ``signoff run signoff/tutrin_ring.toml``.
   * - R8-12
     - CI runs two simulations at a time to keep within 150 CPU-minutes under
       contention, and takes about 70 minutes of wall time against the 30 aimed
       at. The corrector's mismatch run and the flow are still to come, and a
       slow day summed 168 CPU-minutes.
     - Serious
     - CI is budgeted by wall time on this 8-core machine, with as many
       simulations at once as pays, and the loop bench's work (over half the
       total) is cut.
     - Not built yet: it comes with CI's wall-time budget. The clean-clone run
       of commit ab0b3f0 took about 69 minutes of wall time and 116 CPU-minutes
       with two simulations at a time (README, section 2).
   * - R8-13
     - The transistor run's 10-cycle slopes scatter from -1.58 to +2.10 ps a
       cycle at tt, and at ss it settles 30 to 45 ps away from the phase it is
       handed, on a 26 to 30 cycle tail. Resolving 0.05 ps a cycle would take
       100 to 150 cycles, against 25 today.
     - Serious
     - The 0.05 ps bound applies to the settling run, which drifts smoothly and
       is cheap. The transistor run reports a fitted end value with the
       settling run's time constant, and the tail is removed before
       model_err_pct and the spur are read.
     - Not built yet: it comes with the loop bench's measures, with R8-4.
   * - R8-14
     - A loop corner is one sequential chain of about 23 CPU-minutes, and runs
       slow by 1.6 times at four at once and 1.8 times at eight. One corner
       then takes 35 to 39 minutes whatever the number of simulations, and the
       best whole run is about 37 minutes.
     - Serious
     - The wall-time budget is set by the longest chain times its slowdown, and
       the chain is cut, not only spread: a corner's characterisation runs side
       by side, one thread each.
     - Not built yet: it comes with CI's wall-time budget, with R8-12. The
       slowdowns are measured in doc/notes/ci-cpu-contention.md.
   * - R8-15
     - At ss, 125 C, band 31, 20 mV under the window's top (1.2455 V) the
       capacitance-only ring reads 534.0 MHz, so a resistive ring 8 to 10%
       slower reads 486 to 494 MHz. Removing all of the 20 fF fixed MIM gave
       +5.7% and a 4.34% largest step, which leaves nothing for the capacitance
       that gates contacted at both ends add.
     - Serious
     - The ring is drawn until the two extractions agree within about 5% at
       that point. The window's top at 0.74 of vdd sits about 200 mV under the
       1.48 V that the regulator holds at 1.71 V, so raising it can widen the
       usable span at ss.
     - The fixed MIM is removed and the window's top raised, first to 0.78
       and then to 0.80 of vdd, with the characterisation's grids taken to
       1.56 V (doc/notes/ring-rc-recentring.md). lock_window reads 116.1 mV
       at ss and 106.6 mV at ff on the capacitance-only ring (``make
       plants``), and 45.2 mV at ss and 118.2 mV at ff on the resistive ring
       (``make rc-loop``, commit 50bc98c). The largest band step reads 4.43%
       at ss, -40 C.
   * - R8-16
     - At ff, -40 C, 1.4 V the fight current is set by stage 0's 120 um
       pull-up, 9.8 mA whatever the hold's strength. Without a fight the held
       ring draws only leakage, below the 0.5 mA lightest load at which the
       regulator was run. A ring released from a symmetric rest has started at
       ss, 1.71 V, -40 C only with a disturbance.
     - Serious
     - A switch in stage 0 opened by hold, with its cost on band 31 and on the
       pump's replica counted, or the rail taken down while held with a bleed
       that keeps the regulator at a tested load. ring_start is repeated at ss,
       1.71 V, -40 C.
     - A 480 um header and a 96 um footer open stage 0 while held, and a bleed
       holds 0.58 mA or more (doc/notes/ring-hold-no-fight.md, ``make
       ring-hold``). They cost band 31 1.08% on the schematic at ss, 125 C, and
       the ring's Kvco/f rises by up to 2.5% at a fixed rail, the pump being
       unchanged. The extracted ring starts from hold at tt, ss and ff at both
       temperature ends (53 to 93 cycles, ``make ring-start``) and at both
       crossings (``make dr9``). The start with no hold and no kick fails at
       ss, 1.71 V, -40 C (ring_free_start_ss_cold on signoff/pending).
   * - R8-17
     - The plan's 3 ns for a 1.2% band step scales to 10.3 ns at the measured
       4.13%, over the 10 ns limit, where the model measured 6.78 ns. The
       plan's jitter allocation sums to 11.1 ps, not 11.3.
     - Minor
     - The plan quotes the measured figures.
     - Not built yet: it comes with the plan's corrected figures. The 4.13%
       step is the band_step row of the clean-clone run of commit ab0b3f0
       (README table, capacitance-only extracted ring).

9. Review of the changed plan for the redrawn ring
==================================================

The plan changed with the redrawn ring: stage 0 opened by a header and a footer
while held, a small hold pair and a bleed, no fixed capacitor on the ring
nodes, the window's top raised from 0.74 to 0.78 of vdd, and the ring drawn
for low resistance and recorded on both of Magic's extractions. One fresh
reviewer read the specification and the changed plan and worked cases by
arithmetic alone. The table gives each finding with its disposition in this
tree. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9-1
     - At 1.89 V the window's top sits at 0.78 x 1.89 = 1.474 V, 6 mV inside
       the 0.92 to 1.48 V span over which the ring, pump and regulator are
       characterised, so a loop held just under the trip point is modelled
       at the edge of its tables.
     - Serious
     - Characterise the ring, pump and regulator to 1.52 V at 1.89 V.
     - Superseded by section 10: the top tap moved on to 0.80 of vdd
       (1.512 V at 1.89 V), and the ring, pump and regulator grids now run
       to 1.56 V, 48 mV past it (R10-1). The trip point is the tap itself
       (the hysteresis lies below it).
   * - R9-2
     - Designed to 3% above 500 MHz on the capacitance-only ring, band 31 at
       the ss top (1.334 V, 125 C) falls under 500 MHz on a resistive ring
       5% slower, and lock_window and f_high are judged in CI on the
       capacitance-only ring alone.
     - Serious
     - Record the ratio of the two extractions at the window's ends, and the
       range rows and the lock window on the resistive ring.
     - ``make ring-rc`` (doc/runs/ring_rc.txt): with the top at 0.80 of vdd
       (1.368 V at ss), band 31 reads 596.8 MHz capacitance-only and
       524.7 MHz resistive at 125 C, 665.8 and 558.9 MHz at -40 C. ``make
       rc-loop`` (doc/runs/rc_loop.txt) runs the ring bench and the lock
       window on the resistive ring at ss and ff: the lock window reads
       45.2 mV at ss and 118.2 mV at ff there (commit 50bc98c). At the 0.78
       top the ss figure was 11.5 mV (section 10). No limit row was added for the ratio, since
       the rows are the specification's; the ratio is recorded with each
       drawing.
   * - R9-3
     - The rails were sized at ff, -40 C and 1.4 V, the old window top, while
       the ring may now run at up to 1.474 V at 1.89 V, where it draws about a
       fifth more.
     - Moderate
     - Size at the new top.
     - bench/ring_currents.sp now runs at 1.56 V, past the raised top
       (section 10): 9.33 mA running and 1.33 mA held at ff, -40 C, band 31
       (schematic currents), and every rail, strap and cut of
       doc/ring_ratings.rst is within its rating, the least margin 1.39
       (``make ring-ratings``). The tech LEF's ratings are
       taken as given, with no derating for 125 C; the bleed resistor's own
       current rating is not checked.
   * - R9-4
     - Taking out the fixed capacitor enlarges every band step by the same
       factor as band 31 speeds up. The largest step was 4.13% (ss, -40 C)
       and crosses 4.5% once more than 8.2% of the node capacitance goes.
     - Moderate
     - Measure the largest step at ss, -40 C on both extractions, and keep
       capacitance if it passes about 4.3%.
     - The ring bench through ``signoff sim`` on the redrawn
       capacitance-only extracted ring reads 4.43% at ss, -40 C, within the
       4.5% limit and listed against the plan's 3% (band_step_plan on
       signoff/pending). On the resistive ring ``make rc-loop`` reads 4.28% at
       ss, -40 C and 3.53% at ff, -40 C (doc/runs/rc_loop.txt, commit
       50bc98c).
   * - R9-5
     - The hold net drives about 1 pF of gates (the 480 um header, the
       footer's inverter, the hold pair and the bleed switch), which the
       logic's output sees, and at ss, -40 C the header's overdrive is 0.09 to
       0.17 V, so ground bounce on hold moves its conductance.
     - Moderate
     - Drive the header and footer from a local driver inside tutrin_ring on
       vreg and the ring's own vss, and give the flow the pin's load.
     - Not built yet: it comes with the OpenROAD flow of the logic, whose
       hold port needs the load. Listed as hold_gate_load on
       signoff/pending.
   * - R9-6
     - Held, the ring is the regulator's lightest load, and no stability run
       covers it. The held current of about 1.2 mA did not add up from the
       bleed alone.
     - Moderate
     - Break the held current down, and run the regulator's stability at
       the held load.
     - bench/ring_currents.sp gives 1.27 mA held at ff, -40 C, 1.48 V, of
       which 1.17 mA runs through the bleed switch (res_high_po at its low
       corner). The regulator's stability run at the held load is not built
       yet (held_load_stability on signoff/pending).
   * - R9-7
     - At ss, 125 C the search ends at band 31 with VREG at vmid (1.14 V) and
       the lock point near the new top, a climb of about 0.19 V that takes 3
       to 4 us, so a lock timeout set from the old case could flag a
       reachable reference.
     - Minor
     - Set the lock timeout from this case and run it in the logic bench.
     - Not built yet: it comes with the logic bench's range-end cases.
       Listed as lock_timeout_top on signoff/pending.

10. Review of the raised window top
===================================

The plan changed again when the resistive ring at ss read 11.5 mV of lock
window against 20 mV: the window's top tap moved from 0.78 to 0.80 of vdd
(release at 0.792), and the ring, pump, regulator and rail grids of the
characterisation were extended to 1.56 V so that the top at 1.89 V (1.512 V)
stays inside them. A fresh reviewer read the specification and the changed
plan only, and worked cases by arithmetic; nothing was simulated in the
review. The table gives each finding in this tree's words with its
disposition. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10-1
     - The plan named 1.52 V as the ceiling of the characterised span, and
       the top at 1.89 V is 1.512 V, 8 mV under it: a loop held near the
       trip point is modelled at the edge of its tables, and a tap a few
       millivolts high leaves them.
     - Serious
     - Characterise past the top by more than the tap's spread.
     - The characterisation's rail, pump and ramp grids run to 1.56 V
       (commit ab3c858), and ``make plants`` at commit 4cb3fe6 sampled the
       rings to 1.56 V at every corner but ss, -40 C, where the ramp ends at
       1.529 V because the regulator trails it; there the table continues
       ln f along its slope (charac_ss_cold_ramp on signoff/pending).
   * - R10-2
     - One fixed ceiling was stated for both supplies, while what the
       regulator can hold depends on vdd, corner and temperature; at 1.71 V
       its output device has less headroom than at 1.89 V.
     - Moderate
     - Take the held span from each corner's regulator sweep, not from one
       number.
     - The plants print the regulator's held span at each corner and
       temperature (0.86 to 1.67 to 1.72 V, the ends of the sweep, in
       doc/runs/characterisation.txt and doc/runs/rc_loop.txt), above the
       top of the window at every corner; bench/ring_currents.sp and the
       current ratings run at 1.56 V (least margin 1.39).
   * - R10-3
     - At ff, 1.89 V the lock points near the top sit at 1.4 to 1.512 V; the
       pump's up source and the regulator's input pair then have the least
       headroom, and the pump's current there was never measured against
       vctrl in a transistor run at 1.89 V.
     - Moderate
     - Run the pump and the regulator at the lock points near the top at
       ff, 1.89 V.
     - Not run: listed as pump_regulator_top on signoff/pending. The
       characterisation's pump sweep at each corner reaches 1.56 V at the
       corner's typical supply.
   * - R10-4
     - The supply gain needed at the ss, -40 C window floor (about -34 dB for
       the 0.1% row) is tighter than the budget the plan gives the
       regulator (about -26 dB at the floor), so supply rejection at the
       ss, 1.71 V, -40 C crossing is short.
     - Moderate
     - Run the supply bench at that crossing and list it.
     - The supply bench at that crossing reads 0.168% at band 0, 1.0 V, the
       rail passing about -32 dB of the ripple, already listed as
       supply_floor_ss_cold on signoff/pending. The raised top does not
       change the floor.
   * - R10-5
     - With the top raised, band 31 at ff, -40 C can run past 1 GHz if vctrl
       rails, and the prescaler was sized for the old top; a prescaler that
       drops edges would make the loop run away instead of pulling back.
     - Moderate
     - Run the prescaler at the ring's fastest point at ff, -40 C, and a
       logic case with vctrl railed on band 31.
     - Not run: listed as prescaler_top_speed on signoff/pending. The
       window's flag ends the search or the tracker steps down before vctrl
       reaches the rail, so the case needs a fault elsewhere as well.
   * - R10-6
     - The window's trip and release were measured at each corner's typical
       supply; the tap's fraction moves most at ff, 125 C on 1.71 V and at
       ss, -40 C on 1.89 V.
     - Minor
     - Run bench/window.sp at both crossings.
     - ``make window-crossings`` (doc/runs/window_crossings.txt, schematic):
       win_hi rises at 1.3674 V against its 1.3681 V tap at ff, 125 C,
       1.71 V, and at 1.5097 V against 1.5119 V at ss, -40 C, 1.89 V, with
       13.2 and 14.8 mV of hysteresis at the top and 13.7 and 20.0 mV at the
       floor; the corners at their typical supply read 13.2 to 14.1 mV at
       the top (doc/runs/window.txt).
   * - R10-7
     - Near the top band 31's Kvco/f falls to about 1.1 per volt at ss,
       125 C, so a 4.4% band step moves the lock point by about 40 mV; if that
       were less than the hysteresis, a step could land the loop on the
       other side of the release and hunt.
     - Minor
     - Compare the step's move with the hysteresis at the top, and show the
       staircase in the logic bench.
     - Not closed. By arithmetic a step moves the lock point by about 9 to
       40 mV (steps of 1.5 to 4.4%, Kvco/f of 1.1 to 1.7 per volt near the
       top, doc/runs/rc_loop.txt), against 13 to 15 mV of hysteresis at the
       top (doc/runs/window.txt, doc/runs/window_crossings.txt). A small step can therefore leave win_hi set,
       and the tracker then takes a second step the same way after its
       128-cycle wait; it cannot step back, which needs win_lo. A ramp in
       which the tracker steps is not run yet (ramp_no_band_step on
       signoff/pending).
   * - R10-8
     - Kvco/f falls towards the top, so a loop locked near it has about 3%
       less bandwidth than one at the middle of the window.
     - Minor
     - Keep bandwidth_low judged at the searched lock points, which include
       the top at ss.
     - The model bench judges bandwidth at the searched lock points of every
       N and temperature end; bandwidth_low reads 1.1975 MHz at its worst
       against 0.8 MHz (README table).
   * - R10-9
     - No case was found in which a row of the specification fails because
       of the raised top itself.
     - None
     - None.
     - Nothing to cover.

11. Review of the split transistor stage
========================================

The plan changed again with the loop bench's measures: the transistor stage
became a lock run and a step run side by side, whose difference is the step
response, the settling run runs to 0.05 ps a cycle, model_err_pct compares
cycles 1 to 20 against the transistor series' own rms, and the
characterisation runs its independent simulations side by side. A fresh
reviewer read the specification and the changed plan only and worked cases by
arithmetic; nothing was simulated in the review. Its reading of the plan's
text assumed the lock run lets go with the filter at vmid, which the plan's
wording allowed; the bench lets go from the settling run's end voltages,
moved while held until the ring is within 100 ppm of N fref. The table gives
each finding with its disposition in this tree. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11-1
     - A ring let go 0.5 to 1.5% off N fref leaves a phase tail of up to
       1.5 ns in the counted cycles, whose pump pulses make a 25 MHz spur of
       their own (-29 to -39 dBc), so the spur row could fail or pass
       falsely.
     - Serious
     - Let go near the lock voltage, and fail the bench when the tail at
       cycle 15 is large.
     - The held correction already brings the ring within 100 ppm (0.01%)
       before the let-go: held errors of -19 to +50 ppm at the corners
       (doc/runs/loop_measures.txt), two orders below the review's case. The
       failing test on the tail's size is not built (loop_tail_guard on
       signoff/pending).
   * - R11-2
     - The same tail would stretch the lock run to 72 to 122 periods under a
       tight settling test, longer than the single run it replaced.
     - Serious
     - Start as in R11-1, cap the lock run, record its length.
     - The lock run is capped at 60 cycles after the let-go and fails past
       it; its drift test was met at cycle 35 at every corner in the runs of
       doc/runs/loop_measures.txt.
   * - R11-3
     - static_phase_ps is extrapolated with the settling run's time constant;
       a 3 to 8% error in it moves a 1.5 ns tail's end value by 27 to 72 ps.
     - Moderate
     - Start as in R11-1; fit the time constant on the lock run as well.
     - With the held start the fitted tail is a few ps (fitted end value and
       counted mean differ by 0.4 to 2.8 ps, doc/runs/loop_measures.txt), so a
       5% error in tau moves it by well under 1 ps. A second fit on the lock
       run is not built.
   * - R11-4
     - A settling run to 0.05 ps a cycle takes 110 to 193 cycles and could
       become the chain if its cycles cost more than 23% of a transistor
       cycle.
     - Moderate
     - Record the settling run's CPU time beside the lock run's.
     - The settling run has a behavioural ring and divider: 193 to 218 CPU-s
       at 120 to 140 cycles (doc/runs/loop_measures.txt), against about 1800
       CPU-s for the transistor stage at ss, both runs together
       (doc/notes/loop-step-run-beside-lock-run.md).
   * - R11-5
     - Cycles 1 to 20 are less than one slow time constant, so a model with
       twice the filter capacitor reads 12.5 to 14.2% and passes, hiding
       about 0.5 dB of peaking.
     - Moderate
     - Compare the slow time constant fitted on the settling run with the
       model's, within 20%.
     - The two time constants are printed side by side at every corner
       (19.6 and 21.1 cycles at tt, 30.0 and 30.4 at ss, 14.2 and 14.2 at
       ff), but are not judged; the known-answer tests read 20.5% for half the
       capacitor and 12.5% for twice. Listed as model_err_integral on
       signoff/pending.
   * - R11-6
     - Nothing caps the ngspice runs across benches; 14 runs on 8 cores
       would slow the chain 3.2 times.
     - Moderate
     - One pool of slots across benches, the chain's runs first, and the
       peak count recorded.
     - SIGNOFF_JOBS and TUTRIN_CHARAC_JOBS both default to half the cores, so
       at most about eight runs go at once on this machine; a shared pool and
       the recorded peak are not built (ci_wall_time on signoff/pending).
   * - R11-7
     - With the ring let go far off, the step run's error never crosses zero,
       so the transistor response uses one pump branch and the model both.
     - Minor
     - Start near lock as in R11-1.
     - Covered by the held start of R11-1.
   * - R11-8
     - The reviewer found no fault in the gain test (1.5 and 0.67 times read
       29.6 to 42%), the 0.1 ps agreement before the step, the absence of a
       dead zone, element 0's alignment, a step 5 cycles after the let-go, the
       lock run covering the step run's cycles, two 10-cycle spur windows, or
       runs side by side changing a figure.
     - None
     - None.
     - Nothing to cover.
