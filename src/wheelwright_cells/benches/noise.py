import argparse
import math
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wheelwright_cells.benches import loop
from wheelwright_cells.benches.loop import BenchError, NetlistError, SimulationError
from wheelwright_cells.design import enc as equations

# SHAPER

SHAPER = equations.SHAPERS["CR-RC^2"]
TAU = 100e-9
T_P = SHAPER.peak_ratio * TAU
SECTION_CONDUCTANCE = 1e-5           # S, each section's resistor, written as a noiseless VCCS

# BENCH CONDITIONS

DETECTORS = (("5pf", 5e-12), ("0pf", 0.0), ("10pf", 10e-12))   # the nominal first, where the model is read
NOMINAL = "5pf"
LEAKAGE = loop.LEAKAGE                # A into IN for the second pass, as in the loop bench
OPEN = 1e18                          # ohm, the shot-noise resistor while no leakage flows

# ANALYSES

SWEEP = (1e2, 1e9, 40)               # Hz, Hz, points a decade
TAIL_LIMIT = 1e-3                    # of the integral, in its lowest or its highest decade
NGSPICE_AGREEMENT = 0.01
ELECTRONS = 1e4                      # charge of the transient, in electrons
PULSE_START = 10e-9
PULSE_EDGE = 0.1e-9
PULSE_FLAT = 0.9e-9
TRANSIENT = "tran 0.5n 1.2u 0 5n"
FLICKER = equations.FLICKER_FREQUENCIES
WHITE_AGREEMENT = 0.02

# KIT NAMES

# The kit wraps each PSP instance as N<model> in the device's subcircuit. PSP names its channel
# thermal noise idid, and its gate-side sources (induced, tunnelling and gate resistance) as below;
# these enter at the gate, so they are no part of the drain current. The MIM unit is the capacitor C1
# behind a 55 mohm series resistor.
WHITE_SOURCE = "idid"
GATE_SOURCES = ("igig", "igs", "igd", "rgate")
MIM = "cap_cmim"
MIM_CAPACITOR = "c1"


def mos_path(element):
    return f"n.xdut.{element.name.lower()}.n{element.model}"


def capacitor_path(element):
    return f"c.xdut.{element.name.lower()}.{MIM_CAPACITOR}"


# DEVICES BY THEIR TERMINALS

@dataclass
class Devices:
    input: list        # gate on IN
    sink: list         # drain on the input's drain, source on VSS
    reset: list        # channel between IN and OUT
    feedback: list     # MIM units between IN and OUT
    drain: str         # the folding node
    servo: list = field(default_factory=list)   # the leakage servo's devices with a channel end on IN


def is_mos(element):
    return element.letter == "x" and element.model in loop.MOS


def channel(element):
    return element.nodes[0], element.nodes[2]


def find_devices(cell):
    """The devices of the noise model, found by their terminals; the names differ after extraction.

    Drain and source are taken either way round, as an extraction may swap them finger by finger.
    """
    input_net, output, ground, supply, tuning = (loop.port(cell, name) for name in ("IN", "OUT", "VSS", "VDD", "IRST"))
    ports = {port.lower() for port in cell.ports}
    mos = [e for e in cell.elements if is_mos(e)]

    def joins(element, first, second):
        a, b = channel(element)
        return (loop.is_piece(a, first) and loop.is_piece(b, second)) or \
               (loop.is_piece(a, second) and loop.is_piece(b, first))

    # The input device has its source on the supply; the servo's sense device has its gate on IN too.
    inputs = [e for e in mos if loop.is_piece(e.nodes[1], input_net)
              and any(loop.is_piece(n, supply) for n in channel(e))]
    if not inputs:
        raise NetlistError(f"no device of {cell.name} has its gate on {input_net} and its channel on {supply}")
    nets = {frozenset(n.lower() for n in channel(e)) for e in inputs}
    if len(nets) > 1:
        names = ", ".join(e.name for e in inputs)
        raise NetlistError(f"the devices with their gate on {input_net} ({names}) do not share their channel, "
                           "so they are not one input device")
    inner = [n for n in channel(inputs[0]) if n.lower() not in ports]
    if len(inner) != 1:
        raise NetlistError(f"the input device {inputs[0].name} needs one inner net and one port on its channel, "
                           f"not {' and '.join(channel(inputs[0]))}")
    drain = inner[0]

    sinks = [e for e in mos if e not in inputs and joins(e, drain, ground)]
    if not sinks:
        raise NetlistError(f"no device of {cell.name} has its channel between {drain}, the input's drain, "
                           f"and {ground}")
    # The power-on switch also joins IN and OUT, but its gate is an inner net; the reset's gate is IRST.
    across = [e for e in mos if joins(e, input_net, output)]
    resets = [e for e in across if loop.is_piece(e.nodes[1], tuning)]
    if not resets:
        raise NetlistError(f"no device of {cell.name} has its channel between {input_net} and {output} "
                           f"and its gate on {tuning}")
    feedback = [e for e in cell.elements if e.letter == "x" and e.model == MIM
                and {n.lower() for n in e.nodes} == {input_net.lower(), output.lower()}]
    if not feedback:
        raise NetlistError(f"no {MIM} of {cell.name} lies between {input_net} and {output}")
    servo = [e for e in mos if e not in across and e not in inputs and not loop.is_piece(e.nodes[1], input_net)
             and any(loop.is_piece(n, input_net) for n in channel(e))]
    return Devices(inputs, sinks, resets, feedback, drain, servo)


