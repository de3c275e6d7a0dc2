# Settling run: vctrl steps from the solver tolerance

With ngspice's default reltol (1e-3) the settling run at tt showed vctrl
stepping by about 20 uV every few hundred ns, each step followed by ten cycles
of phase recovery. The per-cycle mean of vctrl then drifted by up to 2.4 uV a
cycle either way and the settling test passed only after 100 cycles, by
chance. The steps lie well inside the default tolerance of 1.2 mV at a 1.2 V
node, so they are numerical.

Fix: the settling run uses reltol = 1e-4. The vctrl drift fell to 0.3 and
0.1 uV a cycle at cycles 40 and 60, the phase error moved smoothly, and the
run took 145 s of CPU instead of 220 s because it settled sooner.
