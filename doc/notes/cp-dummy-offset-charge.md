# cp: idle dummy offset set the charge per aligned cycle

## 1. What was seen

With the pump current raised to 4 to 20 uA, the charge per aligned cycle at tt stayed at
-0.32 to -0.47 fC (bench/cp.sp, schematic). Half-size switches on vctrl driven in antiphase
changed it by less than 0.07 fC, and in the wrong direction (scratch runs at 1.2 V).

## 2. Cause and fix

Between pulses both sources are steered to the dummy node, which the buffer held 12 to
20 mV below vctrl. The source and sink drains (about 20 fF together) sat at that level, and
each pulse connected them to vctrl, which took their difference as charge. XMB5, the
buffer's output device, was widened from 12 to 24 um, which moves the idle dummy to within
6 mV of vctrl at tt and ss and 11 mV at ff over vctrl 1.0 to 1.4 V (scratch DC runs).
The charge at tt is now -0.11 to +0.07 fC over vctrl 1.0 to 1.4 V, and within 0.38 fC at ss
and ff (make dr5). The charge-cancelling switches were removed.
