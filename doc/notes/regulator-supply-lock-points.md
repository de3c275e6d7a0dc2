# Supply testbench judged points the loop never holds

## What was seen

bench/supply.sp ran band 31 at a 1.0 V rail, band 16 at 1.2 V and band 0 at
1.4 V, which at ff are 289 and 692 MHz, and fitted the ripple from 420 ns on a
rail that had not settled. The design review (case R4-6) found that at ss and
-40 C it read 0.125% where a settled run gives 0.048%. vctrl came from an ideal source, and the cold window floor, where
the ring's Kvco/f is largest, was not run at all.

## Cause

The bench chose its points by the rail range, not by what the loop holds. The
loop holds the band that the binary search picks at vmid (0.667 of vdd) and
the rail at which that band makes N times 25 MHz.

## Fix

The bench is now a command bench (tutrin/supplybench.py). It sweeps all 32
bands at vmid, repeats the search from b4 down (a bit is kept while the band
counts at or below the target plus half a count), and finds the set point of
that band for N = 16 and 20 within 1% of the target by secant steps on ripple
runs. It also runs band 0 at 1.0 V, band 31 at 1.4 V and band 31 at the
window's floor (0.60 of vdd). vctrl reaches the regulator through the loop
filter's preset. Each run fits two ripple periods from 200 ns, and a point
whose rail moves by more than 1 mV between the halves of the fit is run again
200 ns later. period_dev_pct is the worst point, and the rail's own 10 MHz
ripple is printed for each point.

The fixed points now run before the lock points and give each lock point its
first set point. Band 31 at the floor, at vmid and at 1.4 V fixes a ring law
f = K (V - Vt)^a / V, and band 0 at 1.0 V and at vmid fixes its own threshold
with the same exponent. A band in between keeps at every rail the place
between the periods of bands 31 and 0 that it has at vmid, since the period is
linear in the bank capacitance. Secant steps
follow only when the first ripple run misses the target by more than 1%. At ff
both lock points now take one ripple run, where a fixed first guess of 2.0 per
volt for Kvco/f took three for N = 16 and two for N = 20.
