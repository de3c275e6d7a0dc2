# Divider delay not resolved at tt

The model bench at tt failed in a clean-clone run with "edge delay needs windows whose periods
differ by 20% or more", and the loop bench fell back on its own band scan. The divider delay
is taken from the bank run's band windows, 20 ns each, and only the windows that hold a
divider edge count. With the regulator's new first stage, the divider edges fell in the band
30, 29, 23 and 15 windows only, whose periods differ by 5% (1.859 to 1.954 ns).

The 20% rule was stricter than the measurement needs. The remainders of those four edges
agree within 6 ps (598 to 604 ps), while one more whole period would spread them by 95 ps.
The delay is now accepted when every other count of whole periods fits at least four times
worse than the best, and by at least 2% of a period, beside the 5% tolerance on the best
fit. The same run then gives 602 ps, against 605 ps from the model bench. Equal periods, a
1% spread and a drifting delay still fail in tests/test_characterise.py.
