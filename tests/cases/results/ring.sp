Ring bench of the results test case
.include ../../../spice/tutrin_ring.spice
.include ../../../spice/tutrin_lvshift.spice
.end
