# ==============================================================================
# ringrc.py - drawn ring on both of Magic's extractions
# ==============================================================================
"""Usage: python3 -m tutrin.ringrc config c|rc OUT
       python3 -m tutrin.ringrc run RECORD [--folder DIR] [--jobs N]

`config` writes a configuration for the drawn ring from signoff/tutrin_ring.toml
without its planted fault and with bench/ring_band.sp added. `run` simulates
every point on both netlists and writes the record, failures included.
"""

import argparse
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tutrin.loopgain import WINDOW, LoopGainError, read_figures

SOURCE = Path("signoff/tutrin_ring.toml")
CONFIGS = {"c": Path("build/ring_c.toml"), "rc": Path("build/ring_rc.toml")}
NETLISTS = ("c", "rc")
BENCH = {"name": "ring_band", "deck": "bench/ring_band.sp", "minutes": 60}
CELL = "tutrin_ring"
DRAWING = ("layout", "build/gds/tutrin_ring.gds")

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ", re.M)
RAIL_TOLERANCE = 1e-4          # V, set rail against the deck's echo


class RingRcError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    temp: float
    band: int
    rail: object               # "top", "floor" or volts
    stop: float                # s


# Each stop leaves the two 16-period windows room for a resistive ring at 0.65
# of the capacitance-only ring's frequency. The bench rail point reads the same
# capacitance-only figure as ring_alone, whose 100 ns stop is too short for the
# resistive ring.
POINTS = (
    Point("bench_rail", "ss", 125, 31, 1.4,     120e-9),
    Point("top_hot",    "ss", 125, 31, "top",   130e-9),
    Point("top_cold",   "ss", -40, 31, "top",   130e-9),
    Point("floor_hot",  "ff", 125, 0,  "floor", 200e-9),
    Point("floor_cold", "ff", -40, 0,  "floor", 200e-9),
)


def corner_supplies(source=SOURCE):
    """Supply of each corner, from the limits file that the configuration includes."""
    data = _load(source)
    if "include" not in data:
        raise RingRcError(f"{source}: no included limits file")
    limits = _load(Path(data["include"]))
    supplies = {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}
    if not supplies:
        raise RingRcError(f"{data['include']}: no corners")
    return supplies


def rail_volts(point, supplies):
    if isinstance(point.rail, str):
        if point.corner not in supplies:
            raise RingRcError(f"corner {point.corner} is not in the limits file")
        share = {"floor": WINDOW[0], "top": WINDOW[1]}.get(point.rail)
        if share is None:
            raise RingRcError(f"unknown rail {point.rail!r}")
        return share * supplies[point.corner]
    return float(point.rail)


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RingRcError(f"{path}: {error}") from None


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    raise RingRcError(f"cannot write {value!r} as TOML")


def _table(values):
    width = max((len(key) for key in values), default=0)
    return [f"{key:<{width}} = {_value(item)}" for key, item in values.items()]


def dump(data):
    lines = []
    scalars = {key: item for key, item in data.items()
               if not isinstance(item, dict)
               and not (isinstance(item, list) and item and isinstance(item[0], dict))}
    lines += _table(scalars)
    for key, item in data.items():
        if isinstance(item, dict):
            lines += ["", f"[{key}]"] + _table(item)
        elif isinstance(item, list) and item and isinstance(item[0], dict):
            for entry in item:
                lines += ["", f"[[{key}]]"] + _table(entry)
    return "\n".join(lines) + "\n"


def make_config(source_text, parasitics):
    try:
        data = tomllib.loads(source_text)
    except tomllib.TOMLDecodeError as error:
        raise RingRcError(f"{SOURCE}: {error}") from None
    if parasitics not in NETLISTS:
        raise RingRcError(f"unknown extraction {parasitics!r}")
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1:
        raise RingRcError(f"{SOURCE}: no single [[cell]] named {CELL}")
    if "extracted" not in data.get("vars", {}):
        raise RingRcError(f"{SOURCE}: no extracted entry in [vars]")

    data.pop("fault", None)
    data["bench"] = [bench for bench in data.get("bench", []) if bench.get("name") != BENCH["name"]]
    data["bench"].append(dict(BENCH))

    # Both netlists run on the KLU solver. On the resistive netlist it is about
    # nine times faster, and the default solver read that netlist 0.9% faster
    # than KLU, but the same as KLU once the resistors over 10 MOhm (open for
    # any purpose here) were left out.
    spice = data.setdefault("spice", {})
    spice["options"] = " ".join(filter(None, [spice.get("options", ""), "klu"]))

    # Magic's own resistive netlist: an empty path makes signoff extract it
    if parasitics == "rc":
        cells[0]["parasitics"] = "rc"
        data["vars"]["extracted"] = ""

    head = (f"# generated by python3 -m tutrin.ringrc config {parasitics} from {SOURCE}; "
            "do not edit by hand\n")
    return head + dump(data)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def parse_log(text, point, rail):
    """Ring frequency (MHz) and mean rail (V) of one ring_band run log."""
    for line in text.splitlines():
        if line.startswith("ERROR:"):
            raise RingRcError(line.strip())
    try:
        figures = read_figures(text)
    except LoopGainError as error:
        raise RingRcError(str(error)) from None

    if not ANALYSIS.search(text):
        raise RingRcError("no analysis-time line, so the deck did not run to its end")
    for name in ("band", "rail_set_v", "f_ring_mhz", "rail_v"):
        if name not in figures:
            raise RingRcError(f"figure {name} is missing")
    if figures["band"] != point.band:
        raise RingRcError(f"ran band {figures['band']:g}, not {point.band}")
    if abs(figures["rail_set_v"] - rail) > RAIL_TOLERANCE:
        raise RingRcError(f"ran a {figures['rail_set_v']:g} V rail, not {rail:.4f} V")
    if figures["f_ring_mhz"] <= 0:
        raise RingRcError(f"frequency {figures['f_ring_mhz']:g} MHz")
    return figures["f_ring_mhz"], figures["rail_v"]