def groups(devices):
    return {"min": devices.input, "sink": devices.sink}


# NETLIST WITH THE INJECTION SOURCES

def with_injections(netlist, devices):
    """The block under a new name with a silent current source across each group's channel, inside it, so
    that every net keeps its own name and the header's first guesses still find it."""
    cell = netlist.cell
    cards = [loop.words_of(line) for line in netlist.before + netlist.after]
    subcircuits = {words[1].lower() for words in cards if len(words) > 1 and words[0].lower() == ".subckt"}
    name = f"{cell.name}_noise"
    while name.lower() in subcircuits:
        name += "_"
    lines = [" ".join([".subckt", name, *cell.ports, *cell.defaults]), *cell.params]
    lines += [element.text() for element in cell.elements]
    for role, members in groups(devices).items():
        ends = channel(members[0])
        lines.append(f"Iinject_{role} {ends[0]} {ends[1]} dc 0 ac 0")
    lines.append(f".ends {name}")
    return "\n".join(netlist.before + lines + netlist.after) + "\n", name


# DECK

def shaper_lines(source, output="shaped"):
    """CR-(RC)^2 of unity gain a section; a buffer keeps it off the source node."""
    capacitance = TAU * SECTION_CONDUCTANCE
    g = f"{SECTION_CONDUCTANCE:.6g}"
    c = f"{capacitance:.6g}"
    return [
        f"Eshaper shaper_0 0 {source} 0 1",
        f"Cshaper_1 shaper_0 shaper_1 {c}",
        f"Gshaper_1 shaper_1 0 shaper_1 0 {g}",
        f"Gshaper_2 0 shaper_2 shaper_1 0 {g}",
        f"Gshaper_2_load shaper_2 0 shaper_2 0 {g}",
        f"Cshaper_2 shaper_2 0 {c}",
        f"Gshaper_3 0 {output} shaper_2 0 {g}",
        f"Gshaper_3_load {output} 0 {output} 0 {g}",
        f"Cshaper_3 {output} 0 {c}",
    ]


def charge_source(node):
    current = ELECTRONS * equations.Q / (PULSE_FLAT + PULSE_EDGE)
    return (f"Iq 0 {node} dc 0 ac 1 pulse(0 {current:.9g} {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} "
            f"{PULSE_FLAT:g} 1)")


def noise_command(output="shaped", source="iq"):
    start, stop, points = SWEEP
    return f"noise v({output}) {source} dec {points} {start:g} {stop:g} 1"


@dataclass
class Bench:
    setup: loop.Setup
    devices: Devices
    nodes: dict        # port of the block -> node of the bench
    block: object      # the block's parsed subcircuit, without the injections
    leakage: bool
    temperature: float

    @property
    def shot_resistance(self):
        return 2 * equations.K_B * (self.temperature + equations.ZERO_CELSIUS) / (equations.Q * LEAKAGE)


def suffix(leak):
    return "_leak" if leak else ""


def operating_point(bench, leak):
    tail = suffix(leak)
    values = {
        f"vdd_at_op{tail}": "v(vdd)",
        f"ibias_pin_v{tail}": "v(ibias)",
        f"ibias_delivered_a{tail}": "i(vibias)",
        f"irst_pin_v{tail}": "v(irst)",
        f"irst_delivered_a{tail}": "i(virst)",
        f"in_v{tail}": "v(in)",
        f"out_v{tail}": "v(out)",
    }
    for role, members in groups(bench.devices).items():
        for k, element in enumerate(members):
            values[f"{role}_{k}_gm{tail}"] = f"@{mos_path(element)}[gm]"
    for k, element in enumerate(bench.devices.input):
        values[f"min_{k}_cgg{tail}"] = f"@{mos_path(element)}[cgg]"
    for k, element in enumerate(bench.devices.reset):
        values[f"reset_{k}_gds{tail}"] = f"@{mos_path(element)}[gds]"
    for k, element in enumerate(bench.devices.feedback):
        values[f"cf_{k}{tail}"] = f"@{capacitor_path(element)}[capacitance]"
    for k, element in enumerate(bench.devices.servo):
        values[f"servo_{k}_id{tail}"] = f"@{mos_path(element)}[ids]"
    lines = ["op"]
    lines += [f"let {name} = {expression}" for name, expression in values.items()]
    lines += [f"print {name}" for name in values]
    return lines


def device_vectors(bench, leak):
    vectors = []
    for members in groups(bench.devices).values():
        for element in members:
            name = f"onoise_{mos_path(element)}"
            vectors += [name, *(f"{name}_{source}" for source in (WHITE_SOURCE, *GATE_SOURCES))]
    vectors += [f"onoise_{mos_path(element)}" for element in bench.devices.reset + bench.devices.servo]
    if leak:
        vectors.append("onoise_rshot")
    return vectors


