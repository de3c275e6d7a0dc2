# Transistor run: pump start disturbs the first cycles

The first transistor run at tt (every block as transistors, started in lock)
counted the first ten cycles right but read 255 ps of static phase. vctrl
was steady within 0.3 mV until the first comparison after the pump was
enabled, then rose by 3.9 mV within 20 ns. The divided phase error had swung
to -435 ps four cycles later and was still recovering when the phase step
came. The pump's replica and matching amplifier start with en_cp, so the
first pulses after enable carry a large up and down mismatch.

Fix: the transistor run keeps the pump on for six lead cycles before the ten
counted cycles, and static_phase_ps, power_mw and the count are taken over
those ten. In the real sequence the pump is enabled at preset release, where
this disturbance is part of acquisition.
