# Settling-run preset read on a rail still recovering

With the second cut's regulator the loop bench's settling run at ss started 165 mV off its
lock point and had not settled by cycle 120. The preset run reads the regulator's offset
with the pump off after 300 ns, and its operating point holds vreg with .ic, so the pass
device does not carry the behavioural ring's 4.2 mA when it is released. The rail fell from
1.29 to 0.89 V within 50 ns and was still at 1.19 V, rising about 1.5 mV/ns, at 300 ns,
while the input pair's gate capacitance pulled vctrl up by 20 mV. The offset read there was
the transient, not the regulator.

The preset run now goes on in 100 ns steps until the rail moves less than 0.5 mV between
two steps, up to 1.5 us, and fails past that. The settling run places the reference after
the same time. In the clean-clone run the rail had settled by 400 ns at every corner, the
offsets read +0.05 to +0.06 mV, and the settling runs passed their test at 80 to 100 cycles.
