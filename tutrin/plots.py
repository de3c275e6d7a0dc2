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

from tutrin import measure  # noqa: E402

T_REF = 40e-9


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def lock(folder, out):
    folder = Path(folder)
    names = ["v(ref)", "v(div)", "v(vctrl)", "v(vreg)", "v(xdut.xlpf.rc)"]
    time, columns = measure.read_wrdata(folder / "closed" / "wave.txt", names)
    vdd = float(re.search(r"^Vdd vdd 0 (\S+)", (folder / "closed" / "run.sp").read_text(),
                          re.M).group(1))
    ref = measure.crossings(time, columns["v(ref)"], vdd / 2)
    div = measure.crossings(time, columns["v(div)"], vdd / 2)
    errors = measure.phase_errors(ref, div, T_REF)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.plot(ref * 1e6, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("divided phase error (ps)")
    top.set_ylim(errors.min() * 1e12 - 80, errors.max() * 1e12 + 80)
    top.axvspan(ref[-20] * 1e6, ref[-1] * 1e6, color="0.9")
    top.grid(True, alpha=0.4)
    step = max(1, time.size // 20000)
    bottom.plot(time[::step] * 1e6, columns["v(vctrl)"][::step] * 1e3, label="vctrl")
    bottom.plot(time[::step] * 1e6, columns["v(xdut.xlpf.rc)"][::step] * 1e3, label="filter R-C node")
    bottom.plot(time[::step] * 1e6, columns["v(vreg)"][::step] * 1e3, label="vreg", alpha=0.6)
    centre = float(np.median(columns["v(vctrl)"])) * 1e3
    bottom.set_ylim(centre - 40, centre + 40)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("mV")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, alpha=0.4)
    top.set_title(f"Transistor loop at {folder.name}, loop bench, schematic; shaded: last 20 cycles",
                  fontsize=9)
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
