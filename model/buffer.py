"""Behavioural model of the rail-to-rail buffer."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

# Sign of each core device's current in the current summed into stage1.
# A device's own current error is -gm * dVt + I * dbeta / beta.
SUMMING_SIGN = {
    "source_out": +1, "source_in": -1,
    "nmos_pair_p": -1, "nmos_pair_n": +1,
    "pmos_pair_p": +1, "pmos_pair_n": -1,
    "mirror_out": -1, "mirror_in": +1,
}
MATCHED = (("pmos_pair_p", "pmos_pair_n"), ("nmos_pair_p", "nmos_pair_n"),
           ("source_out", "source_in"), ("mirror_out", "mirror_in"))


# First stage

def first_stage_transconductance(gm_pmos_pair, gm_nmos_pair):
    """Gm across the handover: each pair's device gm, folded or mirrored to stage1 at full weight."""
    return gm_pmos_pair + gm_nmos_pair


def cascode_resistance(gm_cascode, gds_cascode, gds_below):
    """Output resistance looking into a cascode over a resistance 1/gds_below."""
    return (gm_cascode + gds_cascode + gds_below) / (gds_cascode * gds_below)


def first_stage_resistance(devices):
    """Stage1 node resistance: the PMOS cascode branch against the NMOS cascode branch."""
    up = cascode_resistance(devices["pcas_out"]["gm"], devices["pcas_out"]["gds"],
                            devices["source_out"]["gds"] + devices["nmos_pair_p"]["gds"])
    down = cascode_resistance(devices["ncas_out"]["gm"], devices["ncas_out"]["gds"],
                              devices["mirror_out"]["gds"] + devices["pmos_pair_p"]["gds"])
    return up * down / (up + down)


def stage_gain(transconductance, resistance):
    return transconductance * resistance


def open_loop_gain(first_stage_gain, output_stage_gain):
    return first_stage_gain * output_stage_gain


def gain_error(vin, gain):
    """Follower output minus input from finite gain alone, referred to 0 V."""
    return -vin / (1 + gain)


# Mismatch and offset

def threshold_sigma(coefficient, area_um2):
    """Pelgrom: sigma of the threshold difference of one device against its nominal."""
    return coefficient / np.sqrt(area_um2)


def current_factor_sigma(factor_coefficient, area_um2, length_sigma, length, count):
    """Relative sigma of beta: mobility factor by area, and length spread averaged over the instances."""
    return np.hypot(factor_coefficient / np.sqrt(area_um2), length_sigma / length / np.sqrt(count))


def offset_sensitivities(devices, transconductance):
    """Follower error per volt of threshold shift and per unit of relative beta shift, for each device."""
    threshold, beta = {}, {}
    for role, sign in SUMMING_SIGN.items():
        threshold[role] = -sign * devices[role]["gm"] / transconductance
        beta[role] = sign * devices[role]["ids"] / transconductance
    return threshold, beta


def offset_sigma(threshold_sensitivity, beta_sensitivity, threshold_sigmas, beta_sigmas):
    """Sigma of the follower error from every matched device, all independent."""
    variance = 0
    for role in threshold_sensitivity:
        variance = variance + (threshold_sensitivity[role] * threshold_sigmas[role]) ** 2
        variance = variance + (beta_sensitivity[role] * beta_sigmas[role]) ** 2
    return np.sqrt(variance)


def draw_mismatch(threshold_sigmas, beta_sigmas, samples, seed):
    """Fixed-seed Gaussian draws of every device's threshold and beta shift."""
    generator = np.random.default_rng(seed)
    roles = sorted(threshold_sigmas)
    return {role: (generator.standard_normal(samples) * threshold_sigmas[role],
                   generator.standard_normal(samples) * beta_sigmas[role]) for role in roles}


def error_samples(systematic, threshold_sensitivity, beta_sensitivity, draws):
    """Follower error of each sample (rows) at each input level (columns)."""
    errors = np.tile(systematic, (len(next(iter(draws.values()))[0]), 1))
    for role, (threshold, beta) in draws.items():
        errors += np.outer(threshold, threshold_sensitivity[role]) + np.outer(beta, beta_sensitivity[role])
    return errors


def within_yield(errors, limit):
    """Share of samples whose largest error over the range stays within the limit."""
    return float(np.mean(np.max(np.abs(errors), axis=1) <= limit))


def common_mode_rejection_db(slope):
    """CMRR from the follower error's slope against the common-mode level."""
    return -20 * np.log10(np.maximum(np.abs(slope), 1e-15))


