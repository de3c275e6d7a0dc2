# Ring bench read one band 5% slow at ss, -40 C

## What was seen

The ring bench at ss, -40 C (signoff sim, schematic with the enlarged bank)
printed steps of -1.56% from band 29 to 30 and 9.29% from band 30 to 31 at the
1.0 V rail, so band_step read 9.29%. The two periods of band 30's window were
11.25 and 10.17 ns, where the neighbouring windows had two equal periods.

## Cause

The same deck run again with the waveform written out showed band 30 running
at a steady 10.17 ns period. The window's first measured rise was placed at
3987.70 ns, 1 ns before the measure's td (3988.69 ns), while the real edge came
at 3988.77 ns, within one time step after td. The second and third rises were
correct, so the circuit was not at fault. Runs of the deck without signoff's
start-up settings, or with switch widths 1% different, put the edges elsewhere
and did not show it.

## Fix

Each window's measure starts 1.5 band-0 periods into the window and skips the
first rise after td, so the two periods are taken between the second and the
fourth rise. bench/ring_window.sp skips the first rise in the same way.
