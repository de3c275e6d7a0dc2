# ==============================================================================
# logicbench.py - cocotb cases and the Icarus reset test
# ==============================================================================
"""Signoff command bench `logic`: python3 -m tutrin.logicbench [--cases REGEX]"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["tutrin_sync", "tutrin_pclk_count", "tutrin_band_search", "tutrin_lock_detect",
       "tutrin_tracker", "tutrin_regs", "tutrin_sequencer", "tutrin_ctrl"]
BENCH = ROOT / "tests" / "logic"
SEED = 20261220

SUMMARY = re.compile(r"\*\* TESTS=(\d+) PASS=(\d+) FAIL=(\d+) SKIP=(\d+)")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.M)
CHECKED = re.compile(r"^reset checks = (\d+)$", re.M)
ORDER = re.compile(r"^reset order = (\d+)$", re.M)
RESET_ORDERS = (0, 1, 2, 3)


class BenchError(RuntimeError):
    pass


def sources():
    files = [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing RTL: {missing}")
    return files


def need_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_results(xml_path, log_text):
    """Failed and passed cases from cocotb's results file, checked against its summary."""
    try:
        tree = ElementTree.parse(xml_path)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {xml_path}: {error}") from error
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise BenchError(f"{xml_path} holds no test case")
    failed = []
    for case in cases:
        name = case.get("name")
        if not name:
            raise BenchError(f"{xml_path}: a test case without a name")
        # a skipped case did not pass
        if case.find("failure") is not None or case.find("error") is not None \
                or case.find("skipped") is not None:
            failed.append(name)
    passed = len(cases) - len(failed)

    summaries = SUMMARY.findall(log_text)
    if len(summaries) != 1:
        raise BenchError(f"expected one cocotb summary line, found {len(summaries)}")
    tests, passes, fails, skips = (int(value) for value in summaries[0])
    if (tests, passes, fails + skips) != (len(cases), passed, len(failed)):
        raise BenchError(f"results file ({len(cases)} cases, {passed} passed) and summary "
                         f"(TESTS={tests} PASS={passes} FAIL={fails} SKIP={skips}) disagree")
    return failed, passed


def read_reset(log_text, order):
    if ORDER.findall(log_text) != [str(order)]:
        raise BenchError(f"the reset test did not report order {order}")
    unknown = UNKNOWN.findall(log_text)
    checked = CHECKED.findall(log_text)
    if len(unknown) != 1 or len(checked) != 1:
        raise BenchError("the reset test did not print its counts")
    if int(checked[0]) == 0:
        raise BenchError("the reset test checked nothing")
    return int(unknown[0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_cases(work, cases=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = work / "cocotb"
    results = work / "results.xml"
    log_path = work / "cocotb.log"
    for stale in (results, log_path):
        stale.unlink(missing_ok=True)
    runner.build(sources=[*sources(), BENCH / "tb_ctrl.sv"], hdl_toplevel="tb_ctrl",
                 build_dir=build, always=True, log_file=work / "build.log")
    # the runner hands this process's sys.path to the simulator's Python
    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module="cocotb_ctrl", hdl_toplevel="tb_ctrl", build_dir=build,
                    test_dir=work, results_xml=str(results), seed=SEED,
                    test_filter=cases, log_file=log_path)
    except SystemExit as error:
        raise BenchError(f"cocotb run ended with {error}") from error
    if not results.is_file():
        raise BenchError("cocotb wrote no results file")
    log_text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    return read_results(results, log_text)


def run_reset(work):
    """Unknown output bits summed over the orders of reset and pclk."""
    unknown = 0
    for order in RESET_ORDERS:
        image = work / f"reset_{order}.vvp"
        compile_command = ["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset",
                           f"-Ptb_reset.ORDER={order}", *map(str, sources()),
                           str(BENCH / "tb_reset.sv")]
        done = subprocess.run(compile_command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed on the reset test:\n{done.stderr}")
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              cwd=work)
        (work / f"reset_{order}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"vvp failed on the reset test, order {order}:\n{done.stderr}")
        unknown += read_reset(done.stdout, order)
    return unknown


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="regular expression on case names, for design work")
    options = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        need_tools()
        unknown = run_reset(work)
        failed, passed = run_cases(work, options.cases)
    except (BenchError, ImportError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"# failed case: {name}")
    print(f"failures = {len(failed)}")
    print(f"passed = {passed}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
