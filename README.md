# Tutrin

Tutrin is the transmit clock IP of a serial-link chip on SKY130. It is an
integer-N, supply-regulated ring PLL that makes 400 to 500 MHz from a 25 MHz
reference for a half-rate serializer at 0.8 to 1.0 Gb/s per lane. A five-bit
capacitor bank places the ring in one of 32 bands, the loop holds it on a
regulated rail of 1.0 to 1.4 V, and the charge pump's current follows a replica
of that rail so that the loop gain stays nearly constant over corners, bands and
N. Band calibration, temperature tracking and a duty-cycle corrector complete
the design. The design is described in the datasheet (doc/datasheet.rst).

## 1. Block diagram

```
                   +------------------------------------------------------------+
 ref ---> PFD ==> CP ---> vctrl ---> REGULATOR ---> vreg ---> RING + BANK ==> LVSHIFT ==> BUFFER ==> clk_p, clk_n
           ^       ^ vreg   |            ^                 |      ^ b[4:0]      |
           |                LPF (preset to vmid)           |      | hold        |
           |                                               +--> WINDOW --> win_hi, win_lo, vmid
          div <-- COUNTER <-- mc/pclk --> PRESCALER <== LVSHIFT <== ring phase 0
                    ^ s[2:0]                | pclk
 control logic (reference clock): sequencer, band search, lock detect, tracker, registers
```

## 2. Results

The table lists every row of the specification with its limit, the best value
measured so far, where it was measured and the run that made it. Figures from
transistors come from the schematics with junction areas and estimated wire
loads; no layout is extracted yet. Rows not yet met or not yet built are listed
in `signoff/pending` with their reasons.

RESULTS_TABLE

## 3. Use

Two commands set up and check the design on a fresh machine:

| Command | What it does |
|---|---|
| `make lock` | The main job: the whole transistor loop at typical, N = 20, printing its lock figures and writing doc/figures/lock_tt.png |
| `make test` | Builds everything, runs `signoff run` on every configuration in `signoff/`, the pytest tests, and prints `signoff/pending` |

`.ci/run` installs the Python packages into `.venv` in the clone and runs
`make test`. Further recorded runs outside CI are `make runs` (design-review
covering runs) and `make tuning` (tuning curves).

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45, Python 3.11 with venv, make, and the SKY130 PDK under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is printed by `make test`.

## 4. Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | One SPICE cell a block, and tutrin_top.spice joining them |
| bench/ | ngspice testbenches, signoff decks and standalone decks |
| tutrin/ | Loop bench, measurements, plots (Python) |
| signoff/ | Configuration, the locked limits copy and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs |
| doc/ | Datasheet, design review, design notes, recorded runs, figures |
