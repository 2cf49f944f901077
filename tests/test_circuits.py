"""Rules that the buffer's netlists and testbenches keep."""

import re
import tomllib
from pathlib import Path

import pytest

from tools import netlist

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd", "cparasitic"}
LEAF_CELLS = ["bias", "core", "output_stage"]
LEAST_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}


@pytest.fixture(scope="module")
def cells():
    return netlist.read(ROOT / "circuit" / "buffer.spice")


def test_buffer_ports(cells):
    print("checking the buffer's port order")
    assert cells["buffer"].ports == [
        "vdd", "vss", "ibias", "enable", "low_power", "inp", "inn", "out"]


def test_leaf_cells_have_own_files(cells):
    for name in LEAF_CELLS:
        print(f"checking circuit/{name}.spice")
        assert name in netlist.read(ROOT / "circuit" / f"{name}.spice")
        assert name in cells


def test_no_ideal_elements(cells):
    for cell in cells.values():
        print(f"checking {cell.name} for ideal elements")
        assert cell.primitives == [], f"{cell.name} holds {cell.primitives}"


def test_only_kit_devices_and_own_cells(cells):
    for cell in cells.values():
        for instance in cell.instances:
            assert instance.cell in KIT_DEVICES or instance.cell in cells, (
                f"{cell.name}.{instance.name} uses {instance.cell}")


def test_no_multiplier_on_any_instance(cells):
    for cell in cells.values():
        for instance in cell.instances:
            assert "m" not in instance.params, f"{cell.name}.{instance.name} has m="


def test_mos_lengths_rated_for_full_supply(cells):
    checked = 0
    for cell in cells.values():
        for instance in cell.instances:
            if instance.cell in LEAST_LENGTH:
                length = netlist.value(instance.params["l"])
                assert length >= LEAST_LENGTH[instance.cell] * 0.999, (
                    f"{cell.name}.{instance.name} has l={instance.params['l']}")
                checked += 1
    print(f"{checked} MOS lengths checked")
    assert checked > 40


def test_sink_and_reference_units_are_long(cells):
    units = [i for i in cells["bias"].instances
             if i.name.startswith(("xmref", "xmn_nsink")) or i.name.endswith("_copy")]
    print(f"{len(units)} reference, copy and sink-line devices")
    assert len(units) >= 10
    for device in units:
        assert netlist.value(device.params["l"]) >= 2e-6, device.name
    sink = next(i for i in cells["output_stage"].instances if i.name == "xmn_sink")
    assert netlist.value(sink.params["l"]) >= 2e-6


def test_pmos_pair_in_own_well(cells):
    for name in ("xmp_inp", "xmp_inn"):
        device = next(i for i in cells["core"].instances if i.name == name)
        drain, gate, source, bulk = device.nodes
        assert bulk == source == "tail_p"


