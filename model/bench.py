"""Model bench at signoff's corner."""

import csv
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import blocks
from model import buffer as model

ROOT = Path(__file__).resolve().parent.parent
LOAD = 4e-12
BAND = 1e-3
NOISE_FREQUENCY = 100e3
SAMPLES = 100_000
SEED = 20261225
LIMIT = 10e-3
CMRR_LIMIT_DB = 55
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"


class BenchError(RuntimeError):
    pass


def corner_from_environment():
    """The corner that signoff sets, and the files that it writes for the command."""
    try:
        corner = blocks.Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                               Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                               Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BenchError(f"signoff sets {missing.args[0]}, and it is not set") from None
    for path in (corner.header, corner.cells):
        if not path.is_file():
            raise BenchError(f"no file at {path}")
    return corner


def mismatch_coefficients(pdk_root):
    """Pelgrom and spread coefficients of the kit's HV devices, from its mismatch library."""
    path = Path(pdk_root) / MISMATCH_LIBRARY
    if not path.is_file():
        raise BenchError(f"no mismatch library at {path}")
    found = dict(re.findall(r"(?m)^\.param\s+sg13g2_hv_(\w+)\s*=\s*(\S+)", path.read_text()))
    coefficients = {}
    for kind in ("nmos", "pmos"):
        try:
            coefficients[kind] = {name: float(found[f"{kind}_{name}_mm"]) for name in ("delvto", "factuo", "dl")}
        except KeyError as missing:
            raise BenchError(f"{path} lacks {missing.args[0]}") from None
    return coefficients


def defines_buffer(path):
    """Whether signoff's netlist holds the drawn macro's own extraction."""
    return re.search(r"(?im)^\s*\.subckt\s+buffer\s", Path(path).read_text()) is not None


def wrapper(folder, path=ROOT / "circuit" / "buffer.spice"):
    """The buffer's own subcircuit without its includes, since the cells come from signoff."""
    text = "\n".join(line for line in path.read_text().splitlines() if not line.lower().startswith(".include"))
    target = Path(folder) / "buffer_wrapper.spice"
    target.write_text(text + "\n")
    return target


# Parameters from the block runs

def fit_response(frequency, measured, top, shape, start, relative=True, bounds=(-np.inf, np.inf)):
    """Positive parameters of shape(s, *parameters), fitted to a measured response up to top."""
    keep = frequency <= top
    s = 2j * np.pi * frequency[keep]
    target = measured[keep]
    weight = np.abs(target) if relative else 1.0

    def residual(logs):
        difference = (shape(s, *np.exp(logs)) - target) / weight
        return np.concatenate([difference.real, difference.imag])

    return tuple(np.exp(least_squares(residual, np.log(start), bounds=bounds).x))


def fit_rolloff(frequency, transconductance, top):
    """Zero and two poles of Gm(f) / Gm(0) up to top."""
    return fit_response(frequency, transconductance / transconductance[0].real, top,
                        lambda s, zero, pole_a, pole_b: (1 + s / zero) / ((1 + s / pole_a) * (1 + s / pole_b)),
                        [2 * np.pi * 100e6, 2 * np.pi * 50e6, 2 * np.pi * 500e6], relative=False,
                        bounds=(np.log(2 * np.pi * 1e5), np.log(2 * np.pi * 1e11)))


def rolloff_top(frequency, transconductance, crossover):
    """Top of the roll-off fit: five times the crossover, or an octave below the notch above it."""
    above = frequency > crossover
    notch = frequency[above][np.argmin(np.abs(transconductance[above]))]
    return min(5 * crossover, notch / 2)


def fit_capacitance(frequency, admittance, top=100e6):
    """A capacitance from an admittance that is s C up to top."""
    return fit_response(frequency, admittance, top, lambda s, capacitance: s * capacitance, [1e-12])[0]


def fit_return(frequency, admittance, top=100e6):
    """Conductance and capacitance of the Miller return to ground."""
    return fit_response(frequency, admittance, top, lambda s, conductance, capacitance: conductance + s * capacitance,
                        [max(admittance[0].real, 1e-9), 0.3e-12])


