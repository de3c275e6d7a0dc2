# ==============================================================================
# test_plant_hash.py - plants against the netlists they were made from
# ==============================================================================

import hashlib
import json
from pathlib import Path

import pytest

from test_model import synthetic_plant
from tutrin.plant import Plant, PlantError, check_netlists, netlist_hash

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def tree(root, files):
    folder = root / "spice"
    folder.mkdir(parents=True)
    for name, data in files.items():
        (folder / name).write_bytes(data)
    return root


# ------------------------------------------------------------------------------
# Committed plants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_plant_matches_the_netlists(corner):
    path = CASES / f"plant_{corner}.json"
    check_netlists(Plant.from_json(path), ROOT, path.name)


# ------------------------------------------------------------------------------
# Hash
# ------------------------------------------------------------------------------

def test_netlist_hash_known_answer(tmp_path):
    root = tree(tmp_path, {"b.spice": b".subckt b\n", "a.spice": b".subckt a x\n",
                           "notes.txt": b"not a netlist"})
    digest = hashlib.sha256()
    for name, data in ((b"a.spice", b".subckt a x\n"), (b"b.spice", b".subckt b\n")):
        digest.update(name + b"\0" + str(len(data)).encode() + b"\0" + data)
    assert netlist_hash(root) == digest.hexdigest()


def test_netlist_hash_follows_the_layout_script(tmp_path):
    base = {"a.spice": b"R1 a b 1k\n"}
    reference = netlist_hash(tree(tmp_path / "base", base))
    drawn = tree(tmp_path / "drawn", base)
    (drawn / "layout").mkdir()
    (drawn / "layout" / "tutrin_ring.py").write_text("SIDE = 5.77\n")
    first = netlist_hash(drawn)
    (drawn / "layout" / "tutrin_ring.py").write_text("SIDE = 5.78\n")
    assert len({reference, first, netlist_hash(drawn)}) == 3


def test_netlist_hash_follows_every_byte_and_name(tmp_path):
    base = {"a.spice": b"R1 a b 1k\n", "b.spice": b"C1 b 0 1p\n"}
    reference = netlist_hash(tree(tmp_path / "base", base))
    changed = [
        {**base, "b.spice": b"C1 b 0 2p\n"},
        {"a.spice": base["a.spice"], "c.spice": base["b.spice"]},
        {"a.spice": b"R1 a b 1k\nC", "b.spice": b"1 b 0 1p\n"},
        {**base, "d.spice": b""},
    ]
    hashes = [netlist_hash(tree(tmp_path / f"changed{index}", files))
              for index, files in enumerate(changed)]
    assert len(set(hashes + [reference])) == len(changed) + 1


def test_netlist_hash_ignores_the_order_files_were_written(tmp_path):
    files = {"z.spice": b"* z\n", "a.spice": b"* a\n", "m.spice": b"* m\n"}
    forward = netlist_hash(tree(tmp_path / "forward", files))
    backward = netlist_hash(tree(tmp_path / "backward", dict(reversed(list(files.items())))))
    assert forward == backward
    assert len(forward) == 64


def test_netlist_hash_needs_a_spice_folder_with_netlists(tmp_path):
    with pytest.raises(PlantError, match="not a folder"):
        netlist_hash(tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "readme.txt").write_text("no netlist")
    with pytest.raises(PlantError, match="no .spice file"):
        netlist_hash(tmp_path)


def test_project_netlist_hash_is_stable():
    assert netlist_hash(ROOT) == netlist_hash(ROOT)


# ------------------------------------------------------------------------------
# Plants that record it
# ------------------------------------------------------------------------------

def test_recorded_hash_survives_the_plant_file(tmp_path):
    root = tree(tmp_path / "tree", {"a.spice": b"* a\n"})
    plant = synthetic_plant(netlist_sha256=netlist_hash(root))
    path = tmp_path / "plant.json"
    plant.to_json(path, generator="test")
    assert json.loads(path.read_text())["netlist_sha256"] == netlist_hash(root)
    read = Plant.from_json(path)
    assert read.netlist_sha256 == plant.netlist_sha256
    check_netlists(read, root)

    (root / "spice" / "a.spice").write_bytes(b"* b\n")
    with pytest.raises(PlantError, match="other netlists"):
        check_netlists(read, root)


def test_plant_without_a_hash_loads_but_fails_the_check(tmp_path):
    root = tree(tmp_path / "tree", {"a.spice": b"* a\n"})
    path = tmp_path / "plant.json"
    synthetic_plant().to_json(path)
    data = json.loads(path.read_text())
    del data["netlist_sha256"]
    path.write_text(json.dumps(data))
    plant = Plant.from_json(path)
    assert plant.netlist_sha256 == ""
    with pytest.raises(PlantError, match="records no netlist hash"):
        check_netlists(plant, root, "plant_old.json")


@pytest.mark.parametrize("value", ["abc", "A" * 64, "0" * 63, 12])
def test_garbled_hash_is_refused(value):
    with pytest.raises(PlantError, match="netlist_sha256"):
        synthetic_plant(netlist_sha256=value)
