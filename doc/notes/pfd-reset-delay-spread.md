# pfd: reset pulse over 400 ps at ss after output resizing

## 1. What was seen

Resizing the output inverters to align up with upb and dn with dnb also loaded the reset
gate. The aligned-input pulse width in a scratch deck of the detector and pump rose to
315 ps at tt and 423 ps at ss (125 C, 1.71 V), above the 400 ps limit.

## 2. Cause and fix

The reset loop runs through seven gate delays whose spread from ff to ss is about 1.7. A
faster loop (2 um clear and release devices, a stronger NAND) cut the width to 154 ps at ff,
now below 200 ps. The loop is therefore kept fast and about a third of the pulse is set by
an 8 kOhm res_high_po in the pull-up of rst, whose spread (about 1.65 with temperature) is
a little below that of the gates. bench/pfd.sp now gives 270, 365 and 212 ps at tt, ss
and ff. The margins are 9% at ss and 6% at ff, so any added load on rst must be checked.