def analyses(bench, leak):
    tail = suffix(leak)
    lines = operating_point(bench, leak)
    for label, capacitance in DETECTORS:
        lines += [
            f"alter cdet = {capacitance:g}",
            noise_command(),
            f"let onoise_total_{label}{tail} = onoise_total",
            f"print onoise_total_{label}{tail}",
            "setplot previous",
            " ".join([f"wrdata noise_{label}{tail}.txt onoise_spectrum",
                      *(device_vectors(bench, leak) if label == NOMINAL else [])]),
            *(share_lines(tail) if label == NOMINAL else []),
            TRANSIENT,
            f"wrdata charge_{label}{tail}.txt v(shaped)",
        ]
        if label != NOMINAL:
            continue

        # Each group's drain current is injected alone, with the input source silent.
        lines.append("alter @iq[acmag] = 0")
        for role in groups(bench.devices):
            lines += [
                f"alter @i.xdut.iinject_{role}[acmag] = 1",
                f"ac dec 1 {FLICKER[0]:g} {FLICKER[1]:g}",
                f"wrdata transfer_{role}{tail}.txt v(shaped)",
                f"alter @i.xdut.iinject_{role}[acmag] = 0",
            ]
        lines.append("alter @iq[acmag] = 1")
    return lines


def deck(bench):
    setup = bench.setup

    # The loop bench's sinks and loads, without its instance line, which carries the probe's node.
    surroundings = loop.surroundings(loop.Setup(setup.header, setup.dut, setup.cell, [*setup.ports, "probe"],
                                                setup.irst, setup.environment))
    if not surroundings[-1].startswith("Xdut "):
        raise BenchError("the loop bench's surroundings no longer end with the block's instance")
    nodes = [bench.nodes[port.lower()] for port in setup.ports]
    lines = [
        "* noise, ideal CR-RC^2 shaper at 200 ns peaking, at 0, 5 and 10 pF",
        f'.include "{setup.header}"',
        f'.include "{setup.dut}"',
        *surroundings[:-1],
        " ".join(["Xdut", *nodes, setup.cell]),
        *loop.nodesets(setup.guesses),
        charge_source("in"),
    ]
    if bench.leakage:
        # Open until the second pass, where the VCCS cancels the resistor's current and leaves its noise.
        lines += [f"Rshot in 0 {OPEN:g}", "Gshot in 0 in 0 0"]
    lines += shaper_lines("out")

    control = [loop.NO_TRANSIENT_OP, "set wr_singlescale", "set wr_vecnames", *analyses(bench, False)]
    if bench.leakage:
        resistance = bench.shot_resistance
        control += [
            *loop.leakage_pass(setup.header_guesses),
            f"alter ileak dc = {LEAKAGE:g}",
            f"alter rshot = {resistance:.9g}",
            f"alter @gshot[gain] = {-1 / resistance:.9g}",
            *analyses(bench, True),
        ]
    return "\n".join([*lines, ".control", *control, ".endc", ".end", ""])


# READING THE RUN

def simulate(folder, text, environment):
    return loop.simulate(folder, "noise", text, environment)


def table(path, names):
    """Real columns of a wrdata file, by name."""
    header, data = loop.read_table(path)
    columns = {"scale": data[:, 0]}
    for name in names:
        if header.count(name) != 1:
            raise SimulationError(f"{path.name} holds {name} {header.count(name)} times, not once")
        columns[name] = data[:, header.index(name)]
    return columns


def integrate(frequency, density, what="the noise", reference=0.0):
    """Integral of a density over its sweep, trapezoidal in log frequency; fails unless both ends are spent.

    A part of a larger total gives that total as reference, and its ends are judged against the larger
    of the two, so a part too small to move the total need not converge on its own.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 3:
        raise BenchError("the noise spectrum is not a sweep of one density over frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BenchError("the noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the noise sweep does not rise through positive frequencies")
    if np.any(density < 0):
        raise BenchError("the noise spectrum holds a negative density")
    decade = math.log(10)
    logarithm = np.log(frequency)
    if logarithm[-1] - logarithm[0] < 3 * decade:
        raise BenchError(f"the noise sweep spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, under three decades")

    weighted = frequency * density
    parts = np.diff(logarithm) * (weighted[1:] + weighted[:-1]) / 2
    total = float(parts.sum())
    if total <= 0:
        raise BenchError("the noise spectrum integrates to zero")
    judged = max(total, equations.number(reference, "the reference integral", least="non-negative"))
    lowest = float(parts[logarithm[1:] <= logarithm[0] + decade * (1 + 1e-9)].sum()) / judged
    highest = float(parts[logarithm[:-1] >= logarithm[-1] - decade * (1 + 1e-9)].sum()) / judged
    if max(lowest, highest) > TAIL_LIMIT:
        raise BenchError(f"the integral of {what} does not converge within {frequency[0]:g} Hz to "
                         f"{frequency[-1]:g} Hz: its lowest decade holds {100 * lowest:.3g} % and its highest {100 * highest:.3g} %, "
                         f"against {100 * TAIL_LIMIT:g} %")
    return total


def peak(time, signal, start):
    """Height above the level before start, and time, of the largest excursion after start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = time < start
    if before.sum() < 2 or (~before).sum() < 7:
        raise BenchError("the transient holds too few points around the charge")
    excursion = signal - signal[before].mean()
    index = int(np.argmax(np.abs(excursion) * ~before))
    height = abs(excursion[index])
    if height == 0:
        raise BenchError("the shaper does not respond to the charge")
    if index > len(time) - 4 or abs(excursion[-1]) > 0.5 * height:
        raise BenchError(f"the shaper's pulse has not fallen back by {time[-1] * 1e9:g} ns")

    # vertex of a parabola through the neighbouring points
    window = slice(max(index - 3, 0), index + 4)
    centre = time[index]
    a, b, c = np.polyfit(time[window] - centre, np.abs(excursion[window]), 2)
    shift = -b / (2 * a) if a < 0 else math.inf
    if abs(shift) > time[index + 1] - time[index - 1]:
        return float(height), float(centre)
    return float(c - b * b / (4 * a)), float(centre + shift)


