# ==============================================================================
# cputime.py - CPU time of each bench in a signoff run
# ==============================================================================
"""Usage: python3 -m tutrin.cputime build/signoff/NAME

Sums ngspice's analysis CPU time ('Total analysis time') over every run of
each bench, and the loop bench's own cpu_s figure where it printed one.
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
FIGURE = re.compile(r"^cpu_s = ([0-9.eE+-]+)", re.M)


def bench_times(spec):
    table = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        seconds, reported = 0.0, 0
        for run in runs:
            command = run / "command.log"
            if command.is_file():
                found = FIGURE.findall(command.read_text(errors="replace"))
                if found:
                    seconds += float(found[-1])
                    reported += 1
                    continue
            timed = False
            for log in run.rglob("*.log"):
                # ngspice's figure is cumulative within one log
                found = ANALYSIS.findall(log.read_text(errors="replace"))
                if found:
                    seconds += max(float(value) for value in found)
                    timed = True
            if timed:
                reported += 1
        table[bench.name] = (len(runs), reported, seconds)
    return table


def main(argv):
    if len(argv) != 1:
        sys.stderr.write(__doc__)
        return 2
    spec = Path(argv[0]) / "spec"
    if not spec.is_dir():
        sys.stderr.write(f"cputime: no bench runs under {spec}\n")
        return 1
    table = bench_times(spec)
    print(f"{'bench':<12} {'runs':>5} {'timed':>6} {'cpu_s':>9}")
    for bench, (runs, reported, seconds) in table.items():
        print(f"{bench:<12} {runs:>5} {reported:>6} {seconds:>9.1f}")
    total = sum(seconds for _, _, seconds in table.values())
    print(f"{'total':<12} {'':>5} {'':>6} {total:>9.1f}")
    untimed = [bench for bench, (runs, reported, _) in table.items() if reported < runs]
    if untimed:
        print("cputime: runs with no CPU figure in " + ", ".join(untimed))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
