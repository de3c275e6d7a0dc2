# ==============================================================================
# test_results.py - README results table from a signoff run
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from tutrin import results
from tutrin.results import ResultsError

CASE = Path(__file__).parent / "cases" / "results"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE / "run", tmp_path / "run")
    return tmp_path / "run"


@pytest.fixture
def config():
    return CASE / "config.toml"


def rows_of(run, config):
    return {entry["row"]: entry for entry in results.results(run, config)[1]}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def spec_items(report):
    return report["checks"]["spec"]["items"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rows_come_in_the_configuration_order(run, config):
    names = [entry["row"] for entry in results.results(run, config)[1]]
    assert names == ["range_high", "lock_typical", "lock_corners", "reference_spur", "jitter",
                     "static_phase (stretch)", "setup_slack", "logic_bench"]


def test_a_met_row_shows_what_signoff_reported(run, config):
    row = rows_of(run, config)["range_high"]
    assert row == {"row": "range_high", "limit": "at least 500", "worst": "573.2",
                   "unit": "MHz", "where": "ss temp=125", "verdict": "met",
                   "source": "schematic, extracted ring", "run": "signoff run, bench ring"}


def test_negative_values_keep_signoffs_verdict(run, config):
    rows = rows_of(run, config)
    assert rows["reference_spur"]["worst"] == "-40.2"
    assert rows["reference_spur"]["verdict"] == "met"
    assert rows["setup_slack"]["worst"] == "-0.12"
    assert rows["setup_slack"]["verdict"] == "failed (missed)"
    assert rows["lock_corners"]["worst"] == ""
    assert rows["lock_corners"]["verdict"] == "failed (not measured)"


def test_the_verdict_follows_signoff_not_the_value(run, config, tmp_path):
    def swap(report):
        for item in spec_items(report):
            if item["name"] == "lock_typical":
                item["status"] = "fail"
            if item["name"] == "setup_slack":
                item["status"] = "pass"
    edit_report(run, swap)
    rows = {entry["row"]: entry for entry in
            results.results(run, config, tmp_path / "no_pending")[1]}
    assert rows["lock_typical"]["verdict"] == "failed (met)"
    assert rows["setup_slack"]["verdict"] == "met"


def test_a_pending_row_is_open_with_its_reason(run, config):
    assert rows_of(run, config)["jitter"]["verdict"] == (
        "open (not measured): the edge model and its noise estimate (.noise and the ISF) "
        "are not built yet")


def test_a_stretch_row_takes_its_note(run, config, tmp_path):
    rows = {entry["row"]: entry for entry in
            results.results(run, config, tmp_path / "no_pending")[1]}
    row = rows["static_phase (stretch)"]
    assert row["verdict"] == "stretch, missed"
    assert row["worst"] == "101.4" and row["where"] == "tt"


def test_own_pending_rows_open_their_row(run, config):
    rows = rows_of(run, config)
    assert rows["static_phase (stretch)"]["verdict"] == (
        "open (stretch, missed): stretch row, missed at tt: 101 ps against 100 ps")
    assert rows["logic_bench"]["verdict"] == (
        "open (met): the cocotb bench covers five of its eight cases")
    assert rows["range_high"]["verdict"] == "met"


def test_the_pending_list_is_read_from_beside_the_configuration(run, config, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# none of ours\n#\n\ntutrin:spec:jitter  not built\nrange_high  the ring "
                       "bench reads the rail inside its overshoot\n")
    rows = {entry["row"]: entry for entry in results.results(run, config, pending)[1]}
    assert rows["range_high"]["verdict"] == (
        "open (met): the ring bench reads the rail inside its overshoot")
    assert rows["logic_bench"]["verdict"] == "met"
    assert results.read_pending(tmp_path / "none") == {}


@pytest.mark.parametrize("text, reason", [
    ("power\n", "without a reason"),
    ("power  corrector not built\npower  again\n", "listed twice"),
])
def test_a_garbled_pending_list_fails(run, config, tmp_path, text, reason):
    pending = tmp_path / "pending"
    pending.write_text(text)
    with pytest.raises(ResultsError, match=reason):
        results.results(run, config, pending)


def test_an_error_item_could_not_run(run, config):
    def error(report):
        spec_items(report)[0]["status"] = "error"
    edit_report(run, error)
    assert rows_of(run, config)["range_high"]["verdict"] == "could not run (met)"


def test_source_follows_the_bench_and_netlist(run, config):
    rows = rows_of(run, config)
    assert rows["range_high"]["source"] == "schematic, extracted ring"
    assert rows["lock_typical"]["source"] == "schematic"
    assert rows["reference_spur"]["source"] == "extracted layout"
    assert rows["setup_slack"]["source"] == "routed logic"
    assert rows["logic_bench"]["source"] == "RTL"
    assert rows["jitter"]["source"] == ""


def test_main_rewrites_only_the_marked_part(run, config, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Tutrin\n\nBefore.\n\n{results.BEGIN}\nold table\n{results.END}\n\nAfter.\n")
    assert results.main([str(run), str(readme), str(config)]) == 0
    text = readme.read_text()
    assert text.startswith("# Tutrin\n\nBefore.\n\n" + results.BEGIN + "\n")
    assert text.endswith(results.END + "\n\nAfter.\n")
    assert "old table" not in text
    assert "Verdict of the run: SIGNOFF FAIL (signoff 1.6c)." in text
    assert ("| range_high | at least 500 | 573.2 | MHz | ss temp=125 | met | "
            "schematic, extracted ring | signoff run, bench ring |") in text


def test_drawn_cells_of_each_bench(config):
    assert results.drawn_cells(config) == {"ring": ["tutrin_ring"], "model": ["tutrin_ring"],
                                           "loop": []}


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_a_missing_report_fails(run, config, tmp_path, capsys):
    (run / "report.json").unlink()
    with pytest.raises(ResultsError, match="no signoff report"):
        results.results(run, config)
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\nold table\n{results.END}\n")
    assert results.main([str(run), str(readme), str(config)]) == 1
    assert "old table" in readme.read_text()
    assert "results:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["spec/table.md", "spec/values.csv"])
def test_a_missing_table_fails(run, config, name):
    (run / name).unlink()
    with pytest.raises(ResultsError):
        results.results(run, config)


def test_a_garbled_report_fails(run, config):
    edit(run / "report.json", '"verdict": "FAIL",', '"verdict": "FAIL"')
    with pytest.raises(ResultsError, match=r"report\.json: Expecting"):
        results.results(run, config)


def test_a_run_without_the_spec_check_fails(run, config):
    edit_report(run, lambda report: report["not_run"].append("spec"))
    with pytest.raises(ResultsError, match="left the spec check out"):
        results.results(run, config)


@pytest.mark.parametrize("status", ["passed", "open", "", None])
def test_an_unknown_verdict_fails(run, config, status):
    def change(report):
        spec_items(report)[1]["status"] = status
    edit_report(run, change)
    with pytest.raises(ResultsError, match="unknown verdict"):
        results.results(run, config)


def test_an_unknown_run_verdict_fails(run, config):
    edit_report(run, lambda report: report.update(verdict="GREEN"))
    with pytest.raises(ResultsError, match="verdict"):
        results.table(run, config)


def test_a_row_missing_from_the_report_fails(run, config):
    def drop(report):
        del spec_items(report)[3]
    edit_report(run, drop)
    with pytest.raises(ResultsError, match="0 items for the row reference_spur"):
        results.results(run, config)


def test_a_row_given_twice_in_the_report_fails(run, config):
    def double(report):
        spec_items(report).append(dict(spec_items(report)[0]))
    edit_report(run, double)
    with pytest.raises(ResultsError, match="2 items for the row range_high"):
        results.results(run, config)


def test_a_stretch_row_without_its_note_fails(run, config):
    def drop(report):
        report["checks"]["spec"]["notes"] = report["checks"]["spec"]["notes"][1:]
    edit_report(run, drop)
    with pytest.raises(ResultsError, match="stretch row static_phase"):
        results.results(run, config)


def test_a_passed_row_that_is_pending_fails(run, config):
    def mark(report):
        spec_items(report)[0]["pending"] = "the ring bench is not settled"
    edit_report(run, mark)
    with pytest.raises(ResultsError, match="passed and is pending"):
        results.results(run, config)


def test_a_row_missing_from_the_table_fails(run, config):
    edit(run / "spec" / "table.md",
         "| static phase error with no trim | at most 100 | 101.4 | ps | tt | 9.2 | 101.4 | "
         "missed on the schematic (stretch) |\n", "")
    with pytest.raises(ResultsError, match="7 table lines for 8"):
        results.results(run, config)


def test_table_lines_out_of_order_fail(run, config):
    path = run / "spec" / "table.md"
    lines = path.read_text().splitlines(True)
    lines[2], lines[3] = lines[3], lines[2]
    path.write_text("".join(lines))
    with pytest.raises(ResultsError, match="is not the row range_high"):
        results.results(run, config)


@pytest.mark.parametrize("name, old, new", [
    ("table.md", "| Row | Limit |", "| Row | Bound |"),
    ("table.md", "|---|---|---|---|---|---|---|---|", "| | | | | | | | |"),
    ("table.md", "| 573.2 | MHz |", "| 573.2 MHz |"),
    ("table.md", "| met on the schematic |\n| pk-pk", "| passed |\n| pk-pk"),
    ("table.md", "| at most 0 | 0 | count |", "| at most 0 | 0 | count"),
    ("values.csv", "row,where,value,unit,netlist", "row,where,value,unit"),
    ("values.csv", "lock_typical,tt,33.61,ps,schematic", "lock_typical,tt,33.61,ps,drawn"),
    ("values.csv", "logic_bench,tt,0.0,count,configured", "logic_bench,tt,0.0,configured"),
    ("values.csv", "range_high,ss temp=-40,946.1,MHz,schematic",
     "range_high,ss temp=-40,946.1,MHz,configured"),
])
def test_a_garbled_table_or_values_file_fails(run, config, name, old, new):
    edit(run / "spec" / name, old, new)
    with pytest.raises(ResultsError):
        results.results(run, config)


def test_a_bench_of_unknown_source_fails(run, tmp_path):
    config = tmp_path / "config.toml"
    text = (CASE / "config.toml").read_text().replace('"logic.failures"', '"sweep.failures"')
    config.write_text(text)
    with pytest.raises(ResultsError, match="no source known for the bench sweep"):
        results.results(run, config)


def test_a_missing_or_garbled_configuration_fails(run, tmp_path):
    with pytest.raises(ResultsError, match="no configuration"):
        results.results(run, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('include = "tests/cases/results/limits.toml"\n[[spec]\n')
    with pytest.raises(ResultsError):
        results.results(run, garbled)
    lost = tmp_path / "lost.toml"
    lost.write_text('include = "signoff/nokit.limits.toml"\n')
    with pytest.raises(ResultsError, match="not found"):
        results.results(run, lost)


def test_a_readme_without_markers_fails(run, config, tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Tutrin\n")
    assert results.main([str(run), str(readme), str(config)]) == 1
    assert readme.read_text() == "# Tutrin\n"
