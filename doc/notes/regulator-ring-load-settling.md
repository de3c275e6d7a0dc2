# Slow settling with the ring as load

With 48 pF of compensation and a 0.9 kOhm zero resistor, bench/regulator.sp at tt held
the rail 9 mV low on every step, and only from 1.15 V (rail_min_v 1.15 V, rail_max_v
1.43 V). At ss the error was 12 to 15 mV and no step counted. A scratch transient with a
20 mV step (tr.sp) showed a tail with a time constant near 50 ns, and the start-up took
about 0.9 us because out1 slewed at 1.4 V/us into the compensation capacitor.

The ring is a much stiffer load than a resistor at the same current. A scratch run of
the ring from a fixed rail (ringg.sp, tt) gave 8.7, 12.0 and 14.3 mS at 1.0, 1.2 and
1.4 V for 1.5, 3.5 and 6.1 mA, four to six times I/V. The rail pole then sits near
15 MHz, the gain between the compensation zero and that pole stays small, and the part
of a step that passes through the integrator settles with the slow RC time constant.
The compensation capacitor was cut to 12 pF and the resistor lengthened to 1.4 kOhm,
and the loop was checked with loads whose small-signal conductance is four times I/V.
The bench now starts its staircase at 400 ns.

The compensation is now 24 pF and 0.53 kOhm, for the larger first stage of
regulator-noise-window-floor.md. bench/regulator.sp runs each set point from
its own operating point (regulator-bench-filter-lag.md).