def response_per_electron(path):
    columns = table(path, ["v(shaped)"])
    height, when = peak(columns["scale"], columns["v(shaped)"], PULSE_START)
    centre = PULSE_START + PULSE_EDGE + PULSE_FLAT / 2
    return height / ELECTRONS, when - centre


def at(frequency, values, where, what):
    matches = np.nonzero(np.isclose(frequency, where, rtol=1e-6))[0]
    if len(matches) != 1:
        raise SimulationError(f"{what} holds no point at {where:g} Hz")
    return values[matches[0]]


# NOISE MODEL

@dataclass
class Model:
    total: float
    shares: dict       # e-, each part of the model


def drain_noise(folder, tail, spectrum, role, members, gm):
    """One group's drain-current densities: each device's .noise contribution, less its gate-side sources,
    divided by the transfer from a current injected at its drain.

    The channel noise of each device must read the same at both frequencies, which holds only when the
    injected current reaches the node of the device's own noise source.
    """
    frequency, transfer = loop.columns(folder / f"transfer_{role}{tail}.txt", ["v(shaped)"])
    gain = {where: abs(at(frequency, transfer[0], where, f"transfer_{role}{tail}.txt")) ** 2 for where in FLICKER}
    source = f"noise_{NOMINAL}{tail}.txt"

    def density(vector, where):
        return at(spectrum["scale"], spectrum[vector], where, source) ** 2 / gain[where]

    low, high = FLICKER
    white = total_low = total_high = 0.0
    for element in members:
        name = f"onoise_{mos_path(element)}"
        drain = {where: density(name, where) - sum(density(f"{name}_{gate}", where) for gate in GATE_SOURCES)
                 for where in FLICKER}
        channel = [density(f"{name}_{WHITE_SOURCE}", where) for where in FLICKER]
        if abs(channel[0] - channel[1]) > WHITE_AGREEMENT * channel[1]:
            raise BenchError(f"the channel noise of {element.name} reads {channel[0]:.4g} A^2/Hz at {low:g} Hz and "
                             f"{channel[1]:.4g} A^2/Hz at {high:g} Hz through the transfer from its drain")
        white += channel[1]
        total_low += drain[low]
        total_high += drain[high]
    return equations.NoiseDevice(gm=gm, white=white, at_1khz=total_low, at_10khz=total_high, name=role)


def noise_model(input_device, sink_device, reset_conductance, c_gg, c_det, c_f, temperature, leakage=0.0,
                servo_current=0.0):
    """ENC of the thesis's equation (2.36) with Table 2.2 for CR-RC^2, and each device's share, in e-.

    The parallel term holds 4kT/R of the reset device, the leakage's shot noise 2qI_L and the servo
    sink's, 2q times the current that the servo's devices carry out of IN.

    The thesis is *Integrated front-end systems for charged-particle detection applying gain-boosting
    techniques*, Section 2.7. C_F is an argument because an extracted block's must be measured.
    """
    c_t = equations.number(c_gg, "C_gg of the input device") + equations.number(c_det, "C_det", least="non-negative")
    conductance = equations.number(reset_conductance, "g_ds of the reset device")
    own = {"min": equations.device_noise(input_device, input_device.gm),
           "sink": equations.device_noise(sink_device, input_device.gm)}
    reset = equations.parallel_noise(temperature, resistance=1 / conductance)
    shot = leakage + equations.number(servo_current, "the servo's current", least="non-negative")
    a = reset + (equations.parallel_noise(temperature, leakage=shot) if shot else 0.0)
    series = equations.series_noise([input_device, sink_device])
    total = equations.enc(SHAPER, a, series.b, series.a_f, c_t, c_f, T_P).total

    shares = {role: equations.enc(SHAPER, 0.0, part.b, part.a_f, c_t, c_f, T_P).total for role, part in own.items()}
    shares["reset"] = equations.enc(SHAPER, reset, 0.0, 0.0, c_t, c_f, T_P).total
    if shot:
        shares["shot"] = equations.enc(SHAPER, a - reset, 0.0, 0.0, c_t, c_f, T_P).total
    return Model(total, shares)


