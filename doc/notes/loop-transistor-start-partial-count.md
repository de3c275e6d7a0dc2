# Transistor run: the divider's partial first count

The transistor run placed the reference's first edge on the divider's first
edge after the ring's release and ran the reference at its period from there.
That first div edge ends a partial count from the counter's power-up state,
and the first full count of the starting ring does not take one reference
period: at tt (signoff sim of the loop bench) the second div edge came 37.6 ns
after the first, so the divided phase error swung to -2.37 ns in the first
cycle (+1.76 ns at ff) and was still recovering over the ten run-in cycles.
The static phase read over the counted cycles was then a point on that
recovery: 20 ps at tt and 239 ps at ff in one run, 246 and 220 ps in another.

Fix: two short runs find the first two div edges after the release (the
second with a reference edge already placed on the first, so that the PFD
does not hold DN meanwhile). The transistor run places one reference edge on
the first div edge and runs the reference at its period from the second, both
less the settling run's static phase. That first edge comes from a PWL source
in series with the reference's pulse train, so that the phase step still alters
the train alone. The run-in went from ten cycles to five.

Result (signoff sim of the loop bench at each corner, schematic): the phase
error settles within four cycles to -260 ps at tt, -30 to -50 ps at ss and
-45 ps at ff, and stays there; count errors -0.018, -0.024 and -0.010 cycle;
model_err_pct 4.9, 4.5 and 2.7%. The tt static phase of about 257 ps is now a
steady figure, and is listed open as a stretch row: the settling run, with the
ring and divider behavioural, reads 9 ps at tt.

The two short runs are gone since the transistor run holds its filter while the reference
is placed (doc/notes/loop-transistor-held-start.md); the divider's partial first count then
lands on the held filter.
