# Model: the temperature ramp makes no band step

On the plants characterised at tt, ss and ff, the ramp from -40 to 125 C and
back, at N = 16 and 20 with the control logic's tracker, made no band step
and gave 0.02 to 0.04 ns of peak divided phase error. The locked VREG of a
fixed band moves by 40 mV or less over the whole range (tt, N = 16, band 12:
1.198 V at -40 C, 1.165 V at 125 C), because the ring near 1.2 V is close to
its zero temperature coefficient, so VREG never leaves the window. At ss and
N = 20 band 31 is held with VREG at 1.28 to 1.29 V, above the window's top,
and at ff and N = 16 band 0 is held at 1.10 to 1.14 V, at and below its
floor.

The ramp rows therefore do not exercise a band step on these plants. The
band-step response is covered by the model's tests on a synthetic ring whose
bands drift with temperature, where the peak matches the second-order
frequency-step response within 3%. The figures now print ramp_band_steps, so
that a plant on which the tracker does step is seen as such.
