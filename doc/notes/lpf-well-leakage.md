# Released preset switch leaking through the p-channel well

The cell has no vdd pin, so the first switch PMOS had its well on vmid. With the preset released,
vctrl at 1.4 V and vmid at 1.14 V, the drain junction of the 20 um PMOS was forward biased by
0.26 V. An operating-point run at ff, 1.71 V and 125 C (scratch deck with both filter nodes
forced) gave 46 nA out of the filter, above the 25 nA that the static phase error allows.

Each p-channel side is now two devices in series whose shared well floats on their middle node.
A forward-biased junction can then only drain through the reverse-biased one, so the leakage
falls to junction level. bench/preset.sp gives 0.66 nA at ff, 1.71 V, 125 C and 0.32 nA at ss,
125 C with vctrl at 1.4 V, and below 0.2 nA with vctrl at 1.0 V. The floating well's junction to
the substrate is not in the device model.
