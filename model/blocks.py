"""Block simulations for the model."""

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tools import netlist
from tools.plot_step import WaveformError, read_waveform

DECKS = Path(__file__).parent / "decks"
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|no such command|unable to open|undefined parameter|measure .* failed", re.I | re.M)

# Roles of the core's devices, by type, gate and the pair of channel nets.
# Magic may swap drain and source, so the channel nets are a set.
CORE_ROLES = {
    "pmos_pair_p": ("pmos", "inp", {"tail_p", "mirror_out"}),
    "pmos_pair_n": ("pmos", "inn", {"tail_p", "mirror_in"}),
    "nmos_pair_p": ("nmos", "inp", {"tail_n", "fold_out"}),
    "nmos_pair_n": ("nmos", "inn", {"tail_n", "fold_in"}),
    "source_out": ("pmos", "psource", {"vdd", "fold_out"}),
    "source_in": ("pmos", "psource", {"vdd", "fold_in"}),
    "mirror_out": ("nmos", "mirror_gate", {"vss", "mirror_out"}),
    "mirror_in": ("nmos", "mirror_gate", {"vss", "mirror_in"}),
    "pcas_out": ("pmos", "pcas", {"fold_out", "stage1"}),
    "ncas_out": ("nmos", "ncas", {"mirror_out", "stage1"}),
    "tail": ("pmos", "ptail", {"vdd", "tail_p"}),
}
QUANTITIES = ("gm", "ids", "gds")


class BlockError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float


@dataclass
class Role:
    kind: str
    devices: list = field(default_factory=list)

    @property
    def area(self):
        """Gate area in um2, summed over the instances (fingers once extracted)."""
        return sum(device.width * device.length for device in self.devices) * 1e12

    @property
    def width(self):
        return sum(device.width for device in self.devices)

    @property
    def length(self):
        lengths = {device.length for device in self.devices}
        if len(lengths) != 1:
            raise BlockError(f"a role mixes lengths {sorted(lengths)}")
        return lengths.pop()


def cells(path):
    """Parse the cells that signoff hands the bench, extracted or schematic."""
    try:
        return netlist.parse(Path(path).read_text())
    except (OSError, netlist.NetlistError) as error:
        raise BlockError(f"cannot read the cells at {path}: {error}") from None


def transistors(cell):
    """Each kit MOS of a cell as (device, gate, set of channel nets)."""
    for instance in cell.instances:
        match = re.fullmatch(r"sg13_hv_([np])mos", instance.cell.lower())
        if not match or len(instance.nodes) != 4:
            continue
        drain, gate, source, _ = (node.lower() for node in instance.nodes)
        device = Device(instance.name.lower(), match[1] + "mos", netlist.value(instance.params.get("w", "0")),
                        netlist.value(instance.params.get("l", "0")))
        yield device, gate, {drain, source}


def core_roles(cell):
    """Group the core's transistors by role; every role must be found."""
    roles = {name: Role(kind) for name, (kind, _, _) in CORE_ROLES.items()}
    for device, gate, channel in transistors(cell):
        for name, (kind, role_gate, role_channel) in CORE_ROLES.items():
            if device.kind == kind and gate == role_gate and channel == role_channel:
                roles[name].devices.append(device)
    missing = [name for name, role in roles.items() if not role.devices]
    if missing:
        raise BlockError(f"the core lacks devices for {', '.join(missing)}")
    return roles


def diode(cell, line):
    """The diode-connected fingers that set a bias line, as one role."""
    found = [device for device, gate, channel in transistors(cell) if gate == line and line in channel]
    if not found:
        raise BlockError(f"no diode on {line}")
    return Role(found[0].kind, found)


def driven(cell, gate, channel):
    """Every transistor of a cell with this gate and these channel nets."""
    found = [device for device, own_gate, own_channel in transistors(cell)
             if own_gate == gate and own_channel == set(channel)]
    if not found:
        raise BlockError(f"no transistor with gate {gate} between {' and '.join(channel)}")
    return found


def probe(path, device, quantity):
    return f"@n.{path}.{device.name}.nsg13_hv_{device.kind}[{quantity}]"


