# ==============================================================================
# modelbench.py - block characterisation and the edge model
# ==============================================================================
"""Signoff command bench `model`: characterises every block at one corner,
then runs the edge model on the result."""

import math
import os
import sys
import time
import traceback
from pathlib import Path

import numpy as np

from tutrin import characterise, measure
from tutrin.plant import PlantError, netlist_hash

ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("bw_min_mhz", "bw_max_mhz", "peaking_db", "jitter_ps", "ramp_phase_ns",
            "ramp_slips", "cold_start_us", "window_margin_mv")


# ------------------------------------------------------------------------------
# Characterisation figures
# ------------------------------------------------------------------------------

def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def plant_figures(plant):
    """Figures of the characterised blocks, in the units of their names."""
    values = {}
    for index, temp in enumerate(plant.temps):
        tag = temp_name(temp)
        table = plant.ring_hz[index]
        values[f"ring_b0_low_mhz_{tag}"] = table[0, 0] / 1e6
        values[f"ring_b31_high_mhz_{tag}"] = table[31, -1] / 1e6
        mid = plant.vdd * 0.667
        low, high = mid - 0.04, mid + 0.04
        f_mid = plant.ring_frequency(temp, 15, mid)
        slope = (plant.ring_frequency(temp, 15, high) - plant.ring_frequency(temp, 15, low)) / 0.08
        values[f"kvco_b15_ghz_per_v_{tag}"] = slope / 1e9
        values[f"kvco_over_f_b15_per_v_{tag}"] = slope / f_mid
        values[f"reg_pole_mhz_{tag}"] = plant.reg_pole_hz[index] / 1e6
        values[f"reg_offset_mv_{tag}"] = plant.reg_offset_v[index] * 1e3
        values[f"pump_up_ua_{tag}"] = float(np.interp(1.2, plant.pump_v, plant.pump_up_a[index])) * 1e6
        values[f"pump_dn_ua_{tag}"] = float(np.interp(1.2, plant.pump_v, plant.pump_dn_a[index])) * 1e6
    values["rail_min_v"] = plant.rail_min_v
    values["rail_max_v"] = plant.rail_max_v
    values["pfd_reset_ps"] = plant.pfd_reset_s * 1e12
    values["div_delay_ps"] = plant.div_delay_s * 1e12
    values["filter_r_kohm"] = plant.r_ohm / 1e3
    values["filter_c_pf"] = plant.c_f * 1e12
    values["filter_c2_pf"] = plant.c2_f * 1e12
    values["window_low_v"] = plant.window_v[0]
    values["window_vmid_v"] = plant.window_v[1]
    values["window_high_v"] = plant.window_v[2]
    values["window_hyst_mv"] = plant.window_hyst_v * 1e3
    for decade in (4, 5, 6, 7):
        freq = 10.0 ** decade
        at = {name: math.sqrt(float(np.interp(math.log(freq), np.log(plant.noise_f_hz), psd)))
              for name, psd in plant.noise.items()}
        values[f"rail_noise_nv_1e{decade}"] = at["rail"] * 1e9
        values[f"resistor_noise_nv_1e{decade}"] = at["resistor"] * 1e9
        values[f"pump_noise_on_pa_1e{decade}"] = at["pump"] * 1e12
        values[f"bias_noise_on_pa_1e{decade}"] = at["bias"] * 1e12
    white, flicker = plant.ring_pn["white"], plant.ring_pn["flicker"]
    values["ring_pn_dbc_1mhz"] = 10 * math.log10((white / 1e12 + flicker / 1e18) / 2)
    values["ring_pn_flicker_corner_khz"] = flicker / white / 1e3 if white > 0 else 0.0
    values["ring_pn_band"] = plant.ring_pn["band"]
    values["ring_pn_mhz"] = plant.ring_pn["f_hz"] / 1e6
    return values


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_figures(plant):
    """Figures of the edge model, and the info lines of its bandwidth cases."""
    from tutrin import control, model

    result = model.figures(plant, control.Controller)
    figures, info = {}, []
    for name, value in result.items():
        if isinstance(value, (list, tuple)) and all(isinstance(item, dict) for item in value):
            info += [" ".join(f"{key}={item[key]}" for key in item) for item in value]
        elif isinstance(value, dict):
            info.append(f"{name}: " + " ".join(f"{key}={value[key]}" for key in value))
        else:
            figures[name] = float(value)
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise RuntimeError(f"the model gave no {', '.join(missing)}")
    return figures, info


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            sys.stderr.write(f"modelbench: ${name} is not set\n")
            return 2
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    work = Path(os.environ["SIGNOFF_DIR"])
    started = time.process_time()

    # Hash the netlists before the characterisation starts, so that an edit
    # made while it runs is not credited to the plant.
    try:
        netlists = netlist_hash(ROOT)
    except PlantError as error:
        sys.stderr.write(f"modelbench: {error}\n")
        return 1

    def log(text):
        print(f"modelbench: {text}", flush=True)

    try:
        plant = characterise.characterise(
            corner, vdd, characterise.corner_temps(temp), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], work / "charac", log=log)
    except (characterise.CharacteriseError, measure.MeasureError, ValueError) as error:
        sys.stderr.write(f"modelbench: characterisation failed: {error}\n")
        return 1
    plant.netlist_sha256 = netlists
    command = f"signoff sim signoff/tutrin.toml model --corner {corner}"
    plant.to_json(work / "plant.json", generator=command)
    copy = os.environ.get("TUTRIN_PLANT_DIR")
    if copy:
        plant.to_json(Path(copy) / f"plant_{corner}.json", generator=f"make plants ({command})")

    for name, value in plant_figures(plant).items():
        print(measure.format_figure(name, float(value)))
    charac_cpu = time.process_time() - started + child_cpu()
    print(measure.format_figure("charac_cpu_s", charac_cpu))

    try:
        figures, info = model_figures(plant)
    except ImportError as error:
        sys.stderr.write(f"modelbench: the edge model or the controller is not built yet "
                         f"({error})\n")
        print(measure.format_figure("cpu_s", time.process_time() - started + child_cpu()))
        return 1
    except Exception:
        sys.stderr.write("modelbench: the model failed\n" + traceback.format_exc())
        return 1
    for line in info:
        print(f"info: {line}")
    for name, value in figures.items():
        print(measure.format_figure(name, value))
    print(measure.format_figure("cpu_s", time.process_time() - started + child_cpu()))
    return 0


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
