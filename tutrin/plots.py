# ==============================================================================
# plots.py - datasheet figures from bench runs
# ==============================================================================
"""Usage:
    python3 -m tutrin.plots lock RUN_FOLDER OUT.png
    python3 -m tutrin.plots tuning RING_BENCH_FOLDER OUT.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tutrin import loopbench, measure  # noqa: E402

T_REF = 40e-9


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def run_wave(folder, names):
    deck = (folder / "run.sp").read_text()
    found = re.search(r"^Vdd vdd(?:_board)? 0 (\S+)", deck, re.M)
    if not found:
        raise SystemExit(f"plots: no supply line in {folder / 'run.sp'}")
    vdd = float(found.group(1))
    time, columns = loopbench.read_wave(folder / "wave.txt", names)
    ref = measure.crossings(time, columns["v(ref)"], vdd / 2)
    div = measure.crossings(time, columns["v(div)"], vdd / 2)
    return time, columns, ref, measure.phase_errors(ref, div, T_REF)


def lock(folder, out):
    folder = Path(folder)
    settling = run_wave(folder / "settling", loopbench.VECTORS_LOOP)
    transistor = run_wave(folder / "transistor", loopbench.VECTORS_TOP)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.6))
    time, columns, ref, errors = settling
    top.plot(ref * 1e6, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("divided phase error (ps)")
    top.axvspan(ref[-20] * 1e6, ref[-1] * 1e6, color="0.9")
    top.grid(True, alpha=0.4)
    top.set_title(f"Settling run at {folder.name}: ring and divider behavioural, other blocks "
                  "schematic; shaded: last 20 cycles", fontsize=8)

    step = max(1, time.size // 20000)
    for name, label in (("v(vctrl)", "vctrl"), ("v(xlpf.rc)", "filter R-C node"),
                        ("v(vreg)", "vreg")):
        middle.plot(time[::step] * 1e6, columns[name][::step] * 1e3, label=label)
    centre = float(np.median(columns["v(vctrl)"])) * 1e3
    middle.set_ylim(centre - 20, centre + 30)
    middle.set_xlabel("time (us)")
    middle.set_ylabel("mV")
    middle.legend(loc="upper right", fontsize=7)
    middle.grid(True, alpha=0.4)

    # Before the let-go the filter is held and the reference is still being
    # placed, so only the closed loop is drawn.
    log = (folder / "command.log").read_text()
    found = re.search(r"filter let go at ([0-9.]+) ns", log)
    if not found:
        raise SystemExit(f"plots: no let-go time in {folder / 'command.log'}")
    closed = float(found.group(1)) * 1e-9
    time, columns, ref, errors = transistor
    keep = ref > closed
    bottom.plot(ref[keep] * 1e9, errors[keep] * 1e12, ".-", markersize=4)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("divided phase error (ps)")
    bottom.grid(True, alpha=0.4)
    bottom.set_title(f"Transistor run at {folder.name}: every block schematic, from the let-go, "
                     f"reference delayed by {loopbench.PHASE_STEP * 1e12:.0f} ps", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def tuning(folder, out):
    folder = Path(folder)
    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    found = False
    for run in sorted(folder.iterdir()):
        table = run / "tuning.txt"
        if not table.is_file():
            continue
        data = np.loadtxt(table, ndmin=2)
        for rail, style in ((1.0, "v-"), (1.4, "^-")):
            rows = data[np.isclose(data[:, 1], rail)]
            if rows.size:
                corner = run.name.replace("_temp_", ", ") + " C"
                axis.plot(rows[:, 0], rows[:, 2], style, markersize=3,
                          label=f"{corner}, {rail:.1f} V rail")
                found = True
    if not found:
        raise SystemExit(f"plots: no tuning.txt under {folder}")
    axis.axhspan(400, 500, color="0.9")
    axis.set_xlabel("band")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("Ring tuning by band at the rail ends (ring bench, schematic)", fontsize=9)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("lock", "tuning"):
        sys.stderr.write(__doc__)
        return 2
    {"lock": lock, "tuning": tuning}[argv[0]](argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
