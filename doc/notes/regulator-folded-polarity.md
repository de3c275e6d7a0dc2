# Folded input stage latched at a 0 V rail

The first operating point of the folded-cascode regulator (scratch deck ac.sp, tt, 27 C,
1.8 V, 1.2 V set point, 4 mA load) left vreg at 0 V and out1 at 0 V. The vreg input of
the pair drained into the fold on the mirror-diode side, so a low rail raised the current
taken from the out1 side and pulled out1 down. The loop was positive and latched off.

The pair drains were exchanged. XMN1 (vreg) now folds into the out1 side through XMP6
and XMN2 (vctrl) into the diode side through XMP5, and the same case settles within
0.1 mV of its set point.
