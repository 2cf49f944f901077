"""Known answers for the buffer's model and its block readers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model import buffer as model
from model import bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "blocks"


def single_pole_loop(current_limit=1.0):
    """A follower whose second stage is so fast that it settles with tau = Cc / Gm, with a return
    node so stiff that Cc acts as if it were tied to stage1."""
    return model.Loop(transconductance=100e-6, zero=1e12, pole_a=1e11, pole_b=1.1e11,
                      current_limit=current_limit, resistance_1=1e12, capacitance_1=1e-12,
                      miller=1e-12, return_conductance=10e-3, return_capacitance=0.0,
                      return_transconductance=10e-3, feedforward=0.0, drain_gate=0.0, driver=10e-3,
                      conductance_2=1e-9, capacitance_2=1e-12,
                      line_capacitance=1e-21, line_resistance=1.0, sink=1.0)


# Settling

def test_settling_time_of_an_exponential():
    print("checking the 1 mV exit of a 1 V exponential with tau = 10 ns")
    times = np.linspace(0, 200e-9, 20001)
    output = np.exp(-times / 10e-9)
    expected = 10e-9 * math.log(1000)
    assert model.settling_time(times, output, 1e-3, final=0.0) == pytest.approx(expected, rel=1e-3)


def test_settling_time_of_a_critically_damped_two_pole_step():
    print("checking the 1 mV exit of (1 + wt) exp(-wt), solved by bisection")
    omega = 2 * math.pi * 10e6
    times = np.linspace(0, 500e-9, 50001)
    error = (1 + omega * times) * np.exp(-omega * times)
    low, high = 0.0, 500e-9
    for _ in range(100):
        middle = (low + high) / 2
        if (1 + omega * middle) * math.exp(-omega * middle) > 1e-3:
            low = middle
        else:
            high = middle
    assert model.settling_time(times, 1 - error, 1e-3, final=1.0) == pytest.approx(low, rel=1e-3)


def test_settling_time_takes_the_last_exit_in_either_order():
    print("checking that an early excursion and a late one both set the exit")
    times = np.linspace(0, 100e-9, 1001)
    late = np.zeros_like(times)
    late[(times > 60e-9) & (times < 70e-9)] = 2e-3
    early = np.zeros_like(times)
    early[(times > 10e-9) & (times < 20e-9)] = 2e-3
    assert 69e-9 < model.settling_time(times, late, 1e-3, final=0.0) < 70.1e-9
    assert 19e-9 < model.settling_time(times, early, 1e-3, final=0.0) < 20.1e-9


def test_settling_time_fails_when_the_run_ends_outside_the_band():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        model.settling_time(times, np.ones_like(times), 1e-3, final=0.0)


def test_small_step_settles_with_the_single_pole_time_constant():
    print("checking a 10 mV step of a follower with tau = Cc / Gm = 10 ns")
    times, output = model.step_response(single_pole_loop(), start=-10e-3, end=0.0, edge=0.1e-9, duration=200e-9)
    expected = 10e-9 * math.log(10)
    assert model.settling_time(times, output, 1e-3) == pytest.approx(expected, rel=0.03)


def test_large_step_slews_at_current_over_miller_capacitance():
    print("checking the ramp of a 1 V step limited to 10 uA into 1 pF")
    loop = single_pole_loop(current_limit=10e-6)
    times, output = model.step_response(loop, start=-1.0, end=0.0, edge=0.1e-9, duration=300e-9)
    middle = (output > -0.7) & (output < -0.3)
    slope = np.polyfit(times[middle], output[middle], 1)[0]
    assert slope == pytest.approx(model.slew_rate(10e-6, 1e-12), rel=0.02)
    assert model.slew_rate(10e-6, 1e-12) == pytest.approx(10e6)


# Loop

def test_indirect_loop_crossover_and_margin():
    print("checking Gm/Cc = 15.9 MHz with the return's zero at four times that")
    loop = single_pole_loop()
    # a driver so strong that stage1 barely moves, so out / vin is
    # Gm / (s Cc) * (1 + s Cc / g) with the return's g = t = 4 Gm
    loop.driver = 10.0
    loop.return_conductance = loop.return_transconductance = 4 * loop.transconductance
    frequency = np.logspace(5, 10, 5001)
    crossover, margin = model.crossover_and_margin(frequency, model.open_loop(frequency, loop))
    # |L| = 1 where (1 / x) sqrt(1 + (x / 4)^2) = 1, x = omega Cc / Gm, so x^2 = 16 / 15
    x = math.sqrt(16 / 15)
    assert crossover == pytest.approx(x * 1e8 / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(90 + math.degrees(math.atan(x / 4)), abs=0.5)


def test_gain_margin_of_three_equal_poles():
    print("checking 8 / (1 + s / p)^3, whose phase reaches -180 deg at sqrt(3) p with |L| = 1")
    frequency = np.logspace(3, 9, 6001)
    pole = 2 * math.pi * 1e6
    gain = 8 / (1 + 2j * np.pi * frequency / pole) ** 3
    assert model.gain_margin(frequency, gain) == pytest.approx(0.0, abs=0.05)
    assert model.gain_margin(frequency, gain / 10) == pytest.approx(20.0, abs=0.05)


def test_gain_margin_needs_a_crossing():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(ValueError):
        model.gain_margin(frequency, 10 / (1 + 2j * np.pi * frequency / 1e4))


def test_crossover_needs_a_crossing():
    frequency = np.logspace(3, 6, 10)
    with pytest.raises(ValueError):
        model.crossover_and_margin(frequency, np.full(10, 10.0 + 0j))


def test_rolloff_fit_stops_an_octave_below_a_near_notch():
    print("checking the roll-off fit's top with a notch at 80 MHz and at 1 GHz, crossover 16 MHz")
    frequency = np.logspace(4, 9, 101)
    near = 1 + np.log(frequency / 80e6) ** 2 + 0j
    far = 1 + np.log(frequency / 1e9) ** 2 + 0j
    assert bench.rolloff_top(frequency, near, 16e6) == pytest.approx(40e6, rel=0.01)
    assert bench.rolloff_top(frequency, far, 16e6) == pytest.approx(80e6)


# Yields

def test_gaussian_yield_at_three_sigma():
    print("checking the 3-sigma Gaussian yield 0.99730")
    assert model.gaussian_yield(1.0, 3.0) == pytest.approx(0.9973002, abs=1e-6)


def test_sampled_yield_matches_the_gaussian_tail():
    print("checking 100000 fixed-seed samples against the 3-sigma tail")
    draws = model.draw_mismatch({"device": 1.0}, {"device": 0.0}, 100_000, seed=7)
    errors = model.error_samples(np.zeros(3), {"device": np.ones(3)}, {"device": np.zeros(3)}, draws)
    sampled = model.within_yield(errors, 3.0)
    spread = math.sqrt(0.9973 * 0.0027 / 100_000)
    assert abs(sampled - 0.9973002) < 5 * spread


def test_yield_judges_the_worst_level_in_either_order():
    print("checking that the worst level fails a sample wherever it lies")
    first = np.array([[20e-3, 0.0, 0.0], [1e-3, 1e-3, 1e-3]])
    last = first[:, ::-1]
    assert model.within_yield(first, 10e-3) == 0.5
    assert model.within_yield(last, 10e-3) == 0.5


def test_offset_sensitivity_of_a_pair_alone():
    print("checking that a pair alone refers its own threshold at unity")
    devices = {role: {"gm": np.array([0.0]), "ids": np.array([0.0])} for role in model.SUMMING_SIGN}
    devices["pmos_pair_p"] = {"gm": np.array([100e-6]), "ids": np.array([10e-6])}
    threshold, beta = model.offset_sensitivities(devices, np.array([100e-6]))
    assert abs(threshold["pmos_pair_p"][0]) == pytest.approx(1.0)
    assert abs(beta["pmos_pair_p"][0]) == pytest.approx(0.1)
    sigma = model.offset_sigma(threshold, beta, {role: 1e-3 for role in threshold}, {role: 0.0 for role in beta})
    assert sigma[0] == pytest.approx(1e-3)


def test_pelgrom_and_length_spread():
    assert model.threshold_sigma(4.5e-3, 120.0) == pytest.approx(4.5e-3 / math.sqrt(120))
    assert model.current_factor_sigma(0.0, 1.0, 3e-9, 1.5e-6, 4) == pytest.approx(1e-3)


def test_mismatch_coefficients_from_a_typed_library(tmp_path):
    library = tmp_path / bench.MISMATCH_LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text((CASES / "mismatch.lib").read_text())
    coefficients = bench.mismatch_coefficients(tmp_path)
    assert coefficients["pmos"]["delvto"] == pytest.approx(0.0045)
    assert coefficients["nmos"]["factuo"] == pytest.approx(0.005)


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.mismatch_coefficients(tmp_path)


# Block outputs

def test_roles_found_with_drain_and_source_swapped():
    print("checking the role of each core device in a Magic-style netlist")
    roles = blocks.core_roles(blocks.cells(CASES / "swapped_core.spice")["core"])
    assert [device.name for device in roles["pmos_pair_p"].devices] == ["x0", "x1"]
    assert roles["pmos_pair_p"].area == pytest.approx(30.0)
    assert roles["tail"].length == pytest.approx(2e-6)
    assert "x12" not in [device.name for role in roles.values() for device in role.devices]


def test_roles_of_the_schematic_core():
    roles = blocks.core_roles(blocks.cells(ROOT / "circuit" / "core.spice")["core"])
    assert roles["source_out"].area == pytest.approx(97.5 * 2)


def test_a_missing_role_fails():
    with pytest.raises(blocks.BlockError, match="nmos_pair_p"):
        blocks.core_roles(blocks.cells(CASES / "core_without_nmos_pair_p.spice")["core"])


def test_diode_drawn_in_fingers_is_one_role():
    print("reading a bias line's diode drawn as four fingers, drain and source in either order")
    bias = blocks.cells(CASES / "fingered_bias.spice")["bias"]
    diode = blocks.diode(bias, "ptail")
    assert sorted(device.name for device in diode.devices) == ["x0", "x1", "x2", "x3"]
    assert diode.width == pytest.approx(40e-6)
    assert diode.length == pytest.approx(2e-6)


def test_line_without_a_diode_fails():
    bias = blocks.cells(CASES / "fingered_bias.spice")["bias"]
    with pytest.raises(blocks.BlockError, match="no diode on nsink"):
        blocks.diode(bias, "nsink")


def test_garbled_block_table_fails():
    with pytest.raises(blocks.BlockError):
        blocks.table(CASES / "garbled_ac.txt", "frequency", ["gm_re", "gm_im"])


def test_block_table_without_a_column_fails():
    with pytest.raises(blocks.BlockError, match="gm_im"):
        blocks.table(CASES / "short_ac.txt", "frequency", ["gm_re", "gm_im"])


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.table(tmp_path / "core_ac_0.txt", "frequency", ["gm_re"])


def test_missing_or_garbled_printed_value_fails():
    with pytest.raises(blocks.BlockError):
        blocks.values("held_noise_0 = 3.2e-08\n", ["held_noise_1"])
    with pytest.raises(blocks.BlockError):
        blocks.values("held_noise_0 = nan(x)\n", ["held_noise_0"])


def test_bench_without_its_corner_fails(tmp_path):
    print("checking that the model bench exits non-zero without signoff's files")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "3.3", "SIGNOFF_DIR": str(tmp_path),
                    "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no file at" in done.stderr
    assert not (tmp_path / "figures.json").exists()


def test_model_bench_simulates_every_leaf_block():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "buffer.toml").read_text())
    model_bench = [entry for entry in config["bench"] if entry["name"] == "model"]
    assert len(model_bench) == 1
    assert model_bench[0]["command"] == "build/venv/bin/python -m model.bench"
    assert model_bench[0]["cell"] == config["library"]["cells"]
