# Loop bench: vctrl disturbed at ring release

At ss the open-loop check of the loop bench did not converge in four runs: the
frequency counted from 170 to 260 ns moved by 6.7 MHz for a 2.6 mV change of
the preset, while the ring's gain there is 0.73 GHz/V. Releasing the ring
steps the regulator's load by about 4 mA. The rail overshoots by up to 90 mV,
and the regulator's input pair couples part of that into vctrl (2.8 pF to
ground there), which then wanders by up to 4 mV before the counting window.

Fix: the open-loop check predicts the locked vctrl from the frequency and the
mean vctrl over the counting window, and stops when the preset lies within
2 mV of that prediction. In the ss runs the prediction stayed within 0.5 mV
over four different presets. The closed loop then takes up the same
disturbance as part of its start.
