import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from wheelwright_cells.benches import loop, noise
from wheelwright_cells.benches.loop import BenchError, NetlistError, SimulationError
from wheelwright_cells.design.sizing import unit_capacitance

LEAKAGE = loop.LEAKAGE
FIRST_GUESS_V = 0.3          # S with 10 nA at every corner lies at 0.25 V to 0.28 V
SWEEP = "dec 40 0.1 10meg"
AGREEMENT = 1.5              # measured over hand time constant, either way


@dataclass
class Servo:
    sink: list        # members of the sink stack from IN down to VSS
    gate: str         # S, the sink's gate and the integrator's node
    senses: list      # the pair's device with its gate on OUT, one element a finger after extraction
    reset: object
    storage: list     # MIM units from S to VSS


# DEVICES BY THEIR TERMINALS
def find_servo(cell):
    """The sink stack, its sense device, the reset and C_s, by their terminals; the names differ after extraction."""
    devices = noise.find_devices(cell)
    output, ground, supply = (loop.port(cell, name) for name in ("OUT", "VSS", "VDD"))
    if len(devices.reset) != 1:
        raise NetlistError(f"the reset is {len(devices.reset)} devices between IN and OUT, not one")
    mos = [e for e in cell.elements if noise.is_mos(e)]

    tops = [e for e in devices.servo if not loop.is_piece(e.nodes[1], output)]
    if len(tops) != 1:
        raise NetlistError(f"{len(tops)} servo devices have a channel end on IN and their gate off OUT, not one sink")
    gate = tops[0].nodes[1]
    chain = [tops[0]]
    node = next(n for n in noise.channel(tops[0]) if not loop.is_piece(n, loop.port(cell, "IN")))
    while not loop.is_piece(node, ground):
        after = [e for e in mos if e not in chain and e.nodes[1].lower() == gate.lower() and node.lower() in
                 {n.lower() for n in noise.channel(e)}]
        if len(after) != 1:
            raise NetlistError(f"the sink stack breaks at {node}: {len(after)} devices with gate {gate} go on from it")
        chain.append(after[0])
        node = next(n for n in noise.channel(after[0]) if n.lower() != node.lower())

    senses = [e for e in mos if loop.is_piece(e.nodes[1], output)
              and any(n.lower() == gate.lower() for n in noise.channel(e))
              and not any(loop.is_piece(n, loop.port(cell, "IN")) or loop.is_piece(n, supply) for n in noise.channel(e))]
    if not senses:
        raise NetlistError(f"no device has its gate on OUT and its channel on {gate}, so the servo has no sense device")
    tails = {frozenset(n.lower() for n in noise.channel(e)) for e in senses}
    if len(tails) != 1:
        raise NetlistError(f"the {len(senses)} devices with their gate on OUT and their channel on {gate} are not in "
                           "parallel, so they are not one sense device")
    storage = [e for e in cell.elements if e.letter == "x" and e.model == noise.MIM
               and {n.lower() for n in e.nodes} == {gate.lower(), ground.lower()}]
    if not storage:
        raise NetlistError(f"no {noise.MIM} lies between {gate} and {ground}")
    return Servo(chain, gate, senses, devices.reset[0], storage)


# HAND CALCULATION
def stack_transconductance(members):
    """Gate-to-drain transconductance of devices in series, from their gm, gds and gmb at the operating point.

    Members run from the drain, held at AC ground, down to the source on ground; the bodies sit on ground.
    Each carries i = gm vg + gds vd - (gm + gds + gmb) vs, and the middle nodes are solved for i at vg = 1.
    """
    count = len(members)
    if count < 1:
        raise BenchError("a stack needs at least one member")
    for member in members:
        for key in ("gm", "gds", "gmb"):
            value = member.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise BenchError(f"a member's {key} reads {value!r}, not a non-negative number")
    # unknowns: the middle nodes v_1 .. v_(count-1), then i
    matrix = np.zeros((count, count))
    vector = np.zeros(count)
    for k, member in enumerate(members):
        drain, source = k - 1, k           # indices of the middle nodes, -1 and count-1 being held at 0
        if 0 <= drain < count - 1:
            matrix[k, drain] += member["gds"]
        if source < count - 1:
            matrix[k, source] -= member["gm"] + member["gds"] + member["gmb"]
        matrix[k, count - 1] = -1.0
        vector[k] = -member["gm"]
    try:
        solution = np.linalg.solve(matrix, vector)
    except np.linalg.LinAlgError:
        raise BenchError("the stack's small-signal equations have no solution") from None
    return float(solution[-1])


def hand_time_constant(storage, sense_gm, sink_gm, reset_gds):
    """C_s / (G_m gm_sink R_F), in s."""
    for name, value in (("C_s", storage), ("G_m", sense_gm), ("gm_sink", sink_gm), ("the reset's gds", reset_gds)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} reads {value!r}, not a positive number")
    return storage * reset_gds / (sense_gm * sink_gm)


def agreement(measured, hand):
    if not (math.isfinite(measured) and measured > 0):
        raise BenchError(f"the measured time constant reads {measured!r}")
    return measured / hand


