# Phase margin lost to the fold and mirror nodes

After the tail current was raised to 120 uA for noise, the loop crossed over at 89 MHz
with 18 degrees of phase margin (scratch deck ac.sp, tt, 27 C, 1.8 V, 1.2 V, 4 mA).
A stage-by-stage breakdown showed 33 degrees of extra lag at 40 MHz from the n-channel
mirror node (W = L = 4 um, pole near 60 MHz) and 12 degrees from the fold nodes. The
gate node of the pass device added only 7 degrees there.

The mirror is now W = L = 3 um, the zero resistor was shortened to bring the crossover
down, and the rail capacitor was doubled to 100 pF, so that the supply gain at 10 MHz
does not depend on the highest crossover alone.
