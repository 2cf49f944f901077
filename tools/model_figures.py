"""Figures and curves that the model bench writes."""

import csv
import json
import math
from pathlib import Path

import numpy as np

DEFAULT_FOLDER = "build/signoff/buffer/spec/model"

# figure name: parameter, conditions, unit
FIGURES = {
    "model_settle_ns": ("Settling, rising step", "fast mode, 0.6 V to 1.8 V, 4 pF, 1 mV", "ns"),
    "model_fall_ns": ("Settling, falling step", "fast mode, 1.8 V to 0.6 V, 4 pF, 1 mV", "ns"),
    "model_settle_lp_ns": ("Settling, rising step", "low-power mode, 0.6 V to 1.8 V, 4 pF, 1 mV", "ns"),
    "model_fall_lp_ns": ("Settling, falling step", "low-power mode, 1.8 V to 0.6 V, 4 pF, 1 mV", "ns"),
    "tran_settle_ns": ("Settling, rising step, transistors in the model bench",
                       "fast mode, 0.6 V to 1.8 V, 4 pF, 1 mV", "ns"),
    "tran_fall_ns": ("Settling, falling step, transistors in the model bench",
                     "fast mode, 1.8 V to 0.6 V, 4 pF, 1 mV", "ns"),
    "settle_error_pct": ("Settling, model against transistors", "fast mode, rising step", "%"),
    "fall_error_pct": ("Settling, model against transistors", "fast mode, falling step", "%"),
    "model_slew_vus": ("Slew rate, tail current into Cc", "fast mode", "V/us"),
    "model_slew_lp_vus": ("Slew rate, tail current into Cc", "low-power mode", "V/us"),
    "model_crossover_mhz": ("Loop crossover, largest", "fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V", "MHz"),
    "model_crossover_lp_mhz": ("Loop crossover", "low-power mode, 4 pF, input at VDD/2", "MHz"),
    "model_phase_margin_deg": ("Phase margin, least", "fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V", "deg"),
    "model_phase_margin_lp_deg": ("Phase margin", "low-power mode, 4 pF, input at VDD/2", "deg"),
    "model_gain_margin_db": ("Gain margin, least", "fast mode, 4 pF, inputs 0.4 V, VDD/2, VDD − 0.4 V", "dB"),
    "model_gain_margin_lp_db": ("Gain margin", "low-power mode, 4 pF, input at VDD/2", "dB"),
    "model_gain_db": ("Open-loop DC gain, least", "fast mode, inputs 0.2 V to VDD − 0.2 V", "dB"),
    "model_gain_lp_db": ("Open-loop DC gain, least", "low-power mode, inputs 0.2 V to VDD − 0.2 V", "dB"),
    "model_offset_sigma_p_mv": ("Random offset, sigma", "fast mode, PMOS pair alone conducting", "mV"),
    "model_offset_sigma_n_mv": ("Random offset, sigma", "fast mode, NMOS pair alone conducting", "mV"),
    "model_offset_sigma_p_lp_mv": ("Random offset, sigma", "low-power mode, PMOS pair alone conducting", "mV"),
    "model_offset_sigma_n_lp_mv": ("Random offset, sigma", "low-power mode, NMOS pair alone conducting", "mV"),
    "model_noise_nv": ("Input-referred noise density, largest", "fast mode, 100 kHz, inputs 0.4 V, VDD/2, VDD − 0.4 V",
                       "nV/rtHz"),
    "model_yield_follow": ("Follower error yield, within 10 mV",
                           "fast mode, 0.2 V to VDD − 0.2 V, 100000 samples", ""),
    "model_yield_follow_lp": ("Follower error yield, within 10 mV",
                              "low-power mode, 0.2 V to VDD − 0.2 V, 100000 samples", ""),
    "model_yield_cmrr_low": ("CMRR yield, at least 55 dB", "fast mode, input 0.4 V, 100000 samples", ""),
    "model_yield_cmrr_high": ("CMRR yield, at least 55 dB", "fast mode, input VDD − 0.4 V, 100000 samples", ""),
    "model_yield_cmrr_low_lp": ("CMRR yield, at least 55 dB", "low-power mode, input 0.4 V, 100000 samples", ""),
    "model_yield_cmrr_high_lp": ("CMRR yield, at least 55 dB", "low-power mode, input VDD − 0.4 V, 100000 samples",
                                 ""),
    "model_cmrr_low_db": ("CMRR exceeded by 97.5 % of samples", "fast mode, input 0.4 V", "dB"),
    "model_cmrr_high_db": ("CMRR exceeded by 97.5 % of samples", "fast mode, input VDD − 0.4 V", "dB"),
    "model_cmrr_low_lp_db": ("CMRR exceeded by 97.5 % of samples", "low-power mode, input 0.4 V", "dB"),
    "model_cmrr_high_lp_db": ("CMRR exceeded by 97.5 % of samples", "low-power mode, input VDD − 0.4 V", "dB"),
}

