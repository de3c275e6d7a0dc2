# model_err_pct passed a loop with half again the gain

## What was seen

model_err_pct divided the rms difference of the two step responses over 10
cycles by the transistor series' largest value. That value is the 1 ns step
itself at element 0, which both series hold by construction. A linear edge
loop with the loop bench's plant at ss (R 11.36 kOhm, C 122.85 pF, C2
3.143 pF, Icp 13.47 uA, Kvco 0.801 GHz/V, N = 20, regulator pole 62.9 MHz)
read 14.8% at 0.67 times its loop gain and 15.4% at 1.5 times, and 2 to 4%
with C halved or doubled, so the 20% limit could not fail either.

## Cause

The step at element 0 is in the denominator and cancels in the difference,
and 10 cycles end before the overshoot (cycles 12 to 20 at ss), which is
where a change of gain or of C shows most.

## Fix

Element 0 is left out. The rms difference over cycles 1 to 20 is divided by
the transistor series' own rms over the same cycles, and fewer than 20
compared cycles are refused. The transistor run follows the step for 21
reference edges. With the edge model on a synthetic plant holding the values
above (tests/test_model.py), the table gives the new figure in both orders.

| Changed loop            | as the model       | as the transistor run   |
|--------------------------|--------------------|-------------------------|
| gain 1.5                 | 36.5%              | 46.8%                   |
| gain 0.67                | 40.3%              | 32.6%                   |
| gain 1.02                | 1.9%               | 1.9%                    |
| C 0.5                    | 20.5%              | 19.8%                   |
| C 2                      | 12.5%              | 12.6%                   |
