# ==============================================================================
# test_plant_hash.py - plants against the netlists they were made from
# ==============================================================================

import hashlib
import json
import tomllib
from pathlib import Path

import pytest

from test_model import synthetic_plant
from tutrin import fingers
from tutrin.plant import MERGED, Plant, PlantError, check_netlists, netlist_hash

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RING = b".subckt tutrin_ring vreg vss\n.ends\n"
MERGED_RING = b"* merged\n.subckt tutrin_ring vreg vss\nC0 vreg vss 1f\n.ends\n"

# three pull-up fingers and a pull-down, as Magic writes them
MAGIC = """* cell, extracted by Magic
.subckt cell vreg vss a y
X0 y a vreg vreg sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 vreg a y vreg sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 y a vreg vreg sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 y vss 1.5f
.ends
"""


def tree(root, files, merged=MERGED_RING):
    """A project tree with spice files and a merged netlist, as make build leaves it."""
    folder = root / "spice"
    folder.mkdir(parents=True)
    for name, data in {"tutrin_ring.spice": RING, **files}.items():
        (folder / name).write_bytes(data)
    (root / MERGED).parent.mkdir(parents=True, exist_ok=True)
    if merged is not None:
        (root / MERGED).write_bytes(merged)
    return root


# ------------------------------------------------------------------------------
# Committed plants
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_plant_matches_the_netlists(corner):
    path = CASES / f"plant_{corner}.json"
    check_netlists(Plant.from_json(path), ROOT, path.name)


def test_hashed_netlist_is_the_one_the_benches_simulate():
    config = tomllib.loads((ROOT / "signoff" / "tutrin.toml").read_text())
    ring = [cell for cell in config["cell"] if cell["name"] == "tutrin_ring"]
    assert [cell["extracted"] for cell in ring] == [str(MERGED)]


# ------------------------------------------------------------------------------
# Hash
# ------------------------------------------------------------------------------

def test_netlist_hash_known_answer(tmp_path):
    root = tree(tmp_path, {"b.spice": b".subckt b\n", "a.spice": b".subckt a x\n",
                           "notes.txt": b"not a netlist"})
    digest = hashlib.sha256()
    for name, data in ((b"a.spice", b".subckt a x\n"), (b"b.spice", b".subckt b\n"),
                       (b"tutrin_ring.spice", RING),
                       (b"build/extracted/tutrin_ring_merged.spice", MERGED_RING)):
        digest.update(name + b"\0" + str(len(data)).encode() + b"\0" + data)
    assert netlist_hash(root) == digest.hexdigest()
    assert netlist_hash(root) == \
        "f13ae345663f801916bba2a73bcdcc7ab68e1b8b5f81b3cfba3e5aeaba92e3b2"


@pytest.mark.parametrize("position", [0, len(MERGED_RING) // 2, len(MERGED_RING) - 1])
def test_netlist_hash_follows_every_byte_of_the_merged_netlist(tmp_path, position):
    reference = netlist_hash(tree(tmp_path / "base", {}))
    changed = bytearray(MERGED_RING)
    changed[position] ^= 0x01
    assert netlist_hash(tree(tmp_path / "changed", {}, bytes(changed))) != reference
    assert netlist_hash(tree(tmp_path / "longer", {}, MERGED_RING + b"\n")) != reference


def test_netlist_hash_tells_the_merged_netlist_from_a_schematic(tmp_path):
    moved = netlist_hash(tree(tmp_path / "moved", {"a.spice": MERGED_RING}, b""))
    assert moved != netlist_hash(tree(tmp_path / "base", {"a.spice": b""}))


def test_changed_finger_merge_fails_the_check(tmp_path, monkeypatch):
    root = tree(tmp_path / "tree", {}, merged=None)
    magic = tmp_path / "magic.spice"
    magic.write_text(MAGIC)
    assert fingers.main(["fingers", str(magic), str(root / MERGED)]) == 0
    first = (root / MERGED).read_text()
    plant = synthetic_plant(netlist_sha256=netlist_hash(root))
    check_netlists(plant, root)

    # a merge that rounds the summed junction geometry to three digits
    monkeypatch.setattr(fingers, "number", lambda value: f"{value:.3g}")
    assert fingers.main(["fingers", str(magic), str(root / MERGED)]) == 0
    assert "ad=0.3654" in first and (root / MERGED).read_text() != first
    with pytest.raises(PlantError, match="other netlists"):
        check_netlists(plant, root)


def test_missing_merged_netlist_fails(tmp_path):
    root = tree(tmp_path, {"a.spice": b"* a\n"})
    plant = synthetic_plant(netlist_sha256=netlist_hash(root))
    (root / MERGED).unlink()
    with pytest.raises(PlantError, match="make build"):
        netlist_hash(root)
    with pytest.raises(PlantError, match="tutrin_ring_merged.spice is missing"):
        check_netlists(plant, root)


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
