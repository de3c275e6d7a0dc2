# ==============================================================================
# plant.py - characterised block parameters of one corner
# ==============================================================================

import hashlib
import json
import re
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

# array fields and the axes their shape follows
SHAPES = {
    "temps":        ("temps",),
    "bands":        ("bands",),
    "rails":        ("rails",),
    "ring_hz":      ("temps", "bands", "rails"),
    "pump_v":       ("pump_v",),
    "pump_up_a":    ("temps", "pump_v"),
    "pump_dn_a":    ("temps", "pump_v"),
    "reg_pole_hz":  ("temps",),
    "reg_offset_v": ("temps",),
    "window_v":     (3,),
    "noise_f_hz":   ("noise_f_hz",),
}

SHA256 = re.compile(r"[0-9a-f]{64}")


class PlantError(ValueError):
    pass


@dataclass
class Plant:
    """Block parameters measured at one corner, in SI units.

    ring_hz is the ring frequency (phase 0) against temperature, band code
    and VREG. The pump tables hold the up and down currents with vreg equal
    to vctrl. The regulator is one pole from vctrl to vreg plus an offset,
    and holds its rail from rail_min_v to rail_max_v. noise maps a source
    name to its PSD on noise_f_hz (pump and bias in A^2/Hz at vctrl, rail
    and resistor in V^2/Hz); it is empty when the run measured no noise.
    The pump and bias densities are those with both switches on, which they
    are for about pfd_reset_s of each reference period in lock. The resistor density is a series source in
    the R-C branch. ring_pn holds the free ring's one-sided phase noise as
    S(f) = white / f^2 + flicker / f^3 in rad^2/Hz, with the band, VREG
    (vreg_v), frequency (f_hz) and temperature (temp_c) it was taken at.
    source names the run that measured each group. ring_a, where measured,
    is the mean rail current of the running ring with its shifters and
    prescaler against temperature and VREG; at one VREG it moves little
    with the band, since a slower band switches more charge less often.
    netlist_sha256 is netlist_hash() of the tree that the plant was
    characterised from, empty for a plant made by hand or before it was kept.
    """

    corner:         str
    vdd:            float
    temps:          np.ndarray
    bands:          np.ndarray
    rails:          np.ndarray
    ring_hz:        np.ndarray
    pump_v:         np.ndarray
    pump_up_a:      np.ndarray
    pump_dn_a:      np.ndarray
    reg_pole_hz:    np.ndarray
    reg_offset_v:   np.ndarray
    rail_min_v:     float
    rail_max_v:     float
    pfd_reset_s:    float
    div_delay_s:    float
    r_ohm:          float
    c_f:            float
    c2_f:           float
    window_v:       np.ndarray
    window_hyst_v:  float
    noise_f_hz:     np.ndarray
    noise:          dict = field(default_factory=dict)
    ring_pn:        dict = field(default_factory=dict)
    f_ref:          float = 25e6
    source:         dict = field(default_factory=dict)
    ring_a:         np.ndarray = field(default_factory=lambda: np.zeros((0, 0)))
    netlist_sha256: str = ""

    def __post_init__(self):
        for name in SHAPES:
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.ring_a = np.asarray(self.ring_a, dtype=float)
        self.noise = {key: np.asarray(value, dtype=float) for key, value in self.noise.items()}
        self.check()

    # --------------------------------------------------------------------------
    # Consistency
    # --------------------------------------------------------------------------

    def check(self):
        sizes = {}
        for name, axes in SHAPES.items():
            value = getattr(self, name)
            if len(axes) == 1 and axes[0] == name:
                if value.ndim != 1 or value.size == 0:
                    raise PlantError(f"{name} must be a non-empty vector")
                if np.any(np.diff(value) <= 0):
                    raise PlantError(f"{name} must be strictly ascending")
                sizes[name] = value.size
        for name, axes in SHAPES.items():
            value = getattr(self, name)
            want = tuple(sizes.get(axis, axis) for axis in axes)
            if value.shape != want:
                raise PlantError(f"{name} has shape {value.shape}, expected {want}")
            if not np.all(np.isfinite(value)):
                raise PlantError(f"{name} holds a value that is not finite")
        for name, value in self.noise.items():
            if value.shape != self.noise_f_hz.shape or np.any(value < 0) \
                    or not np.all(np.isfinite(value)):
                raise PlantError(f"noise {name} does not fit noise_f_hz or is negative")
        for name in ("vdd", "rail_min_v", "rail_max_v", "pfd_reset_s", "div_delay_s",
                     "r_ohm", "c_f", "c2_f", "window_hyst_v", "f_ref"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise PlantError(f"{name} must be positive, got {value}")
        if np.any(self.ring_hz <= 0):
            raise PlantError("ring_hz must be positive")
        if not self.rail_min_v < self.rail_max_v:
            raise PlantError("rail_min_v must lie below rail_max_v")
        if self.ring_a.size:
            if self.ring_a.shape != (self.temps.size, self.rails.size):
                raise PlantError(f"ring_a has shape {self.ring_a.shape}, expected "
                                 f"{(self.temps.size, self.rails.size)}")
            if not np.all(np.isfinite(self.ring_a)) or np.any(self.ring_a <= 0):
                raise PlantError("ring_a must be positive and finite")
        if not isinstance(self.netlist_sha256, str) or (
                self.netlist_sha256 and not SHA256.fullmatch(self.netlist_sha256)):
            raise PlantError(f"netlist_sha256 must be 64 lower-case hex digits or empty, "
                             f"got {self.netlist_sha256!r}")

    # --------------------------------------------------------------------------
    # Look-ups
    # --------------------------------------------------------------------------

    def ring_frequency(self, temp, band, rail):
        """Ring frequency, linear between characterised points, held at the ends."""
        by_temp = np.array([np.interp(rail, self.rails, self.ring_hz[index, self._band(band)])
                            for index in range(self.temps.size)])
        return float(np.interp(temp, self.temps, by_temp))

    def _band(self, band):
        matches = np.nonzero(self.bands == band)[0]
        if matches.size == 0:
            raise PlantError(f"band {band} was not characterised")
        return int(matches[0])

    # --------------------------------------------------------------------------
    # Files
    # --------------------------------------------------------------------------

    def to_json(self, path, generator=None):
        data = {}
        if generator:
            data["generated_by"] = generator
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                value = value.tolist()
            elif item.name == "noise":
                value = {key: array.tolist() for key, array in value.items()}
            data[item.name] = value
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise PlantError(f"cannot read {path}: {error}") from error
        data.pop("generated_by", None)
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise PlantError(f"{path}: unknown keys {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise PlantError(f"{path}: {error}") from error


# ------------------------------------------------------------------------------
# Netlists a plant was made from
# ------------------------------------------------------------------------------

# netlist of the drawn ring that every bench simulates (extracted in signoff/tutrin.toml)
MERGED = Path("build/extracted/tutrin_ring_merged.spice")

def netlist_hash(root):
    """sha256 over the names and contents of root/spice/*.spice, in name order,
    then of the merged netlist of the drawn ring."""
    root = Path(root)
    folder = root / "spice"
    if not folder.is_dir():
        raise PlantError(f"{folder} is not a folder")
    files = sorted(folder.glob("*.spice"), key=lambda path: path.name)
    if not files:
        raise PlantError(f"{folder} holds no .spice file")

    # The drawing script and the finger merge reach the benches only through
    # the merged netlist, so they are not hashed themselves: an edit that moves
    # no simulated device keeps every plant. make remakes the merged netlist
    # from them before the tests and the model bench read it.
    merged = root / MERGED
    if not merged.is_file():
        raise PlantError(f"{merged} is missing. Make it with make build.")

    digest = hashlib.sha256()
    for path, name in [(path, path.name) for path in files] + [(merged, str(MERGED))]:
        data = path.read_bytes()
        digest.update(name.encode() + b"\0" + str(len(data)).encode() + b"\0")
        digest.update(data)
    return digest.hexdigest()


def check_netlists(plant, root, name="the plant"):
    """Raise unless the plant records the hash of root's netlists."""
    if not plant.netlist_sha256:
        raise PlantError(f"{name} records no netlist hash, so it predates the hash. "
                         f"Make it again with make plants.")
    tree = netlist_hash(root)
    if plant.netlist_sha256 != tree:
        raise PlantError(f"{name} was characterised from other netlists (recorded "
                         f"{plant.netlist_sha256[:12]}, spice/ and the merged ring now "
                         f"{tree[:12]}). Make it again with make plants.")
