# cp bench: up and down compared at different rails

The first version of the rebuilt charge-pump testbench fed every static pump from one
regulator and compared up and down currents at equal vctrl by interpolation. The preset path
moves each filter by Icp times about 3.5 kOhm, so the two points compared sat at different
vreg, and the rail-following current read as 34% of mismatch. Each static pump now has its
own regulator on its own filter node, so vreg follows vctrl as in the loop, and up and down
are compared at equal vctrl and equal vreg.
