# ==============================================================================
# test_run_deck.py - drawn cells in recorded decks
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_deck", ROOT / "bench" / "run_deck.py")
run_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_deck)


def project(tmp_path, extracted=True):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tutrin_ring.spice").write_text(".subckt tutrin_ring a\n.ends\n")
    if extracted:
        (tmp_path / "build" / "extracted").mkdir(parents=True)
        (tmp_path / "build" / "extracted" / "tutrin_ring_merged.spice").write_text("")
    return tmp_path


def test_drawn_ring_include_points_at_its_extraction(tmp_path):
    root = project(tmp_path)
    text = (f".include {root}/spice/tutrin_ring.spice\n"
            f".include {root}/spice/tutrin_lvshift.spice\n")
    out = run_deck.drawn_includes(text, root)
    assert f".include {root}/build/extracted/tutrin_ring_merged.spice\n" in out
    assert f".include {root}/spice/tutrin_lvshift.spice\n" in out
    assert "spice/tutrin_ring.spice" not in out


def test_deck_without_the_ring_is_unchanged(tmp_path):
    root = project(tmp_path)
    text = f".include {root}/spice/tutrin_ring_gain.spice\nR1 a b 1k\n"
    assert run_deck.drawn_includes(text, root) == text


def test_missing_extraction_fails(tmp_path):
    root = project(tmp_path, extracted=False)
    with pytest.raises(FileNotFoundError):
        run_deck.drawn_includes(f".include {root}/spice/tutrin_ring.spice\n", root)