def gaussian_yield(sigma, limit, mean=0.0):
    """Share of a Gaussian within +/- limit, for checking sampled yields."""
    from scipy.stats import norm
    return float(norm.cdf((limit - mean) / sigma) - norm.cdf((-limit - mean) / sigma))


# Loop

@dataclass
class Loop:
    """Small-signal loop about one output level, with the first stage's large-signal limit.

    Cc runs from out to the Miller return, the source of the output-side NMOS
    cascode, which passes the return's voltage into stage1 as a current."""
    transconductance: float
    zero: float
    pole_a: float
    pole_b: float
    current_limit: float
    resistance_1: float
    capacitance_1: float
    miller: float
    return_conductance: float
    return_capacitance: float
    return_transconductance: float
    feedforward: float
    drain_gate: float
    driver: float
    conductance_2: float
    capacitance_2: float
    line_capacitance: float
    line_resistance: float
    sink: float
    edge_times: tuple = ()
    edge_currents: tuple = ()
    edge_feedthrough: tuple = ()
    slew_levels: tuple = ()
    slew_currents: tuple = ()
    slew_capacitances: tuple = ()


def sink_line(s, capacitance, resistance):
    """Admittance that out sees through the sink's gate line: a capacitance behind a resistance."""
    return s * capacitance / (1 + s * resistance * capacitance)


def first_stage_rolloff(s, loop):
    """Transconductance roll-off of the folded nodes and the mirror, one zero and two poles."""
    return (1 + s / loop.zero) / ((1 + s / loop.pole_a) * (1 + s / loop.pole_b))


def return_admittance(s, loop):
    """Admittance of the Miller return to ground: the cascode's source and the node's own capacitance."""
    return loop.return_conductance + s * loop.return_capacitance


def miller_feedback(s, loop):
    """Current into stage1 per volt of out, through Cc and the cascode, with out the only source."""
    return loop.return_transconductance * s * loop.miller / (return_admittance(s, loop) + s * loop.miller)


def open_loop(frequency, loop):
    """out / (inp - inn) of the two-stage amplifier, from the nodal equations of stage1, the Miller return and out.

    Gm is measured with the return open, so the part of the input current that enters at the return
    (the feedforward) reaches stage1 through the cascode; Cc diverts some of it, which the return's
    voltage against its open value carries. The feedforward is the first stage's own current, so it
    rolls off with Gm."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    rolloff = first_stage_rolloff(s, loop)
    gm = loop.transconductance * rolloff
    feedforward = loop.feedforward * rolloff
    admittance = return_admittance(s, loop)
    open_return = feedforward / admittance
    t = loop.return_transconductance
    size = s.shape
    # unknowns v1, vx, vo per unit input; rows are stage1, the return and out
    matrix = np.zeros(size + (3, 3), dtype=complex)
    right = np.zeros(size + (3,), dtype=complex)
    matrix[..., 0, 0] = 1 / loop.resistance_1 + s * (loop.capacitance_1 + loop.drain_gate)
    matrix[..., 0, 1] = -t
    matrix[..., 0, 2] = -s * loop.drain_gate
    right[..., 0] = -gm - t * open_return
    matrix[..., 1, 1] = admittance + s * loop.miller
    matrix[..., 1, 2] = -s * loop.miller
    right[..., 1] = feedforward
    matrix[..., 2, 0] = loop.driver - s * loop.drain_gate
    matrix[..., 2, 1] = -s * loop.miller
    matrix[..., 2, 2] = (loop.conductance_2 + s * (loop.capacitance_2 + loop.drain_gate + loop.miller)
                         + sink_line(s, loop.line_capacitance, loop.line_resistance))
    return np.linalg.solve(matrix, right[..., None])[..., 2, 0]


def crossover_and_margin(frequency, gain):
    """Unity-gain frequency and phase margin, from the first downward crossing of 0 dB."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    k = below[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = np.exp(np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    phase = np.unwrap(np.angle(gain))
    margin = 180 + np.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))
    return crossover, margin


def gain_margin(frequency, gain):
    """Minus the loop gain in dB where its phase first falls through -180 deg."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(below) == 0:
        raise ValueError("the loop phase never falls through -180 deg")
    k = below[0]
    fraction = (phase[k] + 180) / (phase[k] - phase[k + 1])
    magnitude = np.log(np.abs(gain[k])) + fraction * (np.log(np.abs(gain[k + 1])) - np.log(np.abs(gain[k])))
    return -20 * magnitude / np.log(10)


def slew_rate(current_limit, miller):
    """Slew rate of a Miller amplifier: the first stage's whole current into Cc."""
    return current_limit / miller