def fit_output_node(frequency, admittance, top=100e6):
    """Conductance, capacitance and the sink line's capacitance and resistance seen at out."""
    start = [admittance[0].real, 0.3e-12, max(admittance[0].imag / (2 * np.pi * frequency[0]), 0.5e-12), 30e3]
    return fit_response(frequency, admittance, top,
                        lambda s, conductance, capacitance, line_capacitance, line_resistance:
                        conductance + s * capacitance + model.sink_line(s, line_capacitance, line_resistance),
                        start)


def at(frequency, values, target):
    """Value of a frequency response at the nearest point to target."""
    return values[np.argmin(np.abs(np.log(frequency / target)))]


def width_ratio(devices, diode):
    if {device.length for device in devices} != {diode.length}:
        raise BenchError(f"the diode of {diode.devices[0].name} and its copies differ in length")
    return sum(device.width for device in devices) / diode.width


def loop_at(level, core, output, lines, diodes, roles, sink_devices):
    """Loop parameters with the core at input level and the output stage at the same output level."""
    k = core.levels.index(level)
    j = output.levels.index(level)
    frequency, forward = output.forward[j]
    _, input_admittance = output.input[j]
    _, output_admittance = output.output[j]
    _, through_miller = output.miller[j]
    driver = -forward[0].real
    branch = forward + driver
    drain_gate = fit_capacitance(frequency, branch)
    miller = fit_capacitance(frequency, through_miller)

    # The return's impedance and transfer come from a test current with stage1
    # held; its open voltage per volt of input is the feedforward current over
    # its admittance, read at the lowest frequency where both are real.
    back = core.returns[k]
    return_conductance, return_capacitance = fit_return(back.frequency, 1 / back.impedance)
    return_transconductance = (back.transfer[0] / back.impedance[0]).real
    feedforward = (back.open_voltage[0] / back.impedance[0]).real

    # The loop closes through inn, whose signal passes the NMOS mirror. Above
    # a few times the crossover that Gm / Cc sets, the mirror and cascode
    # nodes add a notch that three parameters cannot follow, so the fit stops
    # at five times that crossover. In the NMOS pair's range the notch lies
    # only 4 to 8 times above the crossover, and a window that reaches it
    # leaves one real pole near 25 MHz with the other at its bound, which
    # makes the rising step overshoot where the transistors do not. The fit
    # therefore also stops an octave below the notch.
    core_frequency, _, transconductance = core.transconductance[k]
    gm = transconductance[0].real
    crossover = gm / (2 * np.pi * miller)
    zero, pole_a, pole_b = fit_rolloff(core_frequency, transconductance,
                                       top=rolloff_top(core_frequency, transconductance, crossover))
    # node capacitances read near that crossover
    core_frequency, core_admittance = core.admittance[k]
    resistance_1 = 1 / core_admittance[0].real
    capacitance_1 = (at(core_frequency, core_admittance, crossover).imag
                     + at(frequency, input_admittance - branch, crossover).imag) / (2 * np.pi * crossover)
    conductance_2, capacitance_2, line_capacitance, line_resistance = fit_output_node(
        frequency, output_admittance - branch - through_miller)
    capacitance_2 += LOAD

    return model.Loop(
        transconductance=gm, zero=zero, pole_a=pole_a, pole_b=pole_b,
        current_limit=lines["ptail"] * width_ratio(roles["tail"].devices, diodes["ptail"]),
        resistance_1=resistance_1, capacitance_1=capacitance_1,
        miller=miller, return_conductance=return_conductance, return_capacitance=return_capacitance,
        return_transconductance=return_transconductance, feedforward=feedforward,
        drain_gate=drain_gate, driver=driver,
        conductance_2=conductance_2, capacitance_2=capacitance_2,
        line_capacitance=line_capacitance, line_resistance=line_resistance,
        sink=lines["nsink"] * width_ratio(sink_devices, diodes["nsink"]))


def sigmas(roles, coefficients):
    threshold, beta = {}, {}
    for role in model.SUMMING_SIGN:
        device = roles[role]
        kit = coefficients[device.kind]
        threshold[role] = model.threshold_sigma(kit["delvto"], device.area)
        beta[role] = model.current_factor_sigma(kit["factuo"], device.area, kit["dl"], device.length, len(device.devices))
    return threshold, beta


