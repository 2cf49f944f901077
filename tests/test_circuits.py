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


def test_configuration_lists_leaf_cells_and_every_bench():
    config = tomllib.loads((ROOT / "signoff" / "buffer.toml").read_text())
    assert config["library"]["cells"] == LEAF_CELLS
    benches = {bench["name"] for bench in config["bench"]}
    limits = tomllib.loads((ROOT / "signoff" / "buffer.limits.toml").read_text())
    needed = {row["figure"].split(".")[0] for row in limits["spec"] + config["spec"]}
    print("benches:", ", ".join(sorted(benches)))
    assert needed - {"model"} <= benches


def benches_of(config):
    text = (ROOT / "signoff" / config).read_text()
    return sorted(ROOT / bench["deck"] for bench in tomllib.loads(text)["bench"] if "deck" in bench)


DECKS = benches_of("buffer.toml")
BLOCK_DECKS = benches_of("core.toml")


def test_every_deck_belongs_to_a_configuration():
    listed = set(DECKS) | set(BLOCK_DECKS)
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        print(f"checking that {deck.name} is run")
        assert deck in listed, f"{deck.name} is in no configuration"


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_bench_feeds_the_buffer_as_specified(deck):
    text = deck.read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert ".include circuit/buffer.spice" in text
    assert re.search(r"^ib 0 ibias 5u$", text, re.M), "5 uA into ibias from the bench"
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
    assert re.search(r"^chold_cm inn_cm cm_ac 1$", text, re.M)
    assert re.search(r"^vcm_ac cm_ac 0 dc 0 ac 1$", text, re.M)
    assert re.search(r"^vin_cm src_cm 0 dc \{vin\} ac 1$", text, re.M)


def test_step_edges_are_5ns():
    settle = (ROOT / "benches" / "settle.sp").read_text()
    assert "{t_rise} 0.6 {t_rise+5n} 1.8" in settle
    assert "{t_fall} 1.8 {t_fall+5n} 0.6" in settle
    startup = (ROOT / "benches" / "startup.sp").read_text()
    assert "27u {v_low} 27.005u {v_high}" in startup
    assert "25u {vdd} 25.005u 0 30u 0 30.005u {vdd}" in startup
