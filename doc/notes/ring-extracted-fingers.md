# Extracted ring: one device a finger

The first extraction of the drawn ring gave 471 transistors where the
schematic has 160, because Magic writes every finger as a device of its own.
The ring bench at ss then took 890 s of one thread for its two temperatures,
against 241 s on the schematic, and the whole sign-off run would have passed
its CPU budget.

Fix: the benches simulate Magic's netlist with the fingers of each transistor
merged (`python3 -m tutrin.fingers`, run by `make build`). Fingers that share
gate, body, model, length and width and join the same two nets become one
device with nf fingers, the summed width and the summed drain and source
geometry. Every parasitic capacitor of Magic's netlist is kept. signoff's pex
check holds the merged netlist to the schematic.

The ring_alone bench (signoff run signoff/tutrin_ring.toml, layout with the
70 fF fixed MIM) read the same band-31 frequency within 0.23% on both
netlists, and took 19 s of wall time with three runs at a time against 100 s:

| Corner, temperature | Magic's netlist (MHz) | Fingers merged (MHz) |
|---|---|---|
| tt, -40 C  | 787.47 | 787.64 |
| tt, 125 C  | 680.07 | 680.49 |
| ss, -40 C  | 666.65 | 668.18 |
| ss, 125 C  | 586.14 | 587.43 |
| ff, -40 C  | 931.83 | 930.78 |
| ff, 125 C  | 792.15 | 791.64 |