# Transistors

def transistor_settle(corner):
    """The whole buffer's fast-mode settle transient, with the settle bench's own measures."""
    folder = corner.folder / "settle"
    folder.mkdir(parents=True, exist_ok=True)
    bench = (ROOT / "benches" / "settle.sp").read_text().splitlines()
    body = [line for line in bench[1:] if not line.lower().startswith(".include")]
    includes = [f'.include "{corner.header}"', f'.include "{corner.cells}"']
    if not defines_buffer(corner.cells):
        includes.append(f'.include "{wrapper(folder)}"')
    text = "\n".join([bench[0], *includes, *body])
    if ".param low_power=0" not in text:
        raise BenchError("the settle bench no longer starts in fast mode")
    output = blocks.simulate(folder, "settle", text)
    return blocks.values(output, ["settle_ns", "fall_ns", "slew_rise_early", "slew_fall"])


# Whole model at one mode

def evaluate(corner, low_power, coefficients, with_noise):
    vdd = corner.vdd
    # The low-power mode is judged at the step's ends and at VDD/2 alone,
    # because each of its held operating points takes ngspice several seconds.
    loop_levels = [0.4, round(vdd / 2, 4), round(vdd - 0.4, 4)] if not low_power else [round(vdd / 2, 4)]
    levels = sorted({0.6, 1.8, *loop_levels})
    noise_levels = loop_levels if with_noise else []
    cells = blocks.cells(corner.cells)
    core = blocks.run_core(corner, cells["core"], low_power, levels, noise_levels)
    output = blocks.run_output_stage(corner, low_power, levels, noise_levels)
    lines, diodes = blocks.run_bias(corner, cells["bias"], low_power)
    sink_devices = blocks.driven(cells["output_stage"], "nsink", ("out", "vss"))
    loops = {level: loop_at(level, core, output, lines, diodes, core.roles, sink_devices) for level in levels}

    figures, details, curves = {}, {}, {}
    suffix = "_lp" if low_power else ""
    curves["loops"] = {f"{level:g}": {key: value for key, value in vars(loop).items() if np.isscalar(value)}
                       for level, loop in loops.items()}

    # settling, both steps, each on the loop of its final level, with the
    # first stage's current and edge charge from the core's own step
    steps = {}
    for name, start, end in (("rise", 0.6, 1.8), ("fall", 1.8, 0.6)):
        loop = loops[end]
        stage1 = float(np.interp(end, core.vin, core.stage1))
        slew = blocks.run_core_slew(corner, low_power, start, end, stage1, loop.current_limit / loop.miller,
                                    f"core_slew_{name}")

        # keep the part of the ramp where the pairs are fully steered; nearer the
        # final level the tanh of the model takes over
        steered = np.abs(slew.ramp_levels - end) > 2 * loop.current_limit / loop.transconductance
        if np.count_nonzero(steered) < 10:
            raise BenchError(f"the {name} ramp never steers the pairs fully")
        levels_on_ramp = slew.ramp_levels[steered]
        order = np.argsort(levels_on_ramp)
        still = np.interp(levels_on_ramp, slew.static_levels, slew.static_currents)
        tail = (slew.ramp_currents[steered] - still) / slew.rate
        # what the edge adds beyond the steering that the model itself gives
        start_limit = abs(np.interp(start, slew.static_levels, slew.static_currents))
        edge_currents = slew.edge_stage1 - model.steered_current(slew.edge_times, slew.edge_inputs, loop, start_limit)
        steps[name] = dataclasses.replace(loop, edge_times=slew.edge_times, edge_currents=edge_currents,
                                          edge_feedthrough=slew.edge_feedthrough,
                                          slew_levels=levels_on_ramp[order] - end,
                                          slew_currents=np.abs(still[order]), slew_capacitances=tail[order])
        details[f"slew_{name}_ua"] = float(np.mean(np.abs(still))) * 1e6
        details[f"tail_capacitance_{name}_pf"] = float(np.mean(tail)) * 1e12
        details[f"edge_{name}_pc"] = float(np.trapezoid(edge_currents, slew.edge_times)) * 1e12
    rise_loop, fall_loop = steps["rise"], steps["fall"]
    times, rising = model.step_response(rise_loop, start=0.6 - 1.8, end=0.0, duration=(1 + 4 * low_power) * 1e-6)
    figures[f"model_settle{suffix}_ns"] = model.settling_time(times, rising, BAND) * 1e9
    times_fall, falling = model.step_response(fall_loop, start=1.8 - 0.6, end=0.0, duration=(1 + 4 * low_power) * 1e-6)
    figures[f"model_fall{suffix}_ns"] = model.settling_time(times_fall, falling, BAND) * 1e9
    figures[f"model_slew{suffix}_vus"] = model.slew_rate(rise_loop.current_limit, rise_loop.miller) / 1e6
    curves["step"] = (times, rising, falling)

    # loop at the phase-margin levels, least margin over them
    frequency = np.logspace(3, 10, 1401)
    margins, gain_margins = {}, {}
    for level in loop_levels:
        gain = model.open_loop(frequency, loops[level])
        margins[level] = model.crossover_and_margin(frequency, gain)
        gain_margins[level] = model.gain_margin(frequency, gain)
    least = min(margins, key=lambda level: margins[level][1])
    figures[f"model_crossover{suffix}_mhz"] = max(crossover for crossover, _ in margins.values()) / 1e6
    figures[f"model_phase_margin{suffix}_deg"] = margins[least][1]
    figures[f"model_gain_margin{suffix}_db"] = min(gain_margins.values())
    curves["loop"] = (frequency, model.open_loop(frequency, loops[least]), least)

    # DC gain and offset against the input level
    devices = core.devices
    gm = model.first_stage_transconductance(devices["pmos_pair_p"]["gm"], devices["nmos_pair_p"]["gm"])
    first = model.stage_gain(gm, model.first_stage_resistance(devices))
    second = np.interp(core.vin, levels, [loops[level].driver / loops[level].conductance_2 for level in levels])
    gain = model.open_loop_gain(first, second)
    block_gain = np.abs(core.delta_dm) * second
    figures[f"model_gain{suffix}_db"] = float(np.min(20 * np.log10(gain)))
    details["block_gain_db"] = float(np.min(20 * np.log10(block_gain)))

    threshold_sigmas, beta_sigmas = sigmas(core.roles, coefficients)
    threshold_sensitivity, beta_sensitivity = model.offset_sensitivities(devices, gm)
    sigma = model.offset_sigma(threshold_sensitivity, beta_sensitivity, threshold_sigmas, beta_sigmas)
    systematic = core.error - model.gain_error(core.vin, gain)
    pmos_only = devices["nmos_pair_p"]["gm"] < 0.01 * gm
    nmos_only = devices["pmos_pair_p"]["gm"] < 0.01 * gm
    figures[f"model_offset_sigma_p{suffix}_mv"] = float(np.max(sigma[pmos_only])) * 1e3
    figures[f"model_offset_sigma_n{suffix}_mv"] = float(np.max(sigma[nmos_only])) * 1e3
    details["offset_sigma_mv"] = float(np.max(sigma)) * 1e3

    # yields over the samples
    draws = model.draw_mismatch(threshold_sigmas, beta_sigmas, SAMPLES, SEED + low_power)
    errors = model.error_samples(core.error, threshold_sensitivity, beta_sensitivity, draws)
    figures[f"model_yield_follow{suffix}"] = model.within_yield(errors, LIMIT)
    details["error_p999_mv"] = float(np.quantile(np.max(np.abs(errors), axis=1), 0.999)) * 1e3
    systematic_slope = core.delta_cm / core.delta_dm
    for name, level in (("low", 0.4), ("high", round(vdd - 0.4, 4))):
        slope = np.interp(level, core.vin, systematic_slope)
        for role, (threshold, beta) in draws.items():
            slope = slope + threshold * np.interp(level, core.vin, np.gradient(threshold_sensitivity[role], core.vin))
            slope = slope + beta * np.interp(level, core.vin, np.gradient(beta_sensitivity[role], core.vin))
        cmrr = model.common_mode_rejection_db(slope)
        figures[f"model_yield_cmrr_{name}{suffix}"] = float(np.mean(cmrr >= CMRR_LIMIT_DB))
        details[f"cmrr_{name}_p001_db"] = float(np.quantile(cmrr, 0.001))
        # the quantile that the least of 40 samples lands near
        figures[f"model_cmrr_{name}{suffix}_db"] = float(np.quantile(cmrr, 0.025))
        details[f"cmrr_{name}_systematic_db"] = float(model.common_mode_rejection_db(np.interp(level, core.vin, systematic_slope)))
    details["tail_from_bias_ua"] = rise_loop.current_limit * 1e6
    details["tail_in_core_ua"] = float(np.max(devices["tail"]["ids"])) * 1e6

    if with_noise:
        densities = [model.input_noise(core.noise[level], output.noise[level], NOISE_FREQUENCY, loops[level])
                     for level in noise_levels]
        figures["model_noise_nv"] = float(max(densities)) * 1e9

    curves["details"] = details
    curves["level"] = {"vin_v": core.vin, "gm_p_us": devices["pmos_pair_p"]["gm"] * 1e6,
                       "gm_n_us": devices["nmos_pair_p"]["gm"] * 1e6, "gain_model_db": 20 * np.log10(gain),
                       "gain_block_db": 20 * np.log10(block_gain), "offset_sys_mv": systematic * 1e3,
                       "offset_sigma_mv": sigma * 1e3}
    return figures, curves