# SHARES OF THE ENC BY ROLE

SHARE_AGREEMENT = 0.01               # of the ENC, the shares summed in quadrature
FAMILY = re.compile(r"(?:_?\d+)+$")
BENCH_ROLES = {"rshot": "SHOT"}      # the bench's own noisy elements
NOISY = {"rhigh", "rppd", "rsil"} | loop.MOS


def share_lines(tail):
    """The whole spectrum plot, every device's total and its sources, in one binary file."""
    return ["set filetype=binary", f"write shares{tail}.raw"]


def read_raw(path):
    """Names and columns of a real binary raw file of one plot."""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    start = blob.find(marker)
    if start < 0:
        raise SimulationError(f"{path.name} is not a binary raw file")
    lines = blob[:start].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path.name} does not say how many variables and points it holds") from None
    if fields.get("Flags", "").strip() != "real":
        raise SimulationError(f"{path.name} is not a plot of real values")
    if "Variables:" not in lines:
        raise SimulationError(f"{path.name} lists no variables")
    listed = lines[lines.index("Variables:") + 1:]
    names = [line.split()[1] for line in listed if len(line.split()) >= 3]
    if len(names) != count or len(listed) != count:
        raise SimulationError(f"{path.name} lists {len(listed)} variables, not {count}")
    data = np.frombuffer(blob, dtype=np.float64, offset=start + len(marker))
    if points < 3 or data.size != count * points:
        raise SimulationError(f"{path.name} holds {data.size} values, not {count} variables at {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return names, data


def device_totals(names):
    """The output-noise vectors that are one device's total; a source of a device is named after it."""
    noise = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    listed = Counter(names)
    totals = []
    for name in sorted(noise):
        cuts = [k for k, letter in enumerate(name) if letter == "_" and k > len("onoise")]
        if any(name[:k] in noise for k in cuts):
            continue
        if listed[name] > 1:
            raise SimulationError(f"the noise of {name[len('onoise_'):]} is listed {listed[name]} times")
        totals.append(name)
    return totals


def family_names(names):
    """Role of each instance name: the name without its kind letter, and without the numbers of a family
    of two or more (XRBN1 to XRBN20 are RBN, while a lone XBP2 stays BP2). A bare number is no role."""
    parts = {name: (name[1:].upper(), FAMILY.sub("", name[1:].upper())) for name in names}
    families = Counter(stem for body, stem in parts.values() if body != stem)
    roles = {}
    for name, (body, stem) in parts.items():
        role = stem if body != stem and families[stem] > 1 else body
        roles[name] = role if role and not FAMILY.fullmatch(role) else None
    return roles


def net_of(node):
    return node.lower().split("__")[0]


def signature(element, known):
    """Kind and nets of an element, with each net that the other netlist does not know written as ?."""
    nets = [net_of(n) if net_of(n) in known else "?" for n in element.nodes]
    kind = element.model.lower() if element.letter == "x" else element.letter
    if kind in loop.MOS:
        return kind, nets[1], tuple(sorted(nets[0:3:2])), nets[3]
    if kind in loop.PASSIVES and loop.PASSIVES[kind] == 3:
        return kind, tuple(sorted(nets[:2])), nets[2]
    return kind, tuple(sorted(nets))


def terminal_role(element):
    kind = element.model if element.letter == "x" else element.letter
    if kind in loop.MOS:
        kind = kind.split("_")[-1]
        nets = [element.nodes[1], *sorted(net_of(n) for n in element.nodes[0:3:2])]
    else:
        nets = sorted(net_of(n) for n in element.nodes)
    return re.sub(r"\W", "_", "_".join([kind, *nets])).upper()


def element_roles(cell, reference=None):
    """Role of each element of the block, by lower-case name.

    With a reference netlist (the schematic of an extracted block) an element takes the role of the
    reference's element of its name and terminals, or else of every reference element with its terminals.
    Without one, or where nothing matches, the element's own name gives the role, and an element named
    by a bare number is named after its kind and nets.
    """
    own = family_names([e.name for e in cell.elements])
    by_name, by_signature = {}, defaultdict(set)
    if reference is not None:
        known = {net_of(n) for e in cell.elements for n in e.nodes}
        known &= {net_of(n) for e in reference.elements for n in e.nodes}
        theirs = family_names([e.name for e in reference.elements])
        for e in reference.elements:
            key = signature(e, known)
            role = theirs[e.name] or terminal_role(e)
            by_name[e.name.lower()] = (key, role)
            by_signature[key].add(role)

    roles = {}
    for e in cell.elements:
        role = None
        if reference is not None:
            key = signature(e, known)
            named = by_name.get(e.name.lower())
            if named and named[0] == key:
                role = named[1]
            elif by_signature.get(key):
                role = "_".join(sorted(by_signature[key]))
        roles[e.name.lower()] = role or own[e.name] or terminal_role(e)
    return roles


def is_noisy(element):
    return element.letter == "r" or (element.letter == "x" and element.model.lower() in NOISY)


def share_squares(frequency, columns, roles, noisy):
    """Output-noise power of each role in V^2, and each role's number of elements.

    columns holds each device's total density (V/sqrt(Hz)) by its ngspice name; roles maps an element
    of the block to its role, and noisy lists the elements that must have a density of their own.
    """
    density = defaultdict(lambda: np.zeros(len(frequency)))
    members = defaultdict(set)
    for name, column in columns.items():
        path = name[len("onoise_"):].split(".")
        if len(path) >= 3 and path[1] == "xdut":
            element = path[2]
            if element not in roles:
                raise BenchError(f"the noise vector {name} names {element}, which the block does not hold")
            role = roles[element]
        elif len(path) == 1:
            element = path[0]
            role = BENCH_ROLES.get(element, element.upper())
        else:
            raise BenchError(f"the noise vector {name} belongs to no element of the bench")
        density[role] = density[role] + np.asarray(column, dtype=float) ** 2
        members[role].add(element)
    seen = set().union(*members.values()) if members else set()
    missing = sorted(set(noisy) - seen)
    if missing:
        raise BenchError(f"ngspice wrote no noise of {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    if not density:
        raise BenchError("ngspice wrote no device's noise")
    total = integrate(frequency, sum(density.values()), "the devices' noise")
    squares = {}
    for role, power in density.items():
        squares[role] = integrate(frequency, power, f"the noise of {role}", total) if np.any(power > 0) else 0.0
    return squares, {role: len(names) for role, names in members.items()}


def shares_in_electrons(squares, per_electron, enc):
    """Each role's ENC, largest first; the parts must make up the ENC in quadrature."""
    shares = {role: math.sqrt(square) / per_electron for role, square in squares.items()}
    whole = math.sqrt(sum(share ** 2 for share in shares.values()))
    if abs(whole - enc) > SHARE_AGREEMENT * enc:
        raise BenchError(f"the devices' shares make {whole:.4g} e- in quadrature against an ENC of {enc:.4g} e-, "
                         f"more than {100 * SHARE_AGREEMENT:g} % apart")
    ordered = sorted(shares.items(), key=lambda item: (-item[1], item[0]))
    return dict(ordered), whole / enc


def rst_table(header, rows):
    """A simple RST table; the first column is set left and the others right."""
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]

    def line(cells):
        return " ".join(cell.ljust(width) if k == 0 else cell.rjust(width)
                        for k, (cell, width) in enumerate(zip(cells, widths))).rstrip()

    rule = " ".join("=" * width for width in widths)
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def share_table(shares, counts, enc, comparison, title):
    """The shares as an RST note; comparison maps a device of the model to its model and .noise ENC."""
    rows = [[role, str(counts[role]), f"{share:.1f}", f"{100 * (share / enc) ** 2:.1f}"]
            for role, share in shares.items()]
    whole = math.sqrt(sum(share ** 2 for share in shares.values()))
    rows.append(["Total", str(sum(counts[role] for role in shares)), f"{whole:.1f}", f"{100 * (whole / enc) ** 2:.1f}"])
    lines = [title, "=" * len(title), "",
             *rst_table(["Role", "Devices", "ENC (e-)", "Power (%)"], rows), "",
             "Model against .noise", "-" * len("Model against .noise"), "",
             *rst_table(["Device", "Model (e-)", ".noise (e-)", "Ratio"],
                        [[device, f"{model:.1f}", f"{measured:.1f}", f"{model / measured:.2f}"]
                         for device, (model, measured) in comparison.items()]), ""]
    return "\n".join(lines)


# FIGURES OF ONE PASS

def figures(bench, folder, log, leak, roles, noisy):
    tail = suffix(leak)
    value = {}

    def read(name):
        if name not in value:
            value[name] = loop.printed(log, f"{name}{tail}")
        return value[name]

    result = {
        "ibias_v": read("ibias_pin_v"),
        "ibias_ua": read("ibias_delivered_a") * 1e6,
        "irst_v": read("irst_pin_v"),
        "irst_na": read("irst_delivered_a") * 1e9,
    }
    loop.check_sinks(result, bench.setup.irst)
    result["in_v"] = read("in_v")
    result["out_v"] = read("out_v")

    # ENC of .noise at each detector capacitance
    enc, scale = {}, {}
    for label, _ in DETECTORS:
        spectrum = table(folder / f"noise_{label}{tail}.txt", ["onoise_spectrum"])
        square = integrate(spectrum["scale"], spectrum["onoise_spectrum"] ** 2, f"the noise at {label}")
        reported = read(f"onoise_total_{label}")
        if abs(math.sqrt(square) - reported) > NGSPICE_AGREEMENT * reported:
            raise BenchError(f"the noise integral at {label} reads {math.sqrt(square):.4g} V and ngspice's own "
                             f"{reported:.4g} V")
        per_electron, delay = response_per_electron(folder / f"charge_{label}{tail}.txt")
        enc[label] = math.sqrt(square) / per_electron
        scale[label] = (per_electron, delay)
    result["enc_e"] = enc[NOMINAL]
    result["enc_slope_e_per_pf"] = (enc["10pf"] - enc["0pf"]) / 10
    result["enc_e_0pf"] = enc["0pf"]
    result["enc_e_10pf"] = enc["10pf"]
    result["peak_ns"] = scale[NOMINAL][1] * 1e9
    result["gain_nv_per_e"] = scale[NOMINAL][0] * 1e9

    # the model at the nominal capacitance
    devices = bench.devices
    vectors = device_vectors(bench, leak)
    spectrum = table(folder / f"noise_{NOMINAL}{tail}.txt", vectors)
    gm = {role: sum(read(f"{role}_{k}_gm") for k in range(len(members)))
          for role, members in groups(devices).items()}
    measured = {role: drain_noise(folder, tail, spectrum, role, members, gm[role])
                for role, members in groups(devices).items()}
    c_gg = sum(read(f"min_{k}_cgg") for k in range(len(devices.input)))
    conductance = sum(read(f"reset_{k}_gds") for k in range(len(devices.reset)))
    c_f = sum(read(f"cf_{k}") for k in range(len(devices.feedback)))
    servo_current = sum(abs(read(f"servo_{k}_id")) for k in range(len(devices.servo)))
    model = noise_model(measured["min"], measured["sink"], conductance, c_gg, dict(DETECTORS)[NOMINAL], c_f,
                        bench.temperature, LEAKAGE if leak else 0.0, servo_current)
    result["enc_model_e"] = model.total
    result["enc_model_ratio"] = model.total / enc[NOMINAL]
    for role, share in model.shares.items():
        result[f"enc_{role}_e"] = share

    # .noise's own share of each modelled device, and of everything else
    per_electron = scale[NOMINAL][0]
    contributions = {"min": devices.input, "sink": devices.sink, "reset": devices.reset, "servo": devices.servo}
    modelled = 0.0
    total_square = (enc[NOMINAL] * per_electron) ** 2
    for role, members in contributions.items():
        # The servo's devices are judged against the total, of which they are a small part.
        reference = total_square if role == "servo" else 0.0
        square = sum(integrate(spectrum["scale"], spectrum[f"onoise_{mos_path(e)}"] ** 2, f"the noise of {e.name}",
                               reference) for e in members)
        result[f"noise_{role}_e"] = math.sqrt(square) / per_electron
        modelled += square
    if leak:
        square = integrate(spectrum["scale"], spectrum["onoise_rshot"] ** 2, "the leakage's shot noise")
        result["noise_shot_e"] = math.sqrt(square) / per_electron
        modelled += square
    rest = (enc[NOMINAL] * per_electron) ** 2 - modelled
    if rest < -1e-6 * modelled:
        raise BenchError("the modelled devices' .noise shares exceed the .noise total")
    result["enc_other_e"] = math.sqrt(max(rest, 0.0)) / per_electron
    comparison = {}
    for role, device in (("min", "M_in"), ("sink", "sink"), ("reset", "reset")):
        comparison[device] = (result[f"enc_{role}_e"], result[f"noise_{role}_e"])
        result[f"model_ratio_{role}"] = result[f"enc_{role}_e"] / result[f"noise_{role}_e"]

    # every device's share, grouped by role
    names, data = read_raw(folder / f"shares{tail}.raw")
    if names[0] != "frequency":
        raise SimulationError(f"shares{tail}.raw does not begin with the frequency")
    totals = device_totals(names)
    where = {name: k for k, name in enumerate(names)}
    columns = {name: data[:, where[name]] for name in totals}
    squares, counts = share_squares(data[:, 0], columns, roles, noisy)
    shares, agreement = shares_in_electrons(squares, per_electron, enc[NOMINAL])
    for role, share in shares.items():
        result[f"share_e_{role}"] = share
    result["share_sum_ratio"] = agreement
    title = f"ENC by role at {dict(DETECTORS)[NOMINAL] * 1e12:g} pF" + (f", {LEAKAGE * 1e9:g} nA" if leak else "")
    (folder / f"enc_shares{tail}.rst").write_text(share_table(shares, counts, enc[NOMINAL], comparison, title))

    result["gm_min_ms"] = gm["min"] * 1e3
    result["gm_sink_ms"] = gm["sink"] * 1e3
    for role, device in measured.items():
        result[f"gamma_{role}"] = device.white / (4 * equations.K_B * (bench.temperature + equations.ZERO_CELSIUS)
                                                  * device.gm)
    result["c_gg_pf"] = c_gg * 1e12
    result["c_f_pf"] = c_f * 1e12
    result["r_reset_mohm"] = 1e-6 / conductance
    result["servo_na"] = servo_current * 1e9
    result["c_t_pf"] = (c_gg + dict(DETECTORS)[NOMINAL]) * 1e12
    return {f"{name}{tail}": number for name, number in result.items()}


# COMMAND LINE

TEMPERATURE_CARD = re.compile(r"^\s*\.temp\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def temperature(headers, environment):
    given = [("the header's .temp", text) for header in headers for text in TEMPERATURE_CARD.findall(header)]
    if environment.get("SIGNOFF_TEMP"):
        given.append(("SIGNOFF_TEMP", environment["SIGNOFF_TEMP"]))
    if not given:
        raise BenchError("the temperature is given nowhere: the header has no .temp and SIGNOFF_TEMP is not set")
    values = []
    for source, text in given:
        try:
            values.append(loop.spice_number(text))
        except ValueError:
            raise BenchError(f"the temperature from {source} reads {text!r}, not a number") from None
    if max(values) - min(values) > 1e-9:
        listed = ", ".join(f"{text} from {source}" for source, text in given)
        raise BenchError(f"the temperature is given differently: {listed}")
    return values[0]


def prepare(environment, cell, leakage):
    folder, header, source = loop.signoff_paths(environment)

    netlist = loop.parse_netlist(source.read_text(), cell)
    devices = find_devices(netlist.cell)
    headers = loop.header_texts(header)
    irst = loop.irst_nominal(netlist.cell, headers, environment)

    text, name = with_injections(netlist, devices)
    dut = folder / "dut.spice"
    dut.write_text(text)
    guesses, pairs = loop.first_guesses(netlist.cell, header)
    setup = loop.Setup(header.resolve(), dut.resolve(), name, list(netlist.cell.ports), irst, dict(environment),
                       guesses, pairs)
    return folder, Bench(setup, devices, dict(loop.BENCH_NODES), netlist.cell, leakage, temperature(headers, environment))


def reference_cell(path, cell):
    if path is None:
        return None
    source = Path(path)
    if not source.is_file():
        raise BenchError(f"the netlist of roles {path} does not exist")
    return loop.parse_netlist(source.read_text(), cell).cell


def run(arguments, environment):
    reference = reference_cell(arguments.roles, arguments.cell)
    folder, bench = prepare(environment, arguments.cell, arguments.leakage)
    block = bench.block
    roles = element_roles(block, reference)
    noisy = [element.name.lower() for element in block.elements if is_noisy(element)]
    log = simulate(folder, deck(bench), bench.setup.environment)
    passes = [False, True] if arguments.leakage else [False]
    vdd = loop.supply_level(bench.setup.environment)
    for leak in passes:
        loop.check_supply(log, vdd, suffix(leak))
    printed = {}
    for leak in passes:
        for name, number in figures(bench, folder, log, leak, roles, noisy).items():
            loop.show(name, number)
            printed[name] = number
    # Without a servo the leakage moves the operating point, and the rise is no shot-noise figure.
    if arguments.leakage and bench.devices.servo:
        for name, number in leakage_rise(printed, bench.temperature).items():
            loop.show(name, number)


def leakage_rise(printed, temperature):
    """The ENC that 10 nA adds in .noise, in quadrature, against the hand value: the shot noise of the
    leakage and of the servo's added current, 2q(I_L + dI_servo), through the shaper's parallel term."""
    def figure(name):
        if name not in printed:
            raise BenchError(f"the bench printed no {name}")
        try:
            value = float(printed[name])
        except (TypeError, ValueError):
            raise BenchError(f"{name} reads {printed[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} reads {value}, not a finite number")
        return value

    enc_leak, enc_clean = figure("enc_e_leak"), figure("enc_e")
    rise_square = enc_leak ** 2 - enc_clean ** 2
    if rise_square <= 0:
        raise BenchError(f"the ENC with leakage, {enc_leak:.4g} e-, is not above the ENC without, {enc_clean:.4g} e-")
    added = max(figure("servo_na_leak") - figure("servo_na"), 0.0) * 1e-9
    a = equations.parallel_noise(temperature, leakage=LEAKAGE + added)
    hand = equations.enc(SHAPER, a, 0.0, 0.0, figure("c_t_pf_leak") * 1e-12, figure("c_f_pf_leak") * 1e-12,
                         T_P).total
    rise = math.sqrt(rise_square)
    return {"enc_rise_e_leak": rise, "enc_rise_hand_e_leak": hand, "enc_rise_ratio_leak": rise / hand}


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        prog="python -m wheelwright_cells.benches.noise",
        description="ENC of the CSA through an ideal CR-RC^2 shaper (tau = 100 ns) at 0, 5 and 10 pF, and the "
                    "noise model of M_in, M_sink and the reset device against it, in one ngspice run. Each "
                    "device's drain-current noise is its .noise contribution divided by the transfer from a "
                    "current injected at its own drain.",
    )
    parser.add_argument("--cell", default="csa", help="subcircuit of $SIGNOFF_NETLIST (default csa)")
    parser.add_argument("--leakage", action="store_true",
                        help=f"run again in the same invocation with {LEAKAGE * 1e9:g} nA into IN and its shot noise, "
                             "printing every figure with the suffix _leak")
    parser.add_argument("--roles", metavar="NETLIST",
                        help="netlist whose instance names give the roles of the devices, matched by their nets; "
                             "for an extracted block, its schematic (default: the block's own names)")
    arguments = parser.parse_args(argv)
    try:
        run(arguments, os.environ if environment is None else environment)
    except (NetlistError, BenchError, SimulationError, equations.NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
