# ==============================================================================
# test_logicbench.py - reading the logic bench's results
# ==============================================================================

import pytest

from tutrin.logicbench import BenchError, read_reset, read_results


def results(tmp_path, body):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def summary(tests, passes, fails, skips=0):
    return f"** TESTS={tests} PASS={passes} FAIL={fails} SKIP={skips}   12.0  1.0  **\n"


PASS = '<testcase classname="cocotb_ctrl" name="{}"/>'
FAIL = '<testcase classname="cocotb_ctrl" name="{}"><failure message="x"/></testcase>'
SKIP = '<testcase classname="cocotb_ctrl" name="{}"><skipped/></testcase>'


# ------------------------------------------------------------------------------
# cocotb results
# ------------------------------------------------------------------------------

def test_failed_and_passed_cases_are_counted(tmp_path):
    body = PASS.format("a") + FAIL.format("b") + PASS.format("c")
    assert read_results(results(tmp_path, body), summary(3, 2, 1)) == (["b"], 2)


def test_failure_in_first_or_last_place_is_counted(tmp_path):
    body = FAIL.format("a") + PASS.format("b")
    assert read_results(results(tmp_path, body), summary(2, 1, 1)) == (["a"], 1)
    body = PASS.format("a") + FAIL.format("b")
    assert read_results(results(tmp_path, body), summary(2, 1, 1)) == (["b"], 1)


def test_skipped_case_counts_as_failed(tmp_path):
    body = PASS.format("a") + SKIP.format("b")
    assert read_results(results(tmp_path, body), summary(2, 1, 0, 1)) == (["b"], 1)


def test_summary_that_disagrees_fails(tmp_path):
    body = PASS.format("a") + FAIL.format("b")
    with pytest.raises(BenchError):
        read_results(results(tmp_path, body), summary(2, 2, 0))
    with pytest.raises(BenchError):
        read_results(results(tmp_path, body), summary(3, 1, 1))


@pytest.mark.parametrize("log_text", ["", "TESTS=1 PASS=1", summary(1, 1, 0) * 2])
def test_missing_or_repeated_summary_fails(tmp_path, log_text):
    with pytest.raises(BenchError):
        read_results(results(tmp_path, PASS.format("a")), log_text)


def test_missing_empty_or_garbled_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "absent.xml", summary(1, 1, 0))
    with pytest.raises(BenchError):
        read_results(results(tmp_path, ""), summary(0, 0, 0))
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name='a'>")
    with pytest.raises(BenchError):
        read_results(garbled, summary(1, 1, 0))
    with pytest.raises(BenchError):
        read_results(results(tmp_path, "<testcase/>"), summary(1, 1, 0))


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_count_is_read():
    assert read_reset("reset order = 1\nreset checks = 302\nunknown_outputs = 3\n$finish\n",
                      1) == 3
    assert read_reset("reset order = 0\nreset checks = 302\nunknown_outputs = 0\n", 0) == 0


@pytest.mark.parametrize("text", [
    "reset order = 0\nreset checks = 302\n",
    "reset order = 0\nunknown_outputs = 0\n",
    "reset order = 0\nreset checks = 0\nunknown_outputs = 0\n",
    "reset order = 0\nreset checks = 302\nunknown_outputs = x\n",
    "reset order = 0\nreset checks = 302\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "reset checks = 302\nunknown_outputs = 0\n",
    "reset order = 2\nreset checks = 302\nunknown_outputs = 0\n",
    "reset order = 0\nreset order = 0\nreset checks = 302\nunknown_outputs = 0\n",
])
def test_reset_output_that_is_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        read_reset(text, 0)
