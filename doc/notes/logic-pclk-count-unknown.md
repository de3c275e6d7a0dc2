# Logic bench: prescaler count unknown after the first reset

## What was seen

In the first run of the cocotb cases, the cold start at N = 16 kept every
search bit and ended at band 31 with no lock, while N = 17 to 20 locked. N = 16
was the first case of the run.

## Cause

The harness held reset high from time zero, so the asynchronous reset of the
Gray counter saw no rising edge. pclk is still while the ring is held, so the
counter in the pclk domain was never reset and stayed unknown. Every count
compared as false, and the search kept each bit. Later cases raised reset from
low and were reset properly. In silicon the reset acts on its level.

## Fix

The harness starts with reset low and raises it, so the asynchronous reset
acts as it does on the chip. The Icarus reset test now keeps pclk still during
reset, as the held ring does, and still finds no unknown output.