def write_curves(folder, curves):
    level = curves["level"]
    with open(folder / "curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(list(level))
        for row in zip(*level.values()):
            writer.writerow([f"{value:.6g}" for value in row])
    times, rising, falling = curves["step"]
    np.savetxt(folder / "model_step.txt", np.column_stack([times, rising, falling]),
               header="time rising falling", comments="", fmt="%.6e")
    frequency, gain, level_used = curves["loop"]
    np.savetxt(folder / "model_loop.txt", np.column_stack([frequency, np.abs(gain), np.degrees(np.angle(gain))]),
               header=f"frequency magnitude phase_deg vin={level_used}", comments="", fmt="%.6e")


def write_parameters(folder, parameters, details):
    """Loop parameters of each mode and level, and the block figures behind them."""
    plain = {mode: {level: {name: float(value) for name, value in loop.items()} for level, loop in loops.items()}
             for mode, loops in parameters.items()}
    blocks_found = {mode: {name: float(value) for name, value in found.items()} for mode, found in details.items()}
    (folder / "parameters.json").write_text(json.dumps({"loops": plain, "blocks": blocks_found}, indent=1) + "\n")


def main():
    corner = corner_from_environment()
    print(f"model: corner {corner.name}, {corner.vdd} V, cells from {corner.cells}", flush=True)
    coefficients = mismatch_coefficients(os.environ.get("PDK_ROOT", "/opt/pdk"))

    figures, curves = evaluate(corner, 0, coefficients, with_noise=True)
    low_power, low_power_curves = evaluate(corner, 1, coefficients, with_noise=False)
    figures |= low_power
    write_parameters(corner.folder, {"fast": curves["loops"], "low_power": low_power_curves["loops"]},
                     {"fast": curves["details"], "low_power": low_power_curves["details"]})

    transistors = transistor_settle(corner)
    figures["tran_settle_ns"] = transistors["settle_ns"]
    figures["tran_fall_ns"] = transistors["fall_ns"]
    figures["settle_error_pct"] = 100 * abs(figures["model_settle_ns"] - transistors["settle_ns"]) / transistors["settle_ns"]
    figures["fall_error_pct"] = 100 * abs(figures["model_fall_ns"] - transistors["fall_ns"]) / transistors["fall_ns"]

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"the model's {name} is not a number")
    write_curves(corner.folder, curves)
    (corner.folder / "figures.json").write_text(json.dumps({"corner": corner.name, "figures": figures}, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, RuntimeError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
