# ==============================================================================
# plant_example.py - project-made plant for the logic bench
# ==============================================================================
"""Writes tests/cases/plant_example.json: python3 -m tests.logic.plant_example

Plausible block figures, not a characterised corner. The ring is linear in
VREG above a threshold that falls by 1.9 mV/K, Kvco/f is 2 per volt at 1.2 V
and 27 C, and its 32 bands run from 300 to 650 MHz at 1.2 V in steps of
2.5%. The pump follows the rail replica, 10 uA at 1.2 V.
"""

from pathlib import Path

import numpy as np

from tutrin.plant import Plant

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "tests" / "cases" / "plant_example.json"

VDD = 1.8
F_LOW, F_HIGH = 300e6, 650e6
THRESHOLD_V = 0.70          # at 27 C
THRESHOLD_TC = -1.9e-3      # V/K
ICP = 10e-6


def threshold(temp):
    return THRESHOLD_V + THRESHOLD_TC * (temp - 27.0)


def example_plant():
    temps = np.array([-40.0, 27.0, 125.0])
    bands = np.arange(32.0)
    rails = np.round(np.arange(0.88, 1.5201, 0.04), 3)
    band_hz = F_LOW * (F_HIGH / F_LOW) ** (bands / 31)
    overdrive = np.clip(rails[None, :] - threshold(temps)[:, None], 0.02, None)
    ring = band_hz[None, :, None] * overdrive[:, None, :] / (1.2 - THRESHOLD_V)

    pump_v = np.round(np.arange(0.88, 1.5201, 0.04), 3)
    pump = ICP * np.clip(pump_v[None, :] - threshold(temps)[:, None], 0.02, None) \
        / (1.2 - THRESHOLD_V)
    noise_f = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])

    return Plant(
        corner="example", vdd=VDD, temps=temps, bands=bands, rails=rails, ring_hz=ring,
        pump_v=pump_v, pump_up_a=pump, pump_dn_a=pump,
        reg_pole_hz=np.full(3, 50e6), reg_offset_v=np.zeros(3),
        rail_min_v=0.92, rail_max_v=1.48, pfd_reset_s=300e-12, div_delay_s=500e-12,
        r_ohm=10e3, c_f=120e-12, c2_f=3e-12,
        window_v=VDD * np.array([0.60, 0.667, 0.80]), window_hyst_v=0.015,
        noise_f_hz=noise_f,
        source={"all": "tests/logic/plant_example.py, made-up figures"})


if __name__ == "__main__":
    example_plant().to_json(OUTPUT, generator="python3 -m tests.logic.plant_example")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