def steered_current(times, error, loop, limit):
    """First-stage current for a given input error, limited and then rolled off, as the step model has it."""
    from scipy.signal import lsim
    product = loop.pole_a * loop.pole_b
    # lsim needs evenly spaced times, which a transient's output is not
    uniform = np.linspace(times[0], times[-1], 4 * len(times))
    limited = -limit * np.tanh(loop.transconductance * np.interp(uniform, times, error) / limit)
    numerator = [product / loop.zero, product]
    denominator = [1, loop.pole_a + loop.pole_b, product]
    _, current, _ = lsim((numerator, denominator), limited, uniform)
    return np.interp(times, uniform, current)


def step_response(loop, start, end, edge=5e-9, duration=1e-6, points=4001, states=False):
    """Output of the follower after an input step, with the first stage limited to its slewing current.

    Where the loop carries a table of slewing current against the output level, the limit follows it,
    and so does the capacitance through which the moving tails draw on that current.
    The currents that the input edge adds into stage1 and out through the pairs, measured on the core
    alone, are added as they came.
    Voltages are taken about the final operating point, so the output ends near 0 V."""
    rise = start - end
    product = loop.pole_a * loop.pole_b
    capacitance = np.array([[loop.capacitance_1 + loop.drain_gate, 0, -loop.drain_gate],
                            [0, loop.return_capacitance + loop.miller, -loop.miller],
                            [-loop.drain_gate, -loop.miller, loop.capacitance_2 + loop.drain_gate + loop.miller]])

    def source(time):
        return end + rise * max(0.0, 1 - time / edge)

    def edge_current(time, currents):
        if not len(currents) or time > loop.edge_times[-1]:
            return 0.0
        return np.interp(time, loop.edge_times, currents)

    def derivative(time, state):
        v1, vx, vo, line, x1, x2 = state
        error = source(time) - vo
        limit, tail = loop.current_limit, 0.0
        if len(loop.slew_levels):
            limit = np.interp(vo, loop.slew_levels, loop.slew_currents)
            tail = np.interp(vo, loop.slew_levels, loop.slew_capacitances)
        steering = np.tanh(loop.transconductance * error / limit)
        stage_current = product * (x1 + x2 / loop.zero) + edge_current(time, loop.edge_currents)
        driver = max(-loop.driver * v1, -loop.sink)
        into_line = (vo - line) / loop.line_resistance
        currents = np.array([stage_current - v1 / loop.resistance_1 + loop.return_transconductance * vx,
                             -loop.return_conductance * vx,
                             driver - loop.conductance_2 * vo - into_line + edge_current(time, loop.edge_feedthrough)])
        # while the pairs are steered, the tails' own capacitance takes part of
        # the current as the output moves, which couples out into stage1
        capacitance[0, 2] = -loop.drain_gate - tail * steering ** 2
        return [*np.linalg.solve(capacitance, currents), into_line / loop.line_capacitance,
                x2, -product * x1 - (loop.pole_a + loop.pole_b) * x2 - limit * steering]

    # start settled at the first level
    vo = start
    v1 = -vo * loop.conductance_2 / loop.driver
    held = v1 / loop.resistance_1
    state = [v1, 0.0, vo, vo, held / product, 0.0]
    times = np.linspace(0, duration, points)
    solved = solve_ivp(derivative, (0, duration), state, method="LSODA", t_eval=times,
                       max_step=edge / 5, rtol=1e-8, atol=1e-10)
    if not solved.success:
        raise RuntimeError(f"step response did not solve: {solved.message}")
    return (solved.t, solved.y) if states else (solved.t, solved.y[2])


def settling_time(times, output, band, final=None):
    """Time of the last exit from the band around the final value."""
    final = output[-1] if final is None else final
    outside = np.nonzero(np.abs(output - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        raise ValueError("the output has not settled by the end of the run")
    before, after = abs(output[last] - final) - band, abs(output[last + 1] - final) - band
    return times[last] + (times[last + 1] - times[last]) * before / (before - after)


# Noise

def input_noise(core_density, output_current_density, frequency, loop):
    """Input-referred density: the core's own, and the output stage's current referred through Cc and Gm."""
    s = 2j * np.pi * frequency
    output_referred = output_current_density * np.abs(1 / loop.resistance_1 + miller_feedback(s, loop)) / (
        loop.driver * loop.transconductance)
    return np.hypot(core_density, output_referred)
