# Transistor run: pump start disturbs the first cycles

The first transistor run at tt (every block as transistors, started in lock)
counted the first ten cycles right but read 255 ps of static phase. vctrl
was steady within 0.3 mV until the first comparison after the pump was
enabled, then rose by 3.9 mV within 20 ns, and by 7 mV at ss. The divided
phase error swung to -435 ps at tt and -1.09 ns at ss and was still
recovering when the phase step came. The pump's replica and matching
amplifier start with en_cp, so the first pulses after enable carry a large
up and down mismatch.

Fix: the pump is on from the operating point. The PFD would then hold DN
from the first div edge until a reference edge came, so a first run with the
reference idle finds the first div edge after the ring's release, and the
transistor run repeats it with the reference's first edge placed there. Run-in
cycles (six in the ss run below, ten since) come before the ten counted
cycles. At ss the phase error then
stayed within -500 ps, from the rail's release transient (vreg 15 mV high at
the first div edge), and the static phase read 117 ps over the counted
cycles, against 20 ps in the settling run. The release transient is still
in that figure.

At tt the first div edge came 0.8 ns after the release, a partial count from
the divider's power-up state, and the next one a full count of the starting
ring later. The reference, aligned to the first, then met the second 2.2 ns
late, and with four run-in cycles the counted cycles read -0.89 (count check
failed). The run-in was raised to ten cycles. A reference that follows each
div edge while the rail settles was tried once at tt and failed: vctrl fell
by 53 mV during the followed edges, for a reason not found.
