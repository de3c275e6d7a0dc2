# ==============================================================================
# cputime.py - CPU time of each bench in a signoff run
# ==============================================================================
"""Usage: python3 -m tutrin.cputime build/signoff/NAME

Lists the seconds of every bench run under the run folder, planted-fault
runs included, with a total a bench and for the whole run. A command bench
gives its own cpu_s figure. A deck run gives the wall time from the creation
of its run.log to the last write, which bounds the CPU time of its one
ngspice thread from above.
"""

import re
import subprocess
import sys
from pathlib import Path

# ngspice's `rusage time` line counts only the analysis since the last reset
# (13 s of the divider deck's 134 s of CPU at tt), so it only shows that the
# deck ran to its end.
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
FIGURE = re.compile(r"^cpu_s = (\S+)\s*$", re.M)


class CpuTimeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# One run folder
# ------------------------------------------------------------------------------

def _last_number(pattern, path, what):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CpuTimeError(f"{path}: unreadable ({error})") from None
    found = pattern.findall(text)
    if not found:
        raise CpuTimeError(f"{path}: no {what} line")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise CpuTimeError(f"{path}: {what} {found[-1]!r} is not a number") from None
    if not seconds >= 0 or seconds == float("inf"):
        raise CpuTimeError(f"{path}: {what} {found[-1]!r} is not a time")
    return seconds


def created(path):
    """Creation time of a file, which signoff makes as its tool starts."""
    # run.log.cmd is written before the run waits for a free core, so it
    # cannot serve as the start
    try:
        done = subprocess.run(["stat", "-c", "%.9W", str(path)], capture_output=True,
                              text=True, check=True)
        seconds = float(done.stdout)
    except (OSError, subprocess.CalledProcessError, ValueError) as error:
        raise CpuTimeError(f"{path}: no creation time ({error})") from None
    if seconds <= 0:
        raise CpuTimeError(f"{path}: the file system keeps no creation time")
    return seconds


def run_seconds(folder):
    """Seconds of one run and where they were read."""
    folder = Path(folder)
    command = folder / "command.log"
    deck = folder / "run.log"
    if command.is_file():
        # the command's own figure counts its ngspice children too
        return _last_number(FIGURE, command, "cpu_s"), "cpu_s figure"
    if deck.is_file():
        _last_number(ANALYSIS, deck, "'Total analysis time'")
        seconds = deck.stat().st_mtime - created(deck)
        if seconds < 0:
            raise CpuTimeError(f"{deck}: last written before it was created")
        return seconds, "wall, one thread"
    raise CpuTimeError(f"{folder}: no run.log or command.log")


# ------------------------------------------------------------------------------
# A whole signoff run
# ------------------------------------------------------------------------------

def bench_runs(run):
    """(scope, bench, point, seconds, source) for every bench run under the run folder."""
    run = Path(run)
    spec_folders = sorted(path for path in run.rglob("spec") if path.is_dir())
    if not spec_folders:
        raise CpuTimeError(f"no bench runs under {run}")
    found = []
    for spec in spec_folders:
        scope = spec.parent.relative_to(run).as_posix()
        benches = sorted(path for path in spec.iterdir() if path.is_dir())
        for bench in benches:
            points = sorted(path for path in bench.iterdir() if path.is_dir())
            if not points:
                raise CpuTimeError(f"{bench}: no runs")
            for point in points:
                seconds, source = run_seconds(point)
                found.append((scope if scope != "." else "", bench.name, point.name,
                              seconds, source))
    if not found:
        raise CpuTimeError(f"no bench runs under {run}")
    return found


def totals(found):
    """Seconds a bench (a planted fault's runs under their own name) and in all."""
    by_bench = {}
    for scope, bench, _, seconds, _ in found:
        key = f"{bench} ({scope})" if scope else bench
        by_bench[key] = by_bench.get(key, 0.0) + seconds
    return by_bench, sum(by_bench.values())


def report(run):
    found = bench_runs(run)
    by_bench, whole = totals(found)
    lines = [f"{'bench':<40} {'run':<24} {'seconds':>9}  from"]
    for scope, bench, point, seconds, source in found:
        name = f"{bench} ({scope})" if scope else bench
        lines.append(f"{name:<40} {point:<24} {seconds:>9.1f}  {source}")
    lines.append("")
    for name, seconds in by_bench.items():
        lines.append(f"{name:<40} {'all runs':<24} {seconds:>9.1f}")
    lines.append(f"{'whole run':<40} {'':<24} {whole:>9.1f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        sys.stderr.write(__doc__)
        return 2
    try:
        print(report(argv[0]))
    except CpuTimeError as error:
        sys.stderr.write(f"cputime: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
