# Characterisation: unequal half periods of the extracted ring

The model bench's characterisation stopped at ss, 125 C on the first
extracted ring without a fixed MIM: band 31 left 0.29% rms about its rail fit,
against 0.2%. The same failure came at tt and ff, 125 C (0.22%).

Cause: the characterisation read the ring's frequency from every half period
of p0 - n0, on the assumption that both halves are equal. In the extracted
ring they differ at band 31, so the half-period frequencies alternated about
the fit. At ss, 125 C, band 31 p0 - n0 was high for 50.124% of the period, so
the halves are 0.25% apart, and the difference comes from the hold pair of
that ring, 12 low-threshold fingers on n0 against 8 on p0 (the plan review,
R8-10). This note first gave about 0.6%. The schematic's band 31 residuals of
0.12 to 0.18% (clean-clone run of 7171763) already held part of this.

Fix: each sample is now a whole period, from one crossing to the next of the
same direction, one starting at every crossing, paired with the mean rail
over it. Read again from the same waveforms, the residuals fell to 0.041%
(ss, 125 C, band 31), 0.053% (ff and tt, 125 C, band 31) and 0.034% (tt,
-40 C, band 31). The pairing error doubles with the period's rail change and
stayed within its 0.5% at every sample kept; at ss, -40 C two more periods
near 1.0 V are left out, which is below the window there.

The ISF fit uses both crossings as well. In a synthetic kick test (2 ns
period, 1.6 ps kicks) with halves of 0.497 and 0.503 of the period, the old
fit read -0.16 to 2.16 times the true sensitivity, kick by kick. The fit now
carries a term that changes sign from edge to edge, and reads the test's
sensitivity exactly.
