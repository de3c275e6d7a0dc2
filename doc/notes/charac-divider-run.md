# Divider delay in a run of its own

The characterisation took the divider delay from the ring run at the corner's temperature,
which then carried the counter and the PFD through both rail ramps. The two blocks doubled
that run's CPU time: the tt deck of the clean-clone run of 6a58973 took 225 CPU-s as it was
and 107 CPU-s with the counter and PFD taken out, run side by side on this machine. That run
is made by the model bench, the loop bench and the model fault, seven times in a CI run.

The delay now comes from a run of its own: the ring, its four shifters, the prescaler, the
counter (N = 16) and the PFD, with the rail held at vmid by an ideal source, 75 ns in band 31
and 75 ns in band 0. It takes 30 to 50 CPU-s (three runs at once on this machine), so each
characterisation saves about 70 CPU-s.

The delay moves because the old windows sat at the bank run's rail, about 1.19 V at every
corner, and the new run holds the rail at vmid. Runs of the new deck on the netlists of the
6a58973 run read 609 ps at tt (605 before), 814 ps at ss (795) and 459 ps at ff (474). A
lower rail slows the ring's edges and the shifter, so the delay rises at ss, where vmid is
1.141 V, and falls at ff (1.259 V). Band 31 reads 807 ps and band 0 826 ps at ss. A model
bench run at tt (signoff sim, schematic) gave bandwidth, peaking, jitter and ramp figures
within 0.01% of those of the 6a58973 run.