def deck(template, header, cells_path, parameters, control):
    """A runnable deck: the corner's header and cells, the parameters, the circuit, then its control."""
    title, _, circuit = (DECKS / template).read_text().partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{cells_path}"']
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [circuit, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run one deck with ngspice in its folder; return its output, or fail on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"model: simulating {name}", flush=True)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    print(f"model: {name} done in {time.monotonic() - started:.1f} s", flush=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    found = ERROR.search(done.stdout)
    if done.returncode != 0 or found:
        where = found[0].strip() if found else f"exit code {done.returncode}"
        raise BlockError(f"ngspice failed on {name}: {where}; see {folder / (name + '.log')}")
    return done.stdout


def values(output, names):
    """The named 'name = number' lines of a run; a missing or unreadable one fails."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
        if not matches:
            raise BlockError(f"the run printed no {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise BlockError(f"{name} is not a number: {matches[-1]!r}") from None
    return found


def table(path, scale, columns):
    """Scale and named columns of an ngspice wrdata file written with its vector names."""
    try:
        return read_waveform(path, tuple(columns), scale=scale)
    except WaveformError as error:
        raise BlockError(str(error)) from None


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    cells: Path
    folder: Path


@dataclass
class CoreRun:
    """What the core deck measured at one mode, against the input level."""
    vin: np.ndarray
    error: np.ndarray
    stage1: np.ndarray
    delta_dm: np.ndarray
    delta_cm: np.ndarray
    devices: dict
    roles: dict
    levels: list
    transconductance: list
    admittance: list
    returns: list
    noise: list


@dataclass
class ReturnNode:
    """The Miller return with stage1 held: its voltage with the port open per volt of input, its
    impedance to a test current, and the current that test current sends into stage1."""
    frequency: np.ndarray
    open_voltage: np.ndarray
    impedance: np.ndarray
    transfer: np.ndarray


def run_core(corner, core, low_power, levels, noise_levels, delta=10e-6, delta_cm=10e-3):
    """Sweep the core between its bias block and output stage, then probe held copies at each level."""
    roles = core_roles(core)
    columns = [probe("xcore", device, quantity)
               for role in roles.values() for device in role.devices for quantity in QUANTITIES]
    parameters = {"low_power": low_power, "cload": "4p", "delta": delta, "delta_cm": delta_cm}
    folder = corner.folder / f"core_{low_power}"

    # sweep, two steps below the first level judged
    saved = ["v(inp)", "v(out)", "v(stage1)", "v(stage1_dm)", "v(stage1_cm)", *columns]
    simulate(folder, "core_sweep", deck("core_sweep.sp", corner.header, corner.cells, parameters, [
        "save " + " ".join(saved), f"dc vin 0.1 {corner.vdd - 0.2:.4f} 0.025", "wrdata core_dc.txt " + " ".join(saved)]))
    sweep = table(folder / "core_dc.txt", "v-sweep", saved)

    # set the held copies to the follower's levels and run each level
    runs = []
    for index, level in enumerate(levels):
        out = np.interp(level, sweep["v(inp)"], sweep["v(out)"])
        stage1 = np.interp(level, sweep["v(inp)"], sweep["v(stage1)"])
        runs += [f"alter vheld_p dc={level:.6g}",
                 f"alter vheld_n dc={out:.9g}", f"alter vhold_gm dc={stage1:.9g}",
                 f"alter vheld_np dc={level:.6g}", f"alter vheld_nn dc={out:.9g}", f"alter vhold_gn dc={stage1:.9g}",
                 f"alter vheld_yp dc={level:.6g}", f"alter vheld_yn dc={out:.9g}", f"alter vhold_y dc={stage1:.9g}",
                 f"alter vheld_xp dc={level:.6g}", f"alter vheld_xn dc={out:.9g}", f"alter vhold_x dc={stage1:.9g}",
                 "ac dec 20 10k 1g",
                 "let gm_re = -real(i(vhold_gm))", "let gm_im = -imag(i(vhold_gm))",
                 "let gn_re = real(i(vhold_gn))", "let gn_im = imag(i(vhold_gn))",
                 "let y_re = -real(i(vhold_y))", "let y_im = -imag(i(vhold_y))",
                 "let open_re = real(v(mirror_gm))", "let open_im = imag(v(mirror_gm))",
                 f"wrdata core_ac_{index}.txt gm_re gm_im gn_re gn_im y_re y_im open_re open_im",
                 # the test current runs alone, because the copies share their bias lines
                 "alter vheld_p acmag=0", "alter vheld_nn acmag=0", "alter vhold_y acmag=0", "alter itest acmag=1",
                 "ac dec 20 10k 1g",
                 "let z_re = real(v(mirror_x))", "let z_im = imag(v(mirror_x))",
                 "let t_re = real(i(vhold_x))", "let t_im = imag(i(vhold_x))",
                 f"wrdata core_return_{index}.txt z_re z_im t_re t_im",
                 "alter vheld_p acmag=1", "alter vheld_nn acmag=1", "alter vhold_y acmag=1", "alter itest acmag=0"]
        if level in noise_levels:
            runs += ["noise v(held_current) vheld_p lin 1 100k 100k",
                     f"let held_noise_{index} = inoise_spectrum", f"print held_noise_{index}"]
    output = simulate(folder, "core_levels", deck("core_held.sp", corner.header, corner.cells, parameters, runs))

    judged = sweep["v(inp)"] >= 0.2 - 1e-9
    devices = {}
    for name, role in roles.items():
        devices[name] = {quantity: sum(np.abs(sweep[probe("xcore", device, quantity)][judged]) for device in role.devices)
                         for quantity in QUANTITIES}
    transconductance, admittance, returns, noise = [], [], [], {}
    for index, level in enumerate(levels):
        ac = table(folder / f"core_ac_{index}.txt", "frequency",
                   ["gm_re", "gm_im", "gn_re", "gn_im", "y_re", "y_im", "open_re", "open_im"])
        transconductance.append((ac["frequency"], ac["gm_re"] + 1j * ac["gm_im"], ac["gn_re"] + 1j * ac["gn_im"]))
        admittance.append((ac["frequency"], ac["y_re"] + 1j * ac["y_im"]))
        back = table(folder / f"core_return_{index}.txt", "frequency", ["z_re", "z_im", "t_re", "t_im"])
        if not np.allclose(back["frequency"], ac["frequency"]):
            raise BlockError(f"the return run at level {level} has other frequencies than the held copies")
        returns.append(ReturnNode(frequency=back["frequency"], open_voltage=ac["open_re"] + 1j * ac["open_im"],
                                  impedance=back["z_re"] + 1j * back["z_im"],
                                  transfer=back["t_re"] + 1j * back["t_im"]))
        if level in noise_levels:
            noise[level] = values(output, [f"held_noise_{index}"])[f"held_noise_{index}"]
    return CoreRun(vin=sweep["v(inp)"][judged], error=(sweep["v(out)"] - sweep["v(inp)"])[judged],
                   stage1=sweep["v(stage1)"][judged],
                   delta_dm=(sweep["v(stage1_dm)"] - sweep["v(stage1)"])[judged] / delta,
                   delta_cm=(sweep["v(stage1_cm)"] - sweep["v(stage1)"])[judged] / delta_cm,
                   devices=devices, roles=roles, levels=list(levels),
                   transconductance=transconductance, admittance=admittance, returns=returns, noise=noise)


@dataclass
class OutputRun:
    """Admittances of the output stage at each output level, with stage1 at balance, and the
    current that out drives through Cc into the held Miller return."""
    levels: list
    balance: list
    forward: list
    input: list
    output: list
    miller: list
    noise: dict


def run_output_stage(corner, low_power, levels, noise_levels):
    """Find the stage1 level that holds each output level, then drive stage1 and out in turn."""
    folder = corner.folder / f"output_{low_power}"
    parameters = {"low_power": low_power}
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vload dc={level:.6g}",
                    f"dc vdrive {corner.vdd - 2:.4f} {corner.vdd - 0.2:.4f} 5m",
                    f"meas dc balance_{index} find v(stage1) when i(vload)=0",
                    f"print balance_{index}",
                    f"alter vdrive dc=$&balance_{index}",
                    "alter vdrive acmag=1", "alter vload acmag=0", "ac dec 20 10k 1g",
                    "let forward_re = real(i(vload))", "let forward_im = imag(i(vload))",
                    "let input_re = -real(i(vdrive))", "let input_im = -imag(i(vdrive))",
                    f"wrdata output_drive_{index}.txt forward_re forward_im input_re input_im",
                    "alter vdrive acmag=0", "alter vload acmag=1", "ac dec 20 10k 1g",
                    "let output_re = -real(i(vload))", "let output_im = -imag(i(vload))",
                    "let return_re = real(i(vreturn))", "let return_im = imag(i(vreturn))",
                    f"wrdata output_load_{index}.txt output_re output_im return_re return_im"]
        if level in noise_levels:
            control += ["alter vload acmag=0", "alter vdrive acmag=1",
                        "noise v(out_current) vdrive lin 1 100k 100k",
                        f"let out_noise_{index} = onoise_spectrum", f"print out_noise_{index}"]
    output = simulate(folder, "output_stage", deck("output_stage.sp", corner.header, corner.cells, parameters, control))
    balance, forward, admittance_in, admittance_out, miller, noise = [], [], [], [], [], {}
    for index, level in enumerate(levels):
        balance.append(values(output, [f"balance_{index}"])[f"balance_{index}"])
        ac = table(folder / f"output_drive_{index}.txt", "frequency", ["forward_re", "forward_im", "input_re", "input_im"])
        ac |= table(folder / f"output_load_{index}.txt", "frequency", ["output_re", "output_im", "return_re", "return_im"])
        forward.append((ac["frequency"], ac["forward_re"] + 1j * ac["forward_im"]))
        admittance_in.append((ac["frequency"], ac["input_re"] + 1j * ac["input_im"]))
        admittance_out.append((ac["frequency"], ac["output_re"] + 1j * ac["output_im"]))
        miller.append((ac["frequency"], ac["return_re"] + 1j * ac["return_im"]))
        if level in noise_levels:
            noise[level] = values(output, [f"out_noise_{index}"])[f"out_noise_{index}"]
    return OutputRun(levels=list(levels), balance=balance, forward=forward, input=admittance_in,
                     output=admittance_out, miller=miller, noise=noise)


LINES = ("ptail", "psource", "pcas", "nsink")


def run_bias(corner, bias, low_power):
    """Current in the diode of each bias line, from the bias block alone."""
    diodes = {line: diode(bias, line) for line in LINES}
    control = ["op"] + [f"let line_{line} = " + " + ".join(f"abs({probe('xbias', device, 'ids')})" for device in role.devices)
                        for line, role in diodes.items()]
    control.append("print " + " ".join(f"line_{line}" for line in LINES))
    output = simulate(corner.folder / f"bias_{low_power}", "bias",
                      deck("bias.sp", corner.header, corner.cells, {"low_power": low_power}, control))
    currents = values(output, [f"line_{line}" for line in LINES])
    return {line: currents[f"line_{line}"] for line in LINES}, diodes


@dataclass
class SlewRun:
    """First-stage current of a large step: on a ramp, held still, and from the input edge."""
    rate: float
    ramp_levels: np.ndarray
    ramp_currents: np.ndarray
    static_levels: np.ndarray
    static_currents: np.ndarray
    edge_times: np.ndarray
    edge_inputs: np.ndarray
    edge_stage1: np.ndarray
    edge_feedthrough: np.ndarray


def run_core_slew(corner, low_power, level_from, level_to, stage1_level, slew_rate, name):
    """Current into stage1 while inp steps and inn follows at the slew rate, and with inn held at each level.

    While inn waits, the current that the edge pushes out of inn is what it would push into out."""
    ramp_start = 60e-9
    ramp_end = ramp_start + abs(level_to - level_from) / slew_rate
    parameters = {"low_power": low_power, "level_from": level_from, "level_to": level_to,
                  "stage1_level": f"{stage1_level:.9g}", "ramp_start": ramp_start, "ramp_end": f"{ramp_end:.6g}"}
    control = [f"dc vstatic_n {min(level_from, level_to)} {max(level_from, level_to)} 0.01",
               f"wrdata {name}_static.txt v(inn_static) i(vhold_static)",
               "save i(vhold_step) v(inn_step) v(inp_step) i(vstep_n)",
               f"tran 0.1n {ramp_end + 20e-9:.6g} 0 {0.2e-9 * (1 + 4 * low_power):.3g}",
               "let into_stage1 = i(vhold_step)",
               "let out_of_inn = i(vstep_n)",
               f"wrdata {name}.txt v(inn_step) v(inp_step) into_stage1 out_of_inn"]
    folder = corner.folder / f"core_{low_power}"
    output = simulate(folder, name, deck("core_slew.sp", corner.header, corner.cells, parameters, control))
    static = table(folder / f"{name}_static.txt", "v-sweep", ["v(inn_static)", "i(vhold_static)"])
    ramp = table(folder / f"{name}.txt", "time", ["v(inn_step)", "v(inp_step)", "into_stage1", "out_of_inn"])
    inside = (ramp["time"] > ramp_start + 0.05 * (ramp_end - ramp_start)) & (ramp["time"] < ramp_end)
    if np.count_nonzero(inside) < 10:
        raise BlockError(f"{name}: too few points on the ramp")

    # the edge, from its start until inn starts to move
    burst = (ramp["time"] >= 10e-9) & (ramp["time"] < ramp_start - 1e-9)
    return SlewRun(rate=np.sign(level_to - level_from) * slew_rate,
                   ramp_levels=ramp["v(inn_step)"][inside], ramp_currents=ramp["into_stage1"][inside],
                   static_levels=static["v(inn_static)"], static_currents=static["i(vhold_static)"],
                   edge_times=ramp["time"][burst] - 10e-9,
                   edge_inputs=ramp["v(inp_step)"][burst] - ramp["v(inn_step)"][burst],
                   edge_stage1=ramp["into_stage1"][burst], edge_feedthrough=ramp["out_of_inn"][burst])