def read_run(folder, point, rail):
    logs = sorted(Path(folder).glob(f"spec/{BENCH['name']}/*/run.log"))
    if len(logs) != 1:
        raise RingRcError(f"{folder}: {len(logs)} ring_band run logs, expected one")
    try:
        text = logs[0].read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RingRcError(f"{logs[0]}: {error}") from None
    return parse_log(text, point, rail)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

@dataclass
class Result:
    mhz: float = None
    rail: float = None
    cpu_s: float = None
    error: str = None


def ratio(c_mhz, rc_mhz):
    """Resistive over capacitance-only frequency."""
    if c_mhz is None or rc_mhz is None:
        return None
    if not (c_mhz > 0 and rc_mhz > 0):
        raise RingRcError(f"frequencies {c_mhz} and {rc_mhz} MHz")
    return rc_mhz / c_mhz


COLUMNS = ("point", "corner", "temp_c", "band", "rail_v", "c_mhz", "rc_mhz", "rc_over_c",
           "c_cpu_s", "rc_cpu_s")


def record_lines(results, supplies, points=POINTS):
    """One row a point; a point without a figure on either netlist reads failed."""
    def number(value, form):
        return "failed" if value is None else format(value, form)

    def cpu(value):
        return "none" if value is None else f"{value:.0f}"

    rows, notes = [COLUMNS], []
    for point in points:
        c = results.get((point.name, "c")) or Result(error="not run")
        rc = results.get((point.name, "rc")) or Result(error="not run")
        rows.append((point.name, point.corner, f"{point.temp:g}", str(point.band),
                     f"{rail_volts(point, supplies):.4f}", number(c.mhz, ".2f"),
                     number(rc.mhz, ".2f"), number(ratio(c.mhz, rc.mhz), ".4f"),
                     cpu(c.cpu_s), cpu(rc.cpu_s)))
        for netlist, result in (("c", c), ("rc", rc)):
            if result.mhz is None:
                notes.append(f"# failed: {point.name} on {netlist}: {result.error}")
    widths = [max(len(row[column]) for row in rows) for column in range(len(COLUMNS))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in rows]
    return lines + notes, not notes


def provenance():
    def git(*args):
        done = subprocess.run(["git", *args], capture_output=True, text=True)
        if done.returncode != 0:
            raise RingRcError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    folder, gds = DRAWING
    drawn = git("log", "-1", "--format=%h", "--", folder)
    try:
        digest = hashlib.sha256(Path(gds).read_bytes()).hexdigest()[:16]
    except OSError as error:
        raise RingRcError(f"{gds}: {error}") from None
    return f"# commit {commit}, drawing of {folder}/ from commit {drawn}, {gds} sha256 {digest}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def command(point, netlist, rail, folder):
    return ["signoff", "sim", str(CONFIGS[netlist]), BENCH["name"], "--corner", point.corner,
            "-j", "1", "--out", str(folder), "--at", f"temp={point.temp:g}",
            "--at", f"band={point.band}", "--at", f"rail={rail:.4f}",
            "--at", f"stop={point.stop:g}"]


def simulate(point, netlist, rail, folder):
    """One run, with the CPU time of signoff and its ngspice child."""
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder.with_suffix(".log"), "w") as log:
        process = subprocess.Popen(command(point, netlist, rail, folder), stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result = Result(cpu_s=usage.ru_utime + usage.ru_stime)
    try:
        result.mhz, result.rail = read_run(folder, point, rail)
    except RingRcError as error:
        result.error = f"{error} (exit {process.returncode}, {folder.with_suffix('.log')})"
    return result


def run(record, folder, jobs):
    for path in CONFIGS.values():
        if not path.is_file():
            raise RingRcError(f"{path} is missing; make ring-rc writes it")
    supplies = corner_supplies()
    head = provenance()

    # resistive runs first, the bench rail point leading
    tasks = [(point, netlist) for netlist in ("rc", "c") for point in POINTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(point.name, netlist): pool.submit(
                       simulate, point, netlist, round(rail_volts(point, supplies), 4),
                       Path(folder) / f"{point.name}_{netlist}")
                   for point, netlist in tasks}
        results = {key: future.result() for key, future in futures.items()}

    lines, passed = record_lines(results, supplies)
    text = "\n".join([
        "# generated by make ring-rc (python3 -m tutrin.ringrc run); do not edit by hand",
        head,
        "# bench/ring_band.sp through signoff sim, one ngspice thread a run. c is Magic's",
        "# capacitance-only extraction with fingers merged, rc its resistive one. CPU",
        "# seconds are user and system time of signoff sim and its children.",
        *lines]) + "\n"
    Path(record).write_text(text)
    sys.stdout.write(text)
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tutrin.ringrc")
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config")
    config.add_argument("parasitics", choices=NETLISTS)
    config.add_argument("out")
    runs = commands.add_parser("run")
    runs.add_argument("record")
    runs.add_argument("--folder", default="build/runs/ring_rc")
    runs.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        if args.command == "config":
            text = make_config(SOURCE.read_text(), args.parasitics)
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(text)
            return 0
        return run(args.record, args.folder, args.jobs)
    except (RingRcError, OSError) as error:
        sys.stderr.write(f"ringrc: {error}\n")
        return 1


if __name__ == "__main__":
    sys.exit(main())
