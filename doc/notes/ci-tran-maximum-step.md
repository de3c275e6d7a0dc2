# Maximum time step of every transient

Three deck transients gave no maximum step and so took ngspice's default, the smaller of the
print step and (tstop - tstart)/50. Each now states that default, which equals its print step.

The changed lines are listed in the following table.

| Deck | Before | After |
|---|---|---|
| cp.sp | tran 10p 290n 40n | tran 10p 290n 40n 10p |
| pfd.sp | tran 10p 370n | tran 10p 370n 0 10p |
| loop_behavioural.sp | .tran 40p 6u uic | .tran 40p 6u 0 40p uic |

Every other transient of the bench decks, of the characterisation and of the supply bench
already gave a maximum step, and the resistive-ring loop bench builds no transient of its own.

Each changed deck was run once at tt with bench/run_deck.py on commit cc61f4f, and once before
the change on 2f87a53. Every printed figure of the three decks is equal to all its digits, and
the behavioural loop's waveform file is equal byte for byte. The cp deck took 227 CPU-s after
the change against 140 before, on a machine with other simulations running (load average 4 to
6). Its log is the same apart from the times.
