#!/usr/bin/env python3
# ==============================================================================
# run_deck.py - run a plain bench deck at one corner
# ==============================================================================
"""Usage: run_deck.py DECK CORNER [--temp T] [--vdd V] [--passives low|typical|high]
                   [--schematic] [--out DIR]

The recorded decks are not benches of signoff/tutrin.toml, and `signoff sim`
runs only the benches that a configuration names, so this copy of signoff's
corner header stays for them. As in signoff, a drawn cell is simulated from
its extracted netlist (made by make build) unless --schematic is given.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"

# corner table, as in the locked limits file
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8,  "temp": 27,  "rescap": "typical", "res": "nom",  "cap": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "high",    "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low",     "res": "low",  "cap": "low"},
}


PASSIVES = {"low": ("low", "low", "low"), "typical": ("nom", "nom", "typical"),
            "high": ("high", "high", "high")}


def header(corner, temp, vdd, passives=None):
    c = dict(CORNERS[corner])
    if passives is not None:
        c["res"], c["cap"], c["rescap"] = PASSIVES[passives]
    p, rc = c["process"], c["rescap"]
    lines = [
        f"* {corner} at {temp} C, {vdd} V",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{p}.spice",
        f".include {COMBINED}/continuous/parameters_res_{c['res']}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{c['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{p}.spice",
        f".include {COMBINED}/corners/{p}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {COMBINED}/rescap/res_{rc}__cap_{rc}__lin.spice",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return lines


# drawn cells: schematic and the netlist that replaces it
DRAWN = {"spice/tutrin_ring.spice": "build/extracted/tutrin_ring_merged.spice"}


def drawn_includes(text, root):
    """The deck's includes of drawn cells' schematics, pointed at their extraction."""
    for schematic, extracted in DRAWN.items():
        target = (root / extracted).resolve()
        pattern = re.compile(r"^(\s*\.(?:include|inc)\s+)" + re.escape(str((root / schematic).resolve()))
                             + r"\s*$", re.M | re.I)
        if pattern.search(text):
            if not target.is_file():
                raise FileNotFoundError(f"{extracted} is missing; run make build")
            text = pattern.sub(lambda match: f"{match.group(1)}{target}", text)
    return text


def absolute_includes(text, base):
    def fix(match):
        path = match.group(2).strip().strip('"')
        if not os.path.isabs(path) and not path.startswith("$"):
            path = str((base / path).resolve())
        return f"{match.group(1)}{path}"
    return re.sub(r"^(\s*\.(?:include|inc|lib)\s+)(\S+)", fix, text, flags=re.M | re.I)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=sorted(PASSIVES))
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--out")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    corner = CORNERS[args.corner]
    temp = corner["temp"] if args.temp is None else args.temp
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    tag = f"_{args.passives}" if args.passives else ""
    out = Path(args.out or f"build/runs/{deck.stem}/{args.corner}{tag}_{temp:g}C_{vdd:g}V").resolve()
    out.mkdir(parents=True, exist_ok=True)

    body = deck.read_text().splitlines(keepends=True)
    title, rest = body[0], "".join(body[1:])
    rest = absolute_includes(rest, deck.parent)
    if not args.schematic:
        try:
            rest = drawn_includes(rest, Path(__file__).resolve().parent.parent)
        except FileNotFoundError as error:
            sys.stderr.write(f"run_deck: {error}\n")
            return 1
    text = title + "\n".join(header(args.corner, temp, vdd, args.passives)) + "\n" + rest
    (out / "run.sp").write_text(text)

    # Write signoff's own start-up settings. Without them the phase detector
    # deck read pd_linearity_ps 8% off the signoff run at ss and -40 C.
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                    "set numdgt=10\nset ngbehavior=hsa\n")
    env = dict(os.environ, ROOT=str(deck.parent.parent))
    with open(out / "run.log", "w") as log:
        status = subprocess.call(["ngspice", "-b", "run.sp"], cwd=out, stdout=log,
                                 stderr=subprocess.STDOUT, env=env)
    log_text = (out / "run.log").read_text(errors="replace")
    sys.stdout.write("".join(l for l in log_text.splitlines(True) if re.match(r"^[A-Za-z_]\w* = \S", l)))
    failed = status != 0 or re.search(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small",
                                      log_text, re.M)
    if failed:
        sys.stderr.write(f"run_deck: {deck.name} at {args.corner} failed; see {out}/run.log\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