def test_every_corner_is_locked():
    limits = tomllib.loads((ROOT / "signoff" / "buffer.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    print("corners:", ", ".join(corners))
    assert set(corners) == {"typical", "slow_cold", "slow_hot", "fast_cold"}
    assert corners["slow_cold"]["vdd"] == 2.7 and corners["slow_cold"]["temp"] == -40
    assert corners["slow_hot"]["temp"] == 85 and corners["fast_cold"]["vdd"] == 3.6


def read_toml(path):
    return tomllib.loads((ROOT / path).read_text())


def bench_decks(config):
    return {bench["name"]: ROOT / bench["deck"] for bench in config["bench"] if "deck" in bench}


def test_configuration_lists_the_macro_its_leaves_and_every_bench():
    config = read_toml("signoff/buffer.toml")
    assert config["library"]["cells"] == LEAF_CELLS + ["buffer"]
    assert config["library"]["layout"] == "build/layout/{cell}.gds"
    benches = {bench["name"] for bench in config["bench"]}
    limits = read_toml("signoff/buffer.limits.toml")
    needed = {row["figure"].split(".")[0] for row in limits["spec"] + config["spec"]}
    print("benches:", ", ".join(sorted(benches)))
    assert needed <= benches


def benches_of(config):
    text = (ROOT / "signoff" / config).read_text()
    return sorted(ROOT / bench["deck"] for bench in tomllib.loads(text)["bench"] if "deck" in bench)


DECKS = sorted(set(benches_of("buffer.toml")) | set(benches_of("devices.toml")))
BLOCK_DECKS = benches_of("core.toml") + benches_of("output_stage.toml")
LEAF_DECKS = BLOCK_DECKS + benches_of("bias.toml")


def test_every_deck_belongs_to_a_configuration():
    listed = set(DECKS) | set(LEAF_DECKS) | set(benches_of("macro.toml"))
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        print(f"checking that {deck.name} is run")
        assert deck in listed, f"{deck.name} is in no configuration"


def test_buffer_benches_read_nodes_and_sources_only():
    # The extracted core's devices are renumbered, and one failed device
    # probe voids every figure of its run.
    for name, deck in bench_decks(read_toml("signoff/buffer.toml")).items():
        print(f"checking {name} for device probes")
        code = [line for line in deck.read_text().splitlines() if not line.startswith("*")]
        assert not any("@" in line for line in code), f"{name} reads a device"


@pytest.mark.parametrize("deck", LEAF_DECKS, ids=[deck.stem for deck in LEAF_DECKS])
def test_leaf_benches_read_nodes_and_sources_only(deck):
    print(f"checking {deck.name} for device probes")
    code = [line for line in deck.read_text().splitlines() if not line.startswith("*")]
    assert not any("@" in line for line in code), f"{deck.name} reads a device"
    assert re.search(r"^ib 0 ibias 5u$", deck.read_text(), re.M), "5 uA into ibias from the bench"


def test_devices_configuration_matches_the_buffer():
    devices = read_toml("signoff/devices.toml")
    buffer = read_toml("signoff/buffer.toml")
    limits = read_toml("signoff/buffer.limits.toml")
    assert devices["kind"] == limits["kind"] == "models"
    assert devices["kit"] == limits["kit"]
    assert devices["library"] == {"cells": LEAF_CELLS, "schematic": buffer["library"]["schematic"]}
    assert "layout" not in devices["library"], "device figures are judged on the schematic"
    assert devices["corner"] == limits["corner"]
    assert devices["spice"] == buffer["spice"]
    benches = bench_decks(devices)
    assert set(benches) == {"devices", "cascode"}
    modes = {}
    for row in devices["spec"]:
        print(f"checking row {row['name']}")
        assert row["figure"].split(".")[0] in benches
        assert set(row["at"]) == {"low_power"}
        level = row["at"]["low_power"]
        modes.setdefault(row["figure"], []).extend(level if isinstance(level, list) else [level])
        assert "corners" not in row and "samples" not in row, "every corner, nominal"
    for figure, levels in modes.items():
        assert sorted(levels) == [0, 1], f"{figure}: both modes, each once"


def test_devices_rows_restate_the_device_rows():
    rows = {row["name"]: row for row in read_toml("signoff/devices.toml")["spec"]}
    buffer_rows = {row["name"] for row in read_toml("signoff/buffer.toml")["spec"]}
    assert {"tail_p_saturation", "tail_n_saturation", "output_cascode_current"} <= set(rows)
    assert not set(rows) & buffer_rows
    assert rows["tail_p_saturation"]["min"] == rows["tail_n_saturation"]["min"] == 50
    assert rows["tail_n_off_share"]["max"] == rows["tail_p_off_share"]["max"] == 0.01
    assert rows["input_gm_flatness_fast"]["min"] == 0.87
    assert rows["input_gm_flatness_fast"]["at"] == {"low_power": 0}
    assert rows["input_gm_flatness_low_power"]["min"] == 0.85
    assert rows["input_gm_flatness_low_power"]["at"] == {"low_power": 1}
    assert rows["cascode_gm_ratio"]["min"] == 3
    assert rows["generator_current"]["max"] == 3
    assert (rows["line_ratio"]["min"], rows["line_ratio"]["max"]) == (4.85, 5.15)
    assert rows["output_cascode_current"]["min"] == 1


def test_own_buffer_rows():
    rows = {row["name"]: row for row in read_toml("signoff/buffer.toml")["spec"]}
    kick = rows["bias_kick"]
    assert (kick["figure"], kick["max"], kick["at"]) == ("settle.bias_kick_mv", 20, {"low_power": [0, 1]})
    assert "corners" not in kick
    cmrr = rows["cmrr_mismatch"]
    assert (cmrr["figure"], cmrr["min"], cmrr["samples"]) == ("cmrr.cmrr_db", 55, 40)
    assert "statistic" not in cmrr, "every sample must hold"
    assert cmrr["corners"] == ["typical", "slow_hot"] and cmrr["reason"]
    assert cmrr["at"] == {"low_power": [0, 1], "vin": ["0.4", "{vdd-0.4}"]}


def test_handover_jump_and_distortion_rows():
    rows = {row["name"]: row for row in read_toml("signoff/buffer.toml")["spec"]}
    handover = {"low_power": [0, 1], "cload": ["0.5p", "4p"], "vin": ["0.9", "1.1", "1.3", "1.5"]}
    assert (rows["handover_phase_margin"]["min"], rows["handover_phase_margin"]["at"]) == (55, handover)
    assert (rows["handover_gain_margin"]["min"], rows["handover_gain_margin"]["at"]) == (10, handover)
    for name in ("handover_phase_margin", "handover_gain_margin", "fullstep_jump_fast", "fullstep_jump_low_power",
                 "distortion_fast", "distortion_low_power"):
        print(f"checking row {name} at every corner")
        assert "corners" not in rows[name] and "samples" not in rows[name]
    assert rows["distortion_fast"]["at"] == {"low_power": 0, "fin": "10k"}
    assert rows["distortion_low_power"]["at"] == {"low_power": 1, "fin": "2k"}
    assert rows["distortion_fast"]["max"] == rows["distortion_low_power"]["max"] == -80
    assert "50 mV" in rows["fullstep_jump_fast"]["about"] and "50 mV" in rows["fullstep_jump_low_power"]["about"]


def test_distortion_records_stay_out_of_ci():
    records = read_toml("records/distortion.toml")
    assert records["include"] == ["signoff/buffer.toml"]
    assert not (ROOT / "signoff" / "distortion.toml").exists()
    rows = {row["name"]: row for row in records["spec"]}
    assert rows["distortion_mismatch"]["samples"] == 40
    assert rows["distortion_mismatch"]["corners"] == ["typical", "slow_hot"]
    assert all(row.get("stretch") for row in rows.values()), "the records gate nothing"


def test_crossings_stay_out_of_ci():
    crossings = read_toml("crossings/corners.toml")
    assert not (ROOT / "signoff" / "crossings.toml").exists()
    assert read_toml("crossings/crossings.toml")["include"] == ["signoff/buffer.toml", "crossings/corners.toml"]
    assert read_toml("crossings/devices.toml")["include"] == ["signoff/devices.toml", "crossings/corners.toml"]
    found = {(c["process"], c["vdd"], c["temp"], c.get("res"), c.get("cap")) for c in crossings["corner"]}
    print(f"{len(found)} crossings")
    assert found == {
        ("ff", 2.7, 85, "wcs", "wcs"), ("ff", 2.7, 85, "bcs", "bcs"),
        ("ss", 3.6, -40, "bcs", "bcs"),
        ("tt", 3.3, 27, "wcs", "wcs"), ("tt", 3.3, 27, "bcs", "bcs"),
        ("sf", 2.7, -40, None, None), ("sf", 2.7, 85, None, None),
        ("fs", 2.7, -40, None, None), ("fs", 2.7, 85, None, None)}
    locked = {corner["name"] for corner in read_toml("signoff/buffer.limits.toml")["corner"]}
    assert not locked & {corner["name"] for corner in crossings["corner"]}


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_bench_feeds_the_buffer_as_specified(deck):
    text = deck.read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert ".include circuit/buffer.spice" in text
    copies = re.findall(r"^x\w+ vdd 0 (\w+) enable low_power \w+ \w+ \w+ buffer$", text, re.M)
    references = re.findall(r"^ib\w* 0 (\w+) 5u$", text, re.M)
    print(f"{deck.stem}: {len(copies)} buffer copies, references into {', '.join(references)}")
    assert copies, "the deck instantiates the buffer"
    assert sorted(copies) == sorted(references), "5 uA from the bench into each copy's own ibias"
    assert len(set(references)) == len(references)
    assert "{low_power*vdd}" in text
    assert re.search(r"^cl\w* \S+ 0 \{cload\}$", text, re.M)
    assert re.search(r"^rin\w* \S+ \S+ 1k", text, re.M), "1 kOhm source resistance"
    assert "set num_threads=1" in text


@pytest.mark.parametrize("deck", BLOCK_DECKS, ids=[deck.stem for deck in BLOCK_DECKS])
def test_block_bench_feeds_its_cell_as_the_buffer_does(deck):
    text = deck.read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert ".include circuit/buffer.spice" not in text, "the cell under test comes from signoff"
    assert ".include circuit/bias.spice" in text
    assert re.search(r"^ib 0 ibias 5u$", text, re.M), "5 uA into ibias from the bench"
    assert "{low_power*vdd}" in text
    assert re.search(r"^rin\w* \S+ \S+ 1k", text, re.M), "1 kOhm source resistance"
    assert "set num_threads=1" in text


def test_cmrr_drives_both_inputs():
    text = (ROOT / "benches" / "cmrr.sp").read_text()
    assert re.search(r"^vin_cm src_cm 0 dc \{vin\} ac 1$", text, re.M), "1 V on inp"
    assert re.search(r"^vinject_cm inn_cm out_cm dc 0 ac 1$", text, re.M), "1 V on inn above out"
    assert re.search(r"^vin_dm src_dm 0 dc \{vin\} ac 0$", text, re.M)
    assert re.search(r"^vinject_dm inn_dm out_dm dc 0 ac 1$", text, re.M)
    assert "let gain_dm = -v(out_dm) / v(inn_dm)" in text
    assert "let gain_cm = v(out_cm) * (1 + gain_dm)" in text
    assert "ac lin 1 10 10" in text


def test_settle_watches_every_bias_line():
    text = (ROOT / "benches" / "settle.sp").read_text()
    lines = ["ptail", "psource", "pcas", "ncas", "vswitch", "nsink"]
    assert re.search(r"^foreach line " + " ".join(lines) + "$", text, re.M)
    for line in lines:
        assert f"v(xdut.{line})" in text.split("foreach")[0], f"{line} is saved"
    assert "at=$&t_rise" in text and "at=$&t_fall" in text


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_params(text):
    """Evaluate the .param lines of a deck that hold numbers and sums of earlier ones."""
    params = {"vdd": 3.3, "low_power": 0}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            expression = re.sub(r"(\d+(?:\.\d+)?)([fpnum])\b",
                                lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})", value.strip("{}"))
            params[name] = eval(expression, {}, dict(params))
    return params


def test_step_edges_are_5ns():
    settle = (ROOT / "benches" / "settle.sp").read_text()
    assert "{t_rise} 0.6 {t_rise+5n} 1.8" in settle
    assert "{t_fall} 1.8 {t_fall+5n} 0.6" in settle


def test_startup_waits_40us_after_each_event():
    text = (ROOT / "benches" / "startup.sp").read_text()
    times = deck_params(text)
    print({name: value for name, value in times.items() if name.startswith("t_")})
    assert "pwl(0 0 {t_ramp} {vdd})" in text
    assert times["t_ramp"] == pytest.approx(10e-6)
    assert "{t_off} {vdd} {t_off+5n} 0 {t_on} 0 {t_on+5n} {vdd}" in text
    assert "{t_move} {v_low} {t_move+5n} {v_high}" in text
    assert times["t_final_ramp"] - times["t_ramp"] >= 40e-6
    assert times["t_final_on"] - times["t_on"] >= 40e-6
    assert times["t_final_ramp"] < times["t_off"] < times["t_move"] < times["t_on"]
    assert times["t_final_on"] < times["t_end"]
    assert "find v(out) at=$&t_final_ramp" in text and "find v(out) at=$&t_final_on" in text
    assert re.search(r"^tran \S+ \$&t_end 0 10n$", text, re.M), "step limit of 10 ns"
