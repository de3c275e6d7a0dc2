# Loop bench CPU time

The whole transistor loop bench runs tutrin_top with every block as
transistors: the open-loop band and vctrl scans, then 100 closed-loop reference
cycles (about 4.1 us) with a 40 ps step limit. It prints its own CPU time as
cpu_s, the bench process and its ngspice runs together. The loop deck of these
runs set device bypass, and other single-thread simulations shared the 8-core
machine with each of them.

The table gives the cpu_s figures that were kept. The clean-clone column is the
run whose figures the README gives. The dr3 column is `make dr3`, recorded in
doc/runs/dr3_preset_offset.txt, with both presets moved by +5 and -5 mV.

| Corner | N | cpu_s, design runs | cpu_s, clean-clone .ci/run | cpu_s, make dr3 |
|---|---|---|---|---|
| tt | 20 | 2085 | 1984 | |
| ss | 20 | 2030 | 1858 | 1894 and 1912 |
| ff | 16 | 2243 | 2077 | |

Every run took more than the 30 minutes (1800 s) a corner past which the
specification asks for its two-run form. The clean-clone `make test` took
about 47 minutes and 153 CPU-minutes in all, as `times` in .ci/run printed it.

Device bypass bought none of this time. Over the same 250 ns with the pump
off, the loop deck took the same CPU time with bypass on and off, and vctrl
wandered by 0.45 to 0.49 mV with it on against 5 to 9 uV with it off, so it is
being taken out of the deck. The two-run form (a settling run with a
behavioural oscillator and dividers fitted at the corner, and ten reference
cycles on transistors started in lock) is being built. Until it lands, the whole transistor loop runs at
every corner, and the item stays on the pending list.
