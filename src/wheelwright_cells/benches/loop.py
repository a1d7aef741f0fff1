import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wheelwright_cells.netlist import logical_lines

# KIT DEVICES

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}  # terminals d g s b
PASSIVES = {"cap_cmim": 2, "cap_rfcmim": 3, "rhigh": 3, "rppd": 3, "rsil": 3}
IDEAL = set("vibefghlk")

# BENCH CONDITIONS

C_DETECTOR = "5p"
C_LOAD = "1p"
IBIAS_NOMINAL = 10e-6
COMPLIANCE_V = 0.1
DELIVERED_MIN = 0.99
SWEEP = "dec 40 1 10g"
MIDDLEBROOK_TOLERANCE_DB = 0.5
OPEN_LOOP_TOLERANCE_DB = 1.0
BENCH_NODES = {"vdd": "vdd", "vss": "0", "in": "in", "out": "out", "inj": "inj", "ibias": "ibias", "irst": "irst"}
SUPPLY_TOLERANCE_V = 1e-3                # the ideal source holds VDD exactly at a converged point

# A failed operating point must stop the run, because ngspice would otherwise fall back to a transient
# whose last point is no operating point.
NO_TRANSIENT_OP = "optran 1 1 1 0 0 0"
# The Tian deck's second solver. With the default sparse solver the split netlist finds no operating point
# with 10 nA at the slow-cold crossing, neither directly nor by a sweep, which stops at 3 nA. KLU finds it
# there but none at ss with bcs passives, so the deck runs again with KLU only where sparse fails.
SOLVER = ".option klu"

