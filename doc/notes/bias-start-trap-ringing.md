# Port current ringing in the start-up testbench

The first bias_start.sp run at ss, -40 C and 1.71 V reported a start-up time of 0.63 us
and a port current that crept from 5.7 to 6.6 uA over several microseconds. A rerun with
a 0.5 ns step showed the current alternating by about 1% from point to point. The
receiving diode node has almost no capacitance, so the trapezoidal rule rang on it at
the 2 to 30 ns steps that ngspice chose, and the current through the 0 V meter carried
the ringing.

The testbench now holds a 0.1 ns maximum step and places a 20 fF wire load on every port.
Start-up is taken as the last time any port is more than 5% from its final current,
which is 42 to 56 ns at tt, ss and ff (doc/runs/bias.txt). The crossings are
recorded in doc/runs/crossings.txt.
