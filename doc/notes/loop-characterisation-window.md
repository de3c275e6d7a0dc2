# Loop bench: characterisation stops at the window sweep

The loop bench characterises its corner at the corner's own temperature
before the loop runs. At tt and at ss the characterisation stopped in its
window comparator sweep (win_lo rising crossed 17 times at tt, win_hi 5 times
at ss, once expected) after 254 and 126 s of CPU. The bench then takes the
band from its own band scan at vmid and prints no model_err_pct, so the
model agreement row fails as not measured while the lock rows are judged.

Not fixed here: the window sweep and its check belong to the characterisation.