SCALES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)((?![eE])[a-zA-Z]*)")
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")
IRST_COMMENT = re.compile(r"\*\s*irst\s+nominal\s*=?\s*(\S+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


class BenchError(Exception):
    pass


class SimulationError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for prefix, scale in SCALES.items():
        if suffix.startswith(prefix):
            return value * scale
    return value


# NETLIST

@dataclass
class Element:
    name: str
    nodes: list
    rest: list        # model and parameters of an X line, value and parameters of C and R
    line: int

    @property
    def letter(self):
        return self.name[0].lower()

    @property
    def model(self):
        return self.rest[0].lower() if self.letter == "x" else None

    def text(self, nodes=None):
        return " ".join([self.name, *(self.nodes if nodes is None else nodes), *self.rest])


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: list    # name=value words of the .subckt line
    elements: list
    params: list      # .param lines
    comments: list


@dataclass
class Netlist:
    before: list
    cell: Subcircuit
    after: list


def words_of(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def subckt_header(number, words):
    if len(words) < 2:
        raise NetlistError(f"line {number}: .subckt without a name")
    ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
    defaults = [w for w in words[2:] if "=" in w]
    return words[1], ports, defaults


def parse_element(number, line, known):
    words = words_of(line)
    name = words[0]
    letter = name[0].lower()
    if letter in IDEAL:
        raise NetlistError(f"line {number}: {name} is an ideal element, which the block may not contain")
    if letter not in "xcr":
        raise NetlistError(f"line {number}: {name} is neither a kit device (X) nor a parasitic (C, R)")

    positional, parameters = [], []
    for word in words[1:]:
        if "=" in word:
            if not PARAMETER.fullmatch(word):
                raise NetlistError(f"line {number}: {word!r} of {name} is not a parameter")
            parameters.append(word)
        elif parameters:
            raise NetlistError(f"line {number}: {word!r} follows the parameters of {name}")
        else:
            positional.append(word)

    if letter == "x":
        if len(positional) < 2:
            raise NetlistError(f"line {number}: {name} has no terminals or no model")
        model, nodes = positional[-1], positional[:-1]
        count = known.get(model.lower())
        if count is None:
            raise NetlistError(f"line {number}: {name} is a {model}, which is neither a kit device "
                               "nor a subcircuit of the netlist")
        if len(nodes) != count:
            raise NetlistError(f"line {number}: {name} has {len(nodes)} terminals where {model} has {count}")
        return Element(name, nodes, [model, *parameters], number)

    if len(positional) != 3:
        raise NetlistError(f"line {number}: {name} needs two nodes and a value")
    value = positional[2]
    if not (value.startswith("{") and value.endswith("}")):
        try:
            spice_number(value)
        except ValueError:
            raise NetlistError(f"line {number}: the value {value!r} of {name} is not a number") from None
    return Element(name, positional[:2], [value, *parameters], number)


def parse_netlist(text, cell):
    try:
        lines = logical_lines(text)
    except ValueError as error:
        raise NetlistError(str(error)) from None

    # Subcircuits of the file, for the terminal count of an X line.
    known = {model: 4 for model in MOS} | PASSIVES
    for number, line in lines:
        words = words_of(line)
        if words and words[0].lower() == ".subckt":
            name, ports, _ = subckt_header(number, words)
            if name.lower() != cell.lower():
                known[name.lower()] = len(ports)

    before, after, found = [], [], None
    inside, depth = False, 0
    for number, line in lines:
        words = words_of(line)
        card = words[0].lower() if words else ""
        if not inside:
            if card == ".subckt" and depth == 0 and subckt_header(number, words)[0].lower() == cell.lower():
                if found is not None:
                    raise NetlistError(f"line {number}: .subckt {cell} is defined twice")
                found = Subcircuit(*subckt_header(number, words), [], [], [])
                inside = True
                continue
            if card == ".subckt":
                depth += 1
            elif card == ".ends":
                depth -= 1
            elif card == ".end":
                continue
            (after if found is not None else before).append(line)
            continue

        if line.startswith("*") or not words:
            found.comments.append(line)
        elif card == ".ends":
            inside = False
        elif card == ".param":
            for word in words[1:]:
                if not PARAMETER.fullmatch(word):
                    raise NetlistError(f"line {number}: {word!r} is not a parameter assignment")
            found.params.append(line)
        elif card.startswith("."):
            raise NetlistError(f"line {number}: {words[0]} inside .subckt {cell} is not supported")
        else:
            found.elements.append(parse_element(number, line, known))

    if found is None:
        raise NetlistError(f"the netlist holds no .subckt {cell}")
    if inside:
        raise NetlistError(f".subckt {cell} has no .ends")
    if not found.elements:
        raise NetlistError(f".subckt {cell} is empty")
    return Netlist(before, found, after)


# SPLIT OF OUT

@dataclass
class Split:
    output: str
    input: str
    amplifier: list
    feedback: list


def port(cell, name):
    for candidate in cell.ports:
        if candidate.lower() == name.lower():
            return candidate
    raise NetlistError(f".subckt {cell.name} has no port {name}")


def is_piece(node, net):
    # With resistance extraction a net's other pieces are NET__*, and each counts as the net.
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def on_amplifier_side(element, output, input):
    if element.letter == "x" and element.model in MOS:
        drain, source = element.nodes[0], element.nodes[2]
        channel = is_piece(drain, output) or is_piece(source, output)
        return channel and not any(is_piece(node, input) for node in element.nodes)
    # A wiring capacitor or resistor on OUT belongs to neither side, so it is kept with C_L.
    if element.letter in "cr" or element.model in PASSIVES:
        return False
    raise NetlistError(f"line {element.line}: {element.name} is a {element.rest[0]} on {output}, "
                       "which the split cannot place")


def split_output(cell, output="OUT", input="IN"):
    output, input = port(cell, output), port(cell, input)
    amplifier, feedback = [], []
    for element in cell.elements:
        if any(is_piece(node, output) for node in element.nodes):
            side = amplifier if on_amplifier_side(element, output, input) else feedback
            side.append(element)

    if not amplifier:
        raise NetlistError(f"no device of {cell.name} has a drain or source on {output}")
    devices = [e for e in feedback if e.letter == "x" and any(is_piece(n, input) for n in e.nodes)]
    if not devices:
        raise NetlistError(f"no feedback device between {input} and {output} in {cell.name}")
    return Split(output, input, amplifier, feedback)


def describe(split, node):
    lines = [f"amplifier side, its terminals on {split.output} moved to {node}:"]
    lines += [f"  {e.text()}" for e in split.amplifier]
    lines.append(f"feedback side, left on {split.output}:")
    lines += [f"  {e.text()}" for e in split.feedback]
    return "\n".join(lines) + "\n"


def broken(netlist, split):
    """The netlist with the amplifier side of OUT on a new last port of a renamed subcircuit."""
    cell = netlist.cell
    nodes = {n.lower() for e in cell.elements for n in e.nodes} | {p.lower() for p in cell.ports}
    node = f"{split.output}_AMP"
    while node.lower() in nodes:
        node += "_"
    subcircuits = set()
    for line in netlist.before + netlist.after:
        words = words_of(line)
        if len(words) > 1 and words[0].lower() == ".subckt":
            subcircuits.add(words[1].lower())
    name = f"{cell.name}_loop"
    while name.lower() in subcircuits:
        name += "_"

    # Every piece of OUT on the amplifier side lands on the one new node. The resistance between
    # those pieces is lost, a few ohms against the megohms at OUT.
    amplifier = {id(e) for e in split.amplifier}
    lines = [" ".join([".subckt", name, *cell.ports, node, *cell.defaults]), *cell.params]
    for element in cell.elements:
        if id(element) in amplifier:
            lines.append(element.text([node if is_piece(n, split.output) else n for n in element.nodes]))
        else:
            lines.append(element.text())
    lines.append(f".ends {name}")
    text = "\n".join(netlist.before + lines + netlist.after) + "\n"
    return text, name, [*cell.ports, node]


# IRST NOMINAL

def assignments(line):
    for word in words_of(line)[1:]:
        name, _, value = word.partition("=")
        yield name.lower(), value


def header_texts(header):
    texts = [header.read_text()]
    for line in texts[0].splitlines():
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            path = Path(words[1].strip().strip("'\""))
            if not path.is_absolute():
                path = header.parent / path
            if not path.is_file():
                raise BenchError(f"the header includes {path}, which does not exist")
            texts.append(path.read_text())
    return texts


def irst_nominal(cell, headers, environment):
    given = []
    for comment in cell.comments:
        match = IRST_COMMENT.match(comment)
        if match:
            given.append((f"the comment of .subckt {cell.name}", match.group(1)))
    for line in cell.params:
        given += [(f".param of .subckt {cell.name}", v) for n, v in assignments(line) if n == "irst_nominal"]
    for text in headers:
        for line in text.splitlines():
            if line.strip().lower().startswith(".param"):
                given += [("the header", v) for n, v in assignments(line) if n == "irst_nominal"]
    if environment.get("SIGNOFF_IRST_NOMINAL"):
        given.append(("SIGNOFF_IRST_NOMINAL", environment["SIGNOFF_IRST_NOMINAL"]))

    if not given:
        raise BenchError("IRST's nominal current is given nowhere: the csa subcircuit holds no "
                         "'* IRST nominal' comment or .param irst_nominal, the header no .param irst_nominal, "
                         "and SIGNOFF_IRST_NOMINAL is not set")
    values = []
    for source, text in given:
        try:
            values.append(spice_number(text))
        except ValueError:
            raise BenchError(f"IRST's nominal current from {source} reads {text!r}, not a number") from None
    if max(values) - min(values) > 1e-6 * max(abs(v) for v in values):
        listed = ", ".join(f"{text} from {source}" for source, text in given)
        raise BenchError(f"IRST's nominal current is given differently: {listed}")
    if values[0] <= 0:
        raise BenchError(f"IRST's nominal current is {values[0]:g} A, not a positive current")
    return values[0]


# DECKS

@dataclass
class Setup:
    header: Path
    dut: Path
    cell: str           # the renamed subcircuit
    ports: list         # its ports, the amplifier side of OUT last
    irst: float
    environment: dict   # of every ngspice run
    guesses: dict = field(default_factory=dict)     # inner net -> first guess at the operating point, V
    header_guesses: list = field(default_factory=list)   # (node, parameter) of the header's nodesets


def surroundings(setup):
    nodes = []
    for name in setup.ports[:-1]:
        if name.lower() not in BENCH_NODES:
            raise BenchError(f"port {name} of the block has no place in the bench")
        nodes.append(BENCH_NODES[name.lower()])
    missing = set(BENCH_NODES) - {p.lower() for p in setup.ports[:-1]}
    if missing:
        raise BenchError(f"the block lacks the ports {', '.join(sorted(missing)).upper()}")

    # Each sink loses its current linearly below 0.1 V, as a mirror would, so a pin near VSS is seen.
    clip = f"min(max(v({{}})/{COMPLIANCE_V:g}, 0), 1)"
    return [
        "Vdd vdd 0 {vdd}",
        "Vinj inj 0 0",
        f"Cdet in 0 {C_DETECTOR}",
        f"Cload out 0 {C_LOAD}",
        "Vibias ibias ibias_sink 0",
        f"Bibias ibias_sink 0 I = {IBIAS_NOMINAL:.6g}*" + clip.format("ibias_sink"),
        "Virst irst irst_sink 0",
        f"Birst irst_sink 0 I = {setup.irst:.6g}*" + clip.format("irst_sink"),
        "Ileak 0 in dc 0",
        " ".join(["Xdut", *nodes, "out_amp", setup.cell]),
    ]


def operating_point(tail=""):
    names = {"vdd_at_op": "v(vdd)", "ibias_pin_v": "v(ibias)", "ibias_delivered_a": "i(vibias)",
             "irst_pin_v": "v(irst)", "irst_delivered_a": "i(virst)"}
    return ["op", *(f"let {name}{tail} = {value}" for name, value in names.items()),
            *(f"print {name}{tail}" for name in names)]


OPERATING_POINT = operating_point()
LEAKAGE = 10e-9                          # A into IN for the second pass


# FIRST GUESSES OF THE HEADER
# A CSA configuration includes the first guesses of benches/sg13g2/csa_nodesets.spice in every header.
REST_SWITCH = "ns_rest"      # 1 puts every guessed node at 0 V, where a transient with uic starts
NODESET = re.compile(rf"v\(([^()\s]+)\)=\{{\(1-{REST_SWITCH}\)\*(ns_\w+)\}}")


def nodeset_line(node, name):
    return f".nodeset v({node})={{(1-{REST_SWITCH})*{name}}}"


def header_guesses(texts):
    """The (node, parameter) pairs of the .nodeset lines of the texts, each as v(NODE)={(1-ns_rest)*ns_NAME}."""
    pairs = []
    for text in texts:
        try:
            lines = logical_lines(text)
        except ValueError as error:
            raise BenchError(f"the header: {error}") from None
        for number, line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            if not words or words[0].lower() != ".nodeset":
                continue
            if len(words) < 2:
                raise BenchError(f"line {number}: a .nodeset with no node")
            for word in words[1:]:
                match = NODESET.fullmatch(word.lower())
                if not match:
                    raise BenchError(f"line {number}: {word!r} is not v(NODE)={{(1-{REST_SWITCH})*ns_NAME}}")
                pairs.append((match.group(1), match.group(2)))
    nodes = [node for node, _ in pairs]
    if len(set(nodes)) != len(nodes):
        raise BenchError("a node has two nodesets")
    return pairs


def update_lines(pairs, last_point=False):
    """Control lines that make the operating point just found, or the last point of a DC sweep, the first
    guess of every later analysis, and reset. reset undoes every alter and option."""
    if not pairs:
        raise BenchError("no first guess to update")
    lines = []
    for node, name in pairs:
        value = f"v({node})[length(v({node})) - 1]" if last_point else f"v({node})"
        lines += [f"let ns_value = {value}", f"alterparam {name} = $&ns_value"]
    return [*lines, "reset"]


def leakage_pass(pairs, sweep=True):
    """Lines that open a pass whose operating point carries the leakage, where the header holds first guesses.

    The leakage is swept up from zero in ten steps, because a direct operating point from the guesses without
    leakage finds none at the slow-cold crossing and elsewhere stops up to reltol times V(IN) off the servo's
    balance. The sweep's last point becomes the first guess of the rest of the pass. Without the sweep the pass
    takes a direct operating point, for a netlist whose sweep stops short. The pass sets its alters after these
    lines, because reset undoes them."""
    if not pairs:
        return []
    if not sweep:
        return [f"alter ileak dc = {LEAKAGE:g}", "op", *update_lines(pairs)]
    return [f"dc ileak 0 {LEAKAGE:g} {LEAKAGE / 10:g}", *update_lines(pairs, last_point=True)]


def first_guesses(cell, header):
    """The bench's own first guesses on the nets that the header leaves, and the header's guesses."""
    pairs = header_guesses(header_texts(header))
    covered = {node for node, _ in pairs}
    return {net: value for net, value in first_guess(cell).items() if f"xdut.{net.lower()}" not in covered}, pairs


def nodesets(guesses):
    return [f".nodeset v(xdut.{net.lower()})={value:g}" for net, value in guesses.items()]


def deck(setup, title, probe, control, options=()):
    return "\n".join([
        f"* {title}",
        f'.include "{setup.header}"',
        f'.include "{setup.dut}"',
        *surroundings(setup),
        *probe,
        *nodesets(setup.guesses),
        *options,
        ".control",
        NO_TRANSIENT_OP,
        "set wr_singlescale",
        "set wr_vecnames",
        *OPERATING_POINT,
        *control,
        ".endc",
        ".end",
        "",
    ])


# SIMULATION

def simulate(folder, name, text, environment):
    program = shutil.which("ngspice", path=environment.get("PATH"))
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder,
                            env=dict(environment, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if line.strip().lower().startswith("error") or "aborted" in line.lower() or "interrupted" in line.lower()]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {reason}")
    return log


def printed(log, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise SimulationError(f"ngspice printed {name} {len(values)} times, not once")
    value = float(values[0])
    if not np.isfinite(value):
        raise SimulationError(f"ngspice printed {name} = {values[0]}")
    return value


def read_table(path):
    """Header and finite numbers of a wrdata file, which must hold a sweep."""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise SimulationError(f"{path.name} holds no sweep")
    header = rows[0]
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError:
        raise SimulationError(f"{path.name} is not a table of numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path.name} is not a table of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return header, data


def columns(path, names):
    header, data = read_table(path)
    vectors = []
    for name in names:
        if name not in header:
            raise SimulationError(f"{path.name} lacks {name}")
        k = header.index(name)
        if k + 1 >= len(header) or header[k + 1] != name:
            raise SimulationError(f"{name} in {path.name} is not complex")
        vectors.append(data[:, k] + 1j * data[:, k + 1])
    return data[:, 0], vectors


def sinks(log, tail=""):
    return {
        "ibias_v": printed(log, f"ibias_pin_v{tail}"),
        "ibias_ua": printed(log, f"ibias_delivered_a{tail}") * 1e6,
        "irst_v": printed(log, f"irst_pin_v{tail}"),
        "irst_na": printed(log, f"irst_delivered_a{tail}") * 1e9,
    }


def supply_level(environment):
    text = required(environment, "SIGNOFF_VDD")
    try:
        return spice_number(text)
    except (NetlistError, ValueError):
        raise BenchError(f"SIGNOFF_VDD reads {text!r}, not a voltage") from None


def check_supply(log, vdd, tail="", tolerance=SUPPLY_TOLERANCE_V):
    """v(VDD) as printed at the operating point, which must sit within tolerance of vdd."""
    try:
        value = printed(log, f"vdd_at_op{tail}")
    except (SimulationError, ValueError) as error:
        raise BenchError(f"v(VDD) at the operating point is not read: {error}") from None
    if abs(value - vdd) > tolerance:
        raise BenchError(f"v(VDD) at the operating point{' with leakage' if tail else ''} is {value:.6g} V, "
                         f"not {vdd:g} V, so ngspice stopped off the operating point")
    return value


def check_sinks(figures, irst):
    for pin, delivered, nominal in (("IBIAS", figures["ibias_ua"] * 1e-6, IBIAS_NOMINAL),
                                    ("IRST", figures["irst_na"] * 1e-9, irst)):
        if delivered < DELIVERED_MIN * nominal:
            voltage = figures[f"{pin.lower()}_v"]
            raise BenchError(f"the {pin} sink delivers {delivered:.4g} A of its {nominal:.4g} A "
                             f"at the operating point, with the pin at {voltage:.3f} V")


# LOOP GAIN

def tian_gain(voltage_run, current_run):
    # v(out) and the probe source's current, first with the voltage injected, then the current.
    v1, i1 = voltage_run
    v2, i2 = current_run
    u = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1 / (1 - 1 / u)


def middlebrook_gain(voltage_run, current_run):
    forward, returned = voltage_run
    into_amplifier, into_feedback = current_run
    voltage_gain = -returned / forward
    current_gain = into_amplifier / into_feedback
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def tian_runs(tail=""):
    return [
        f"ac {SWEEP}",
        f"wrdata voltage_run{tail}.txt v(out) i(vprobe)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        f"ac {SWEEP}",
        f"wrdata current_run{tail}.txt v(out) i(vprobe)",
    ]


def tian(setup, folder, leakage=False):
    """Sinks, frequency and loop gain; with leakage, those of a second pass at 10 nA into IN as well."""
    # The current goes into the probe's + side, as tian_gain assumes.
    probe = ["Vprobe out out_amp dc 0 ac 1", "Iprobe 0 out dc 0 ac 0"]
    control = tian_runs()
    tails = [""]
    if leakage:
        # The split netlist's leakage sweep stops at 8 nA at ss, so this pass takes a direct operating point.
        control += [*leakage_pass(setup.header_guesses, sweep=False),
                    f"alter ileak dc = {LEAKAGE:g}", "alter @iprobe[acmag] = 0", "alter @vprobe[acmag] = 1",
                    *operating_point("_leak"), *tian_runs("_leak")]
        tails.append("_leak")
    title = "loop gain, Tian probe at the split of OUT"
    try:
        log = simulate(folder, "tian", deck(setup, title, probe, control), setup.environment)
    except SimulationError as error:
        if "operating point" not in str(error):
            raise
        print(f"loop: {error}; the Tian deck runs again with {SOLVER}", file=sys.stderr)
        log = simulate(folder, "tian_klu", deck(setup, title, probe, control, [SOLVER]), setup.environment)
    passes = []
    for tail in tails:
        check_supply(log, supply_level(setup.environment), tail)
        frequency, voltage_run = columns(folder / f"voltage_run{tail}.txt", ["v(out)", "i(vprobe)"])
        _, current_run = columns(folder / f"current_run{tail}.txt", ["v(out)", "i(vprobe)"])
        passes.append((sinks(log, tail), frequency, tian_gain(voltage_run, current_run)))
    return passes if leakage else passes[0]


def middlebrook(setup, folder):
    probe = [
        "Vsense_feedback junction_feedback out 0",
        "Vinject junction_feedback junction_amplifier dc 0 ac 1",
        "Vsense_amplifier junction_amplifier out_amp 0",
        "Iinject 0 junction_feedback dc 0 ac 0",
    ]
    control = [
        f"ac {SWEEP}",
        "wrdata voltage_run.txt v(out) v(out_amp)",
        "alter @vinject[acmag] = 0",
        "alter @iinject[acmag] = 1",
        f"ac {SWEEP}",
        "wrdata current_run.txt i(vsense_amplifier) i(vsense_feedback)",
    ]
    title = "loop gain, Middlebrook double injection at the split of OUT"
    log = simulate(folder, "middlebrook", deck(setup, title, probe, control), setup.environment)
    check_supply(log, supply_level(setup.environment))
    frequency, voltage_run = columns(folder / "voltage_run.txt", ["v(out)", "v(out_amp)"])
    _, current_run = columns(folder / "current_run.txt", ["i(vsense_amplifier)", "i(vsense_feedback)"])
    return sinks(log), frequency, middlebrook_gain(voltage_run, current_run)


def open_loop(setup, folder):
    probe = ["Lbreak out_amp out 1G", "Cbreak out drive 1", "Vdrive drive 0 dc 0 ac 1"]
    control = [f"ac {SWEEP}", "wrdata open_loop.txt v(out) v(out_amp)"]
    title = "open loop, DC-preserving break at the split of OUT"
    log = simulate(folder, "open_loop", deck(setup, title, probe, control), setup.environment)
    check_supply(log, supply_level(setup.environment))
    frequency, (forward, returned) = columns(folder / "open_loop.txt", ["v(out)", "v(out_amp)"])
    return sinks(log), frequency, -returned / forward


@dataclass
class Loop:
    gain_db: float
    phase_margin_deg: float
    unity_mhz: float


def loop_figures(frequency, gain):
    if abs(frequency[0] - 1) > 1e-9:
        raise BenchError(f"the sweep starts at {frequency[0]:g} Hz, not at 1 Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise BenchError(f"the loop gain at 1 Hz has a phase of {phase[0]:.0f} deg, "
                         "so the break does not see negative feedback")
    if magnitude[0] <= 0:
        raise BenchError(f"the loop gain at 1 Hz is {magnitude[0]:.1f} dB, so it has no unity-gain crossing")
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falls) == 0:
        raise BenchError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")

    # A loop that falls through 0 dB more than once is judged at its worst crossing.
    margins = []
    for k in falls:
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        decade = np.log10(frequency[k]) + fraction * np.log10(frequency[k + 1] / frequency[k])
        unity = 10 ** decade
        margins.append(180 + phase[k] + fraction * (phase[k + 1] - phase[k]))
    return Loop(float(magnitude[0]), float(min(margins)), float(unity / 1e6))


# COMMAND LINE

def show(name, value):
    print(f"{name} = {value:.6g}")


def required(environment, name):
    value = environment.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs in signoff's command mode")
    return value


def signoff_paths(environment):
    """Run folder, header and netlist that signoff's command mode names; each must exist."""
    paths = [Path(required(environment, name)) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return paths


def prepare(environment, cell):
    folder, header, source = signoff_paths(environment)

    netlist = parse_netlist(source.read_text(), cell)
    split = split_output(netlist.cell)
    irst = irst_nominal(netlist.cell, header_texts(header), environment)
    text, name, ports = broken(netlist, split)
    dut = folder / "dut.spice"
    dut.write_text(text)
    (folder / "split.txt").write_text(describe(split, ports[-1]))
    guesses, pairs = first_guesses(netlist.cell, header)
    return folder, Setup(header.resolve(), dut.resolve(), name, ports, irst, dict(environment), guesses, pairs)


# Both ends of the sink's filter start near their level, because Newton otherwise drives the rhigh chain
# between them far off and gmin and source stepping fail.
FILTER_GUESS_V = 0.33        # BN and BNF lie at 0.31 V to 0.35 V over the corners
FILTER_NETS = ("bn", "bnf")
RELEASE_NET = "g"            # the power-on bypass's switch gate, at 0 V once released


def first_guess(cell):
    """The servo's capacitor S at its settled level with leakage, the filter's ends and the bypass's released
    switch gate, where the block has them."""
    from wheelwright_cells.benches import servo
    nets = {node.lower() for element in cell.elements for node in element.nodes}
    guesses = {net: FILTER_GUESS_V for net in FILTER_NETS if net in nets}
    if RELEASE_NET in nets:
        guesses[RELEASE_NET] = 0.0
    try:
        found = servo.find_servo(cell)
    except servo.NetlistError:
        return guesses
    return {**guesses, found.gate: servo.FIRST_GUESS_V}


def run(arguments, environment):
    folder, setup = prepare(environment, arguments.cell)

    passes = tian(setup, folder, leakage=True) if arguments.leakage else [tian(setup, folder)]
    for (sinks_at, frequency, gain), tail in zip(passes, ["", "_leak"]):
        for name, value in sinks_at.items():
            show(f"{name}{tail}", value)
        check_sinks(sinks_at, setup.irst)
        figures = loop_figures(frequency, gain)
        show(f"gain_db{tail}", figures.gain_db)
        show(f"phase_margin_deg{tail}", figures.phase_margin_deg)
        show(f"unity_mhz{tail}", figures.unity_mhz)
        if not tail:
            loop = figures

    if arguments.middlebrook:
        operating_point, frequency, gain = middlebrook(setup, folder / "middlebrook")
        check_sinks(operating_point, setup.irst)
        other = loop_figures(frequency, gain)
        show("middlebrook_gain_db", other.gain_db)
        show("middlebrook_phase_margin_deg", other.phase_margin_deg)
        show("middlebrook_unity_mhz", other.unity_mhz)
        if abs(other.gain_db - loop.gain_db) > MIDDLEBROOK_TOLERANCE_DB:
            raise BenchError(f"the Tian probe reads {loop.gain_db:.2f} dB at 1 Hz and Middlebrook's "
                             f"double injection {other.gain_db:.2f} dB, more than "
                             f"{MIDDLEBROOK_TOLERANCE_DB:g} dB apart")

    if arguments.open_loop:
        operating_point, frequency, gain = open_loop(setup, folder / "open_loop")
        check_sinks(operating_point, setup.irst)
        if abs(frequency[0] - 1) > 1e-9:
            raise BenchError(f"the open-loop sweep starts at {frequency[0]:g} Hz, not at 1 Hz")
        gain_db = float(20 * np.log10(np.abs(gain[0])))
        show("open_loop_gain_db", gain_db)
        if abs(gain_db - loop.gain_db) > OPEN_LOOP_TOLERANCE_DB:
            raise BenchError(f"the Tian probe reads {loop.gain_db:.2f} dB at 1 Hz and the open loop "
                             f"{gain_db:.2f} dB, more than {OPEN_LOOP_TOLERANCE_DB:g} dB apart")


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(
        prog="python -m wheelwright_cells.benches.loop",
        description="Loop gain of the CSA through a Tian probe between the amplifier and feedback sides of OUT.",
    )
    parser.add_argument("--cell", default="csa", help="subcircuit of $SIGNOFF_NETLIST (default csa)")
    parser.add_argument("--middlebrook", action="store_true",
                        help="also run Middlebrook's double injection at the same break, "
                             f"which must agree to {MIDDLEBROOK_TOLERANCE_DB:g} dB at 1 Hz")
    parser.add_argument("--open-loop", action="store_true",
                        help="also run the open loop with a DC-preserving break (1 GH, 1 F), "
                             f"which must agree to {OPEN_LOOP_TOLERANCE_DB:g} dB at 1 Hz; for the schematic")
    parser.add_argument("--leakage", action="store_true",
                        help=f"run the Tian probe again in the same invocation with {LEAKAGE * 1e9:g} nA into IN, "
                             "printing its figures with the suffix _leak")
    arguments = parser.parse_args(argv)
    try:
        run(arguments, os.environ if environment is None else environment)
    except (NetlistError, BenchError, SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