def storage_capacitance(units):
    """C_s from the drawn units at the typical cap corner, as the sizing counts them."""
    total = 0.0
    for unit in units:
        words = dict(word.lower().split("=", 1) for word in unit.rest[1:] if "=" in word)
        if not {"w", "l"} <= set(words):
            raise NetlistError(f"{unit.name} states no w and l")
        sides = [loop.spice_number(words[key]) * 1e6 for key in ("w", "l")]
        if sides[0] != sides[1]:
            raise NetlistError(f"{unit.name} is not a square unit")
        total += unit_capacitance(sides[0], "typ")
    return total


# BENCH
def deck(header, netlist, cell, servo, irst, guesses, pairs):
    # The loop bench's sources, loads and sinks, without its instance line, which carries the probe's node.
    setup = loop.Setup(header, netlist, cell.name, [*cell.ports, "probe"], irst, {})
    surroundings = loop.surroundings(setup)
    if not surroundings[-1].startswith("Xdut "):
        raise BenchError("the loop bench's surroundings no longer end with the block's instance")
    nodes = [loop.BENCH_NODES[port.lower()] for port in cell.ports]
    sink = [noise.mos_path(e) for e in servo.sink]
    quantities = [f"print @{path}[{q}]" for path in sink for q in ("gm", "gds", "gmb", "ids")]
    quantities += [f"print @{noise.mos_path(e)}[gm]" for e in servo.senses]
    quantities += [f"print @{noise.mos_path(servo.reset)}[gds]"]
    return "\n".join([
        "* leakage servo: time constant against C_s / (G_m gm_sink R_F) with 10 nA into IN",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *surroundings[:-1],
        " ".join(["Xdut", *nodes, cell.name]),
        *loop.nodesets(guesses),
        ".control",
        loop.NO_TRANSIENT_OP,
        *loop.leakage_pass(pairs),
        f"alter ileak dc = {LEAKAGE:.6g}",
        "op",
        "let vdd_at_op = v(vdd)",
        "let drop_mv = (v(in) - v(out))*1e3",
        "print vdd_at_op drop_mv",
        *quantities,
        "alter @ileak[acmag] = 1",
        f"ac {SWEEP}",
        "let zout = mag(v(out))",
        "meas ac zpeak max zout",
        "let zcorner = zpeak/sqrt(2)",
        'set zcornerv = "$&zcorner"',
        "meas ac f_servo when zout=$zcornerv rise=1",
        "let servo_tau_us = 1e6/(2*pi*f_servo)",
        "print servo_tau_us",
        ".endc",
        ".end",
        "",
    ])


def run(arguments, environment):
    folder, header, source = loop.signoff_paths(environment)
    netlist = loop.parse_netlist(source.read_text(), arguments.cell)
    servo = find_servo(netlist.cell)
    irst = loop.irst_nominal(netlist.cell, loop.header_texts(header), environment)
    guesses, pairs = loop.first_guesses(netlist.cell, header)
    log = loop.simulate(folder / "servo", "servo",
                        deck(header.resolve(), source.resolve(), netlist.cell, servo, irst, guesses, pairs),
                        dict(environment))

    # the servo bench held VDD to 1 uV before the shared check came, and keeps that bound
    loop.check_supply(log, loop.supply_level(environment), tolerance=1e-6)

    def value(path, quantity):
        return loop.printed(log, f"@{path}[{quantity}]")

    members = [{q: value(noise.mos_path(e), q) for q in ("gm", "gds", "gmb")} for e in servo.sink]
    sink_gm = stack_transconductance(members)
    sense_gm = sum(abs(value(noise.mos_path(e), "gm")) for e in servo.senses)
    reset_gds = value(noise.mos_path(servo.reset), "gds")
    storage = storage_capacitance(servo.storage)
    hand = hand_time_constant(storage, sense_gm, sink_gm, reset_gds)
    measured = loop.printed(log, "servo_tau_us") * 1e-6

    loop.show("drop_mv_leak", loop.printed(log, "drop_mv"))
    loop.show("sink_na_leak", abs(value(noise.mos_path(servo.sink[0]), "ids")) * 1e9)
    loop.show("sink_gm_ns_leak", sink_gm * 1e9)
    loop.show("sink_top_gm_ns_leak", members[0]["gm"] * 1e9)
    loop.show("sense_gm_ns_leak", sense_gm * 1e9)
    loop.show("reset_mohm_leak", 1e-6 / reset_gds)
    loop.show("storage_pf", storage * 1e12)
    loop.show("servo_tau_us_leak", measured * 1e6)
    loop.show("servo_hand_us_leak", hand * 1e6)
    loop.show("servo_hand_ratio_leak", agreement(measured, hand))


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        prog="python -m wheelwright_cells.benches.servo",
        description="The leakage servo's time constant with 10 nA into IN, from the low corner of the band pass "
                    "IN to OUT, against C_s / (G_m gm_sink R_F) from the same operating point. The sink is a "
                    "series stack, so gm_sink is solved from its members' gm, gds and gmb.",
    )
    parser.add_argument("--cell", default="csa", help="subcircuit of $SIGNOFF_NETLIST (default csa)")
    arguments = parser.parse_args(argv)
    try:
        run(arguments, os.environ if environment is None else environment)
    except (NetlistError, BenchError, SimulationError, ValueError) as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