# README row: the model figure beside it
ROW_FIGURES = {
    "settle_fast": "model_settle_ns",
    "fall_fast": "model_fall_ns",
    "settle_low_power": "model_settle_lp_ns",
    "fall_low_power": "model_fall_lp_ns",
    "phase_margin": "model_phase_margin_deg",
    "open_loop_gain": "model_gain_db",
    "noise": "model_noise_nv",
    "follower_error_yield": "model_yield_follow",
}

SHARES = {name for name in FIGURES if name.startswith("model_yield_")}
CURVE_COLUMNS = ("vin_v", "gm_p_us", "gm_n_us", "gain_model_db", "gain_block_db",
                 "offset_sys_mv", "offset_sigma_mv")


class ModelError(ValueError):
    pass


def read_corner(path, corner):
    """Return the figures of one corner's figures.json, every one of FIGURES and no other."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model figures at {path}")
    try:
        content = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(content, dict) or not isinstance(content.get("figures"), dict):
        raise ModelError(f"{path} has no figures object")
    if content.get("corner") != corner:
        raise ModelError(f"{path} names corner {content.get('corner')!r}, not {corner}")
    figures = content["figures"]
    missing = sorted(set(FIGURES) - set(figures))
    unknown = sorted(set(figures) - set(FIGURES))
    if missing or unknown:
        raise ModelError(f"{path}: missing {', '.join(missing) or 'none'}, unknown {', '.join(unknown) or 'none'}")
    for name, number in figures.items():
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ModelError(f"{path}: {name} is {number!r}")
        if name in SHARES and not 0 <= number <= 1:
            raise ModelError(f"{path}: {name} is {number}, not a share")
    return {name: float(number) for name, number in figures.items()}


def read_figures(folder, corners):
    """Return corner -> figures, from folder/<corner>/figures.json for every corner."""
    if not corners:
        raise ModelError("no corners to read the model at")
    return {corner: read_corner(Path(folder) / corner / "figures.json", corner) for corner in corners}


def newest(folder, corners, name="figures.json"):
    """Return the newest of the corners' model files, which dates the model's run."""
    paths = [Path(folder) / corner / name for corner in corners]
    for path in paths:
        if not path.is_file():
            raise ModelError(f"no model file at {path}")
    return max(paths, key=lambda path: path.stat().st_mtime)


def read_curves(path):
    """Return column -> array from a curves.csv, with vin_v rising."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model curves at {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        records = [record for record in reader if record]
    if header is None or [name.strip() for name in header] != list(CURVE_COLUMNS):
        raise ModelError(f"{path} does not have the columns {', '.join(CURVE_COLUMNS)}")
    if len(records) < 2:
        raise ModelError(f"{path} holds fewer than two levels")
    try:
        table = np.array([[float(word) for word in record] for record in records])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(CURVE_COLUMNS):
        raise ModelError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path}: vin_v does not rise")
    if np.any(table[:, CURVE_COLUMNS.index("offset_sigma_mv")] < 0):
        raise ModelError(f"{path}: offset_sigma_mv is negative")
    return {name: table[:, index] for index, name in enumerate(CURVE_COLUMNS)}
