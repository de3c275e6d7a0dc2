# Ring layout: drain-to-source strip coupling

The first drawn ring (layout/tutrin_ring.py) carried met1 up the full height of every
contacted source and drain strip, as well as li1. Magic's extraction
(`signoff extract signoff/tutrin_ring.toml`) then gave 107 to 125 fF of wiring
capacitance on each ring node, about half of it to vreg. Most of that was sidewall
coupling between neighbouring drain and source strips of the pull-ups. A test pair of
10 um lines extracted at 0.10 fF/um for met1 at 0.18 um spacing and 0.06 fF/um for
li1 at 0.27 um, and each drain strip of a 6 um finger has two source neighbours.

Each strip now keeps its licons and li1 over the whole finger, but its mcons and met1
cover only the band where it meets its own met2 (drains low in the finger, sources
high), so drain and source met1 never run side by side. The li1 that carries current
to the met1 is at most 4.4 um long, which adds a few ohms to a strip that serves two
fingers of about 2 kOhm each. The same split is used on the hold devices. The wiring
capacitance on the ring nodes fell to 82.5 to 95.4 fF, of which about 22.5 fF is
Magic's met4-to-met3 overlap inside the bank capacitors (below).

Magic counts the met4 top-plate connection over each MIM against the met3 bottom
plate at 0.084 fF/um2, although the capm plate lies between them. On a bank tap this
appears as a capacitor from the ring node to the tap's switch node, about 4% of the
MIM. It is left in the extracted netlist as it stands.
