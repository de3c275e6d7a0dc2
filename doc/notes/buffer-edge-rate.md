# Output buffer edges slower than 150 ps

The first cut of the buffer had a 12/6 um output inverter and a first stage of 2/1 um legs.
bench/buffer.sp at tt gave 217 ps rising and 147 ps falling edges on 200 fF, and the trim moved
the duty cycle only 3.1 to 3.5% each way. The first stage, which fights the cross-coupled pair,
took about 180 ps to swing and slowed the output inverter's input.

The output inverter is now 40/28 um, the first stage has 4.5/2 um fixed legs and 8/4 um trimmed
legs, and the cross-coupled pair is 5/4 um. The worst edge is 112 ps at tt, 136 ps at ss and
94 ps at ff, including both ends of the trim, and the trim range grew to 6 to 9.8% each way. The
nfet was sized so that the duty cycle at 50% in sits within 0.7% of 50 at every corner.
