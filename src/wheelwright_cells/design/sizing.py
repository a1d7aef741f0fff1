import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from wheelwright_cells.blocks.csa import IBIAS, csa_sg13g2
from wheelwright_cells.design import gmid

MARGIN = 0.050                 # least V_DS - V_DS,sat of a saturated device, V
SWING_CHARGE = 40e-15          # largest charge, C
C_DET = 5e-12
C_LOAD = 1e-12
START_LEVEL = 0.3              # IN after the supply ramp, V
START_LIMIT = 50e-6            # settling time of the start-up row, s
TAIL = 0.8                     # small-signal tail of the start-up, in tau_F
RESET_RANGE = (20e6, 50e6)     # R_F, ohm
TAU_RANGE = (10e-6, 25e-6)     # tau_F, s
START_CURRENT = 0.3e-6         # least reset current at ss after the ramp, A
TARGET = 30e6                  # R_F that IRST is tuned to, ohm
COMPLIANCE = 0.1               # least V(IRST) of the external sink, V
TUNE_TOLERANCE = 0.02          # confirming op against TARGET
# IRST start, stop and step, A: fine where R_F crosses TARGET, coarse up to where the pin runs out of room
SWEEPS = ((2e-9, 200e-9, 2e-9), (0.25e-6, 40e-6, 0.25e-6))
CHECK_STEP = 1e-3              # drain step of the reset device alone, V
CHECK_TOLERANCE = 0.05         # its R_F against the model's gds
UNIT_AREA = 1.5e-15            # cmim per um2 and per um of edge at tt, from the kit's cmim_core
UNIT_EDGE = 40e-18
# devices that are not meant to be saturated: the reset in triode, and the power-on bypass, whose switches
# SU and SH sit at zero V_DS, whose sensing device on BNF holds W near VSS once the bypass has let go, whose
# capacitor on W is a PMOS with its channel on VDD, and whose two inverters rest at the rails
TRIODE = {"RST", "SU", "SH", "UA", "UW", "UN", "UL", "UO", "UK"}
# The leakage servo runs at about 0.1 nA in weak inversion. Each load is sixteen 0.3/10 um devices in series,
# four to a Series, so no member is saturated alone; the diode side sits at V_DS = V_GS. TD is a diode at
# 50 nA, SX the acquisition device, off while the servo is in its range. None is judged by the margin.
TRIODE |= {f"SL{side}{k}" for side in "AB" for k in range(1, 5)} | {"TD", "SX"}
SERVO_SATURATED = ("ST", "SA", "SB", "SK")
LOAD = ("SRCP", "CASP")        # the PMOS cascode load between VDD and OUT
SERVO_PREFIXES = ("TN", "TD", "ST", "SA", "SB", "SL", "SC", "SK", "SX")   # roles of the leakage servo
FLOOR_RATIO = 10               # least current of a servo device over the off-state current of its own stack


@dataclass(frozen=True)
class Condition:
    label: str
    kind: str                  # corner, low supply or crossing
    process: str
    temp: float
    vdd: float
    passives: str              # typ, wcs or bcs for res and cap


CONDITIONS = (
    Condition("tt", "corner", "tt", 27, 1.2, "typ"),
    Condition("ss", "corner", "ss", 85, 1.08, "wcs"),
    Condition("ff", "corner", "ff", -40, 1.32, "bcs"),
    Condition("tt at 1.08 V", "low supply", "tt", 27, 1.08, "typ"),
    Condition("slow-cold", "crossing", "ss", -40, 1.08, "wcs"),
    Condition("fast-hot", "crossing", "ff", 85, 1.08, "bcs"),
    Condition("slow devices, fast passives", "crossing", "ss", 27, 1.2, "bcs"),
    Condition("fast devices, slow passives", "crossing", "ff", 27, 1.2, "wcs"),
)
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}    # cap corners of cornerCAP.lib, area term


class SizingError(RuntimeError):
    pass


# RULES
def margin_errors(condition, points):
    """Saturated devices with less than MARGIN of V_DS - V_DS,sat."""
    errors = []
    for role, point in sorted(points.items()):
        if role in TRIODE:
            continue
        margin = point["vds"] - point["vdsat"]
        if margin < MARGIN:
            errors.append(f"{condition}: {role} has {margin * 1e3:.0f} mV of V_DS - V_DS,sat, under {MARGIN * 1e3:.0f} mV")
    return errors


def load_room(v_sg_input, points):
    """V_SG(M_in) less what the PMOS cascode load needs, V_DS,sat + MARGIN for each of SRCP and CASP (R12).

    OUT rests at IN's level, so the two load devices share exactly V_SG(M_in) between VDD and OUT.
    """
    return v_sg_input - sum(points[role]["vdsat"] + MARGIN for role in LOAD)


def load_errors(condition, v_sg_input, points):
    room = load_room(v_sg_input, points)
    if room < 0:
        need = v_sg_input - room
        return [f"{condition}: V_SG(M_in) is {v_sg_input * 1e3:.0f} mV, under the {need * 1e3:.0f} mV that the PMOS load "
                f"needs ({' and '.join(LOAD)} at V_DS,sat + {MARGIN * 1e3:.0f} mV)"]
    return []


def reset_errors(condition, width_um, length_um, resistance, tau, start_current, slow):
    """The reset device against R2: W/L, R_F, tau_F and, at ss, the start-up current."""
    errors = []
    if width_um / length_um < 0.1:
        errors.append(f"{condition}: reset W/L = {width_um}/{length_um} is under 0.1")
    low, high = RESET_RANGE
    if not low <= resistance <= high:
        errors.append(f"{condition}: R_F = {resistance / 1e6:.1f} MOhm is outside {low / 1e6:.0f} to {high / 1e6:.0f} MOhm")
    low, high = TAU_RANGE
    if not low <= tau <= high:
        errors.append(f"{condition}: tau_F = {tau * 1e6:.1f} us is outside {low * 1e6:.0f} to {high * 1e6:.0f} us")
    if slow and start_current < START_CURRENT:
        errors.append(f"{condition}: start-up current {start_current * 1e6:.2f} uA is under {START_CURRENT * 1e6:.1f} uA")
    return errors


def nominal_errors(condition, missed, width_um, length_um, resistance, tau, start_current, settle, slow):
    """The reset at the nominal IRST, where the sign-off's benches run: its start-up always, and its R_F and
    tau_F as well where the tuning misses."""
    label = f"{condition} at nominal IRST"
    errors = []
    if missed:
        errors += reset_errors(label, width_um, length_um, resistance, tau, start_current, slow)
    elif slow and start_current < START_CURRENT:
        errors.append(f"{label}: start-up current {start_current * 1e6:.2f} uA is under {START_CURRENT * 1e6:.1f} uA")
    if settle > START_LIMIT:
        errors.append(f"{label}: start-up takes {settle * 1e6:.1f} us, over {START_LIMIT * 1e6:.0f} us")
    return errors


def start_time(capacitance, level, start_current, tau):
    """Charge time of IN from START_LEVEL at the reset's start-up current, plus the small-signal tail."""
    if start_current <= 0:
        raise SizingError("the reset device carries no start-up current")
    return capacitance * (level - START_LEVEL) / start_current + TAIL * tau


def unit_capacitance(side_um, passives):
    return CAP_SCALE[passives] * UNIT_AREA * side_um ** 2 + UNIT_EDGE * 4 * side_um


# TUNING OF IRST
@dataclass(frozen=True)
class Tuning:
    current: float             # IRST for TARGET, A
    limit: float               # largest IRST at COMPLIANCE, A, or None when the sweep never reaches it
    top: float                 # last IRST of the sweep, A
    resistance: float          # R_F of the confirming op, ohm
    tau: float
    pin: float                 # V(IRST), V
    start_current: float
    settle: float


def sweep_points(columns):
    """(IRST, R_F, V(IRST)) of every point of the sweep, in rising IRST."""
    points = []
    for current, gds, pin in zip(*(columns[name] for name in ("i-sweep", "gds", "v(irst)"))):
        if not gds > 0:
            raise SizingError(f"the reset device's gds reads {gds:g} at IRST = {current * 1e9:.1f} nA")
        points.append((current, 1 / gds, pin))
    return sorted(points)


def tuning_current(points, target=TARGET):
    """IRST at the first crossing of R_F through target, interpolated on log scales."""
    points = sorted(points)
    for (low_current, low_r, _), (high_current, high_r, _) in zip(points, points[1:]):
        if low_r == high_r or (low_r - target) * (high_r - target) > 0:
            continue
        share = math.log(target / low_r) / math.log(high_r / low_r)
        return low_current * (high_current / low_current) ** share
    span = f"{points[0][0] * 1e9:.0f} nA to {points[-1][0] * 1e9:.0f} nA" if points else "an empty sweep"
    raise SizingError(f"R_F crosses {target / 1e6:.0f} MOhm nowhere over {span}")


def sink_limit(points, compliance=COMPLIANCE):
    """Largest IRST up to which V(IRST) holds at least compliance; None when it holds over the whole sweep."""
    points = sorted(points)
    if not points:
        raise SizingError("the IRST sweep holds no point")
    if points[0][2] < compliance:
        return 0.0
    for (low_current, _, low_pin), (high_current, _, high_pin) in zip(points, points[1:]):
        if high_pin < compliance:
            return low_current + (high_current - low_current) * (low_pin - compliance) / (low_pin - high_pin)
    return None


def tuning_errors(condition, current, limit, resistance):
    errors = []
    if limit is not None and current > limit:
        errors.append(f"{condition}: IRST of {current * 1e9:.1f} nA for {TARGET / 1e6:.0f} MOhm is over the "
                      f"{limit * 1e9:.1f} nA that the pin sinks at {COMPLIANCE * 1e3:.0f} mV")
    if abs(resistance / TARGET - 1) > TUNE_TOLERANCE:
        errors.append(f"{condition}: the op at the tuned IRST reads R_F = {resistance / 1e6:.2f} MOhm, more than "
                      f"{TUNE_TOLERANCE * 100:g} % off {TARGET / 1e6:.0f} MOhm")
    return errors


def check_errors(condition, model, measured):
    """R_F from the model's gds against R_F of the reset device alone."""
    if abs(measured / model - 1) > CHECK_TOLERANCE:
        return [f"{condition}: R_F of the reset device alone is {measured / 1e6:.2f} MOhm against "
                f"{model / 1e6:.2f} MOhm from gds, more than {CHECK_TOLERANCE * 100:g} % apart"]
    return []


# HAND SIZING OF THE INPUT
def size_input(table, current, gm_id, finger_um, length_um):
    """Whole fingers of M_in for a gm/ID at a drain current, with the table's prediction."""
    point = table.at(length_um, gm_id)
    width = current / point.id_per_um
    fingers = max(1, round(width / finger_um))
    return fingers, point


def predict_input(table, current, width_um, length_um):
    """gm, V_SG and C_gg of M_in from its current density in the table."""
    point = table.at_current(length_um, current / width_um)
    return {"gm": point.gm_id * current, "vgs": point.vgs, "cgg": point.cgg_per_um * width_um, "gm_id": point.gm_id}


# SIMULATION
def models_text(condition):
    return ".lib cornerMOSlv.lib mos_{0}\n.lib cornerCAP.lib cap_{1}\n.lib cornerRES.lib res_{1}".format(condition.process, condition.passives)


def bench(block_netlist, condition, holding_in, irst):
    csa = csa_sg13g2()
    source = "Vhold in 0 {level}\n".format(level=START_LEVEL) if holding_in else f"Cdet in 0 {C_DET}\n"
    current = csa.irst.to("A").magnitude if irst is None else irst
    return f"""{models_text(condition)}
.temp {condition.temp}
.include {block_netlist}
Vdd vdd 0 {condition.vdd}
{source}CL out 0 {C_LOAD}
Xdut vdd 0 in out 0 ibias irst csa
Ibias ibias 0 {IBIAS.to('A').magnitude}
Irst irst 0 {current:.6g}
"""


def deck(block_netlist, condition, holding_in, irst=None):
    csa = csa_sg13g2()
    prints = []
    for device in csa.devices:
        for key in member_keys(csa, device):
            for quantity in ("ids", "gm", "gds", "vds", "vdss"):
                prints.append(f"print {key}[{quantity}]")
    at = "" if irst is None else f" at IRST = {irst * 1e9:.3f} nA"
    return f"""* csa operating point, {condition.label}{' with IN held low' if holding_in else ''}{at}
{bench(block_netlist, condition, holding_in, irst)}.control
op
print v(in) v(out) v(irst) i(vdd) {'i(vhold)' if holding_in else ''}
{chr(10).join(prints)}
{chr(10).join(f"print {node_key(net)}" for net in servo_nets(csa))}
.endc
.end
"""


def sweep_deck(block_netlist, condition):
    reset = reset_key()
    lines = [f"* csa reset against IRST, {condition.label}", bench(block_netlist, condition, False, None) + ".control",
             f"save {reset} v(irst)", "set wr_singlescale", "set wr_vecnames"]
    for index, (start, stop, step) in enumerate(SWEEPS):
        lines += [f"dc Irst {start:g} {stop:g} {step:g}", f"wrdata sweep{index}.txt {reset} v(irst)"]
    return "\n".join(lines + [".endc", ".end", ""])


def check_deck(condition, values):
    """The reset device alone at the tuned op, its drain (IN) stepped by CHECK_STEP either way."""
    block = csa_sg13g2()
    reset = block.device("RST")
    level = reading(values, "v(in)")
    return "\n".join([
        f"* reset device alone, {condition.label}",
        models_text(condition),
        f".temp {condition.temp}",
        f"Vdd vdd 0 {condition.vdd}",
        f"Vgate irst 0 {reading(values, 'v(irst)'):.9g}",
        f"Vsource out 0 {reading(values, 'v(out)'):.9g}",
        f"Vdrain in 0 {level:.9g}",
        reset.mos.device_line("RST", "in", "irst", "out", "vdd"),
        ".control",
        f"dc Vdrain {level - CHECK_STEP:.9g} {level + CHECK_STEP:.9g} {CHECK_STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata check.txt i(vdrain)",
        ".endc",
        ".end",
        "",
    ])


def reset_key():
    block = csa_sg13g2()
    return f"{member_keys(block, block.device('RST'))[0]}[gds]"


def run(folder, text, models):
    folder.mkdir(parents=True, exist_ok=True)
    return gmid.run_deck(folder, "run", text, models)


def parse(log):
    values = {}
    for name, number in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        try:
            values[name] = float(number)
        except ValueError:
            raise SizingError(f"{name} reads {number!r}, not a number") from None
    return values


def reading(values, name):
    try:
        return values[name]
    except KeyError:
        raise SizingError(f"the operating point lacks {name}") from None


def read_columns(path, names, count):
    """Columns of a wrdata file by name, with exactly count rows of numbers."""
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(names):
        raise SizingError(f"{path}: the header reads {lines[0] if lines else 'nothing'}, not {list(names)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise SizingError(f"{path}:{number} holds a value that is not a number: {' '.join(words)[:80]!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise SizingError(f"{path}:{number} holds {len(row)} values, not {len(names)} finite ones")
        rows.append(row)
    if len(rows) != count:
        raise SizingError(f"{path} holds {len(rows)} points, not {count}")
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def sweep_columns(folder):
    """The IRST sweeps of one run, joined, with the reset's gds under the name gds."""
    names = ("i-sweep", reset_key(), "v(irst)")
    joined = {"i-sweep": [], "gds": [], "v(irst)": []}
    for index, (start, stop, step) in enumerate(SWEEPS):
        columns = read_columns(folder / f"sweep{index}.txt", names, round((stop - start) / step) + 1)
        joined["i-sweep"] += columns["i-sweep"]
        joined["gds"] += columns[names[1]]
        joined["v(irst)"] += columns["v(irst)"]
    return joined


def check_resistance(path):
    columns = read_columns(path, ("v-sweep", "i(vdrain)"), 3)
    voltage, current = columns["v-sweep"], columns["i(vdrain)"]
    conductance = -(current[-1] - current[0]) / (voltage[-1] - voltage[0])
    if not conductance > 0:
        raise SizingError(f"{path}: the reset device alone conducts {conductance:g} S")
    return 1 / conductance


def device_points(values):
    points = {}
    block = csa_sg13g2()
    for device in block.devices:
        try:
            raw = [{q: values[f"{key}[{q}]"] for q in ("ids", "gm", "gds", "vds", "vdss")} for key in member_keys(block, device)]
        except KeyError as missing:
            raise SizingError(f"the operating point lacks {missing}") from None
        # A series stack counts as the one long device it stands for: its whole V_DS against the V_DS,sat
        # of the member at its drain, which is the one that saturates.
        top = raw[0]
        points[device.role] = {"id": abs(top["ids"]), "gm": top["gm"], "gds": top["gds"],
                               "vds": sum(abs(r["vds"]) for r in raw), "vdsat": abs(top["vdss"])}
    return points


def member_keys(block, device):
    model = f"nsg13_lv_{device.mos.polarity}mos"
    return [f"@n.xdut.x{member.lower()}.{model}" for member in block.members(device.role)]


# LEAKAGE FLOOR OF THE SERVO
def servo_stacks(block):
    """Servo devices by stack, from the drain down: SLA1 to SLA4 are one stack SLA, a lone device its own."""
    stacks = {}
    for device in block.devices:
        if device.role.startswith(SERVO_PREFIXES):
            stacks.setdefault(re.sub(r"\d+$", "", device.role), []).append(device)
    for name, members in stacks.items():
        for upper, lower in zip(members, members[1:]):
            if upper.source != lower.drain or upper.gate != lower.gate:
                raise SizingError(f"{upper.role} and {lower.role} do not form one stack {name}")
    return stacks


def node_key(net):
    return {"VDD": "v(vdd)", "IN": "v(in)", "OUT": "v(out)", "IRST": "v(irst)", "IBIAS": "v(ibias)"}.get(
        net, f"v(xdut.{net.lower()})")


def servo_nets(block):
    nets = {net for members in servo_stacks(block).values() for net in (members[0].drain, members[-1].source)}
    return sorted(nets - {"VSS"})


def node_level(values, net, vdd):
    if net == "VSS":
        return 0.0
    if net == "VDD":
        return vdd
    return reading(values, node_key(net))


def off_deck(condition, block, values):
    """Each servo stack alone, its gate on its own source, at the drain and source levels of the op."""
    lines = [f"* servo stacks off, {condition.label}", models_text(condition), f".temp {condition.temp}",
             f"Vdd vdd 0 {condition.vdd}"]
    prints = []
    for name, members in servo_stacks(block).items():
        key = name.lower()
        drain = node_level(values, members[0].drain, condition.vdd)
        source = node_level(values, members[-1].source, condition.vdd)
        body = "vdd" if members[0].well == "VDD" else "0"
        lines += [f"Vd_{key} d_{key} 0 {drain:.9g}", f"Vs_{key} s_{key} 0 {source:.9g}"]
        nets = [f"d_{key}", *(f"m{k}_{key}" for k in range(1, len(members))), f"s_{key}"]
        for k, device in enumerate(members):
            lines += device.mos.device_lines(f"OFF{device.role}", nets[k], f"s_{key}", nets[k + 1], body)
        prints.append(f"print i(vd_{key})")
    return "\n".join(lines + [".control", "op", *prints, ".endc", ".end", ""])


def floor_ratios(block, points, off_values):
    """Current of each servo stack over the off-state current of the same stack at the same V_DS."""
    ratios = {}
    for name, members in servo_stacks(block).items():
        off = abs(reading(off_values, f"i(vd_{name.lower()})"))
        if not off > 0:
            raise SizingError(f"the off-state current of {name} reads {off:g} A")
        ratios[name] = points[members[0].role]["id"] / off
    return ratios


def floor_errors(condition, ratios, least=FLOOR_RATIO):
    return [f"{condition}: {name} carries {ratio:.1f} times the off-state current of its own stack, under {least:g}"
            for name, ratio in sorted(ratios.items()) if ratio < least]


# REPORT
def tune(folder, netlist, condition, models, c_f, capacitance):
    """IRST for TARGET from one sweep, then the op and the start-up current at that IRST."""
    sweep_folder = folder / "sweep"
    for index in range(len(SWEEPS)):
        (sweep_folder / f"sweep{index}.txt").unlink(missing_ok=True)
    run(sweep_folder, sweep_deck(netlist, condition), models)
    points = sweep_points(sweep_columns(sweep_folder))
    current = tuning_current(points)
    limit = sink_limit(points)

    values = parse(run(folder / "tuned_op", deck(netlist, condition, False, current), models))
    held = parse(run(folder / "tuned_start", deck(netlist, condition, True, current), models))
    resistance = 1 / reading(values, reset_key())
    start_current = abs(reading(held, "i(vhold)"))
    settle = start_time(capacitance, reading(values, "v(in)"), start_current, resistance * c_f)
    tuning = Tuning(current, limit, points[-1][0], resistance, resistance * c_f, reading(values, "v(irst)"),
                    start_current, settle)
    return tuning, values


def evaluate(folder, netlist):
    models = gmid.kit_folder()
    block = csa_sg13g2()
    reset = block.device("RST").mos
    side = block.capacitors.unit.to("um").magnitude
    feedback_units = dict(block.capacitors.groups)["cf"]
    m_in = block.device("MIN").mos
    corners = sorted({(c.process, float(c.temp)) for c in CONDITIONS})
    tables = gmid.tables(corners=corners, lengths=(m_in.length_nm / 1000,), root=folder / "gmid")
    rows, errors, check = [], [], None

    for index, condition in enumerate(CONDITIONS):
        values = parse(run(folder / f"{index}_op", deck(netlist, condition, False), models))
        held = parse(run(folder / f"{index}_start", deck(netlist, condition, True), models))
        points = device_points(values)
        off_values = parse(run(folder / f"{index}_off", off_deck(condition, block, values), models))
        ratios = floor_ratios(block, points, off_values)
        c_f = feedback_units * unit_capacitance(side, condition.passives)
        resistance = 1 / points["RST"]["gds"]
        tau = resistance * c_f
        start_current = abs(held["i(vhold)"])
        prediction = predict_input(tables[("p", condition.process, float(condition.temp))], points["MIN"]["id"],
                                   m_in.width_nm * m_in.fingers / 1000, m_in.length_nm / 1000)

        # IN charges its detector, M_in's gate, C_F and C_inj while OUT stands high
        capacitance = C_DET + prediction["cgg"] + c_f + unit_capacitance(side, condition.passives)
        settle = start_time(capacitance, values["v(in)"], start_current, tau)
        swing = SWING_CHARGE / c_f

        # tuned reset
        tuning, tuned_values = tune(folder / f"{index}_tune", netlist, condition, models, c_f, capacitance)
        if condition.label == "tt":
            check_folder = folder / f"{index}_check"
            (check_folder / "check.txt").unlink(missing_ok=True)
            run(check_folder, check_deck(condition, tuned_values), models)
            check = (condition, tuning.resistance, check_resistance(check_folder / "check.txt"), tuned_values)
            errors += check_errors(condition.label, tuning.resistance, check[2])

        errors += margin_errors(condition.label, points)
        errors += floor_errors(condition.label, ratios)
        errors += load_errors(condition.label, condition.vdd - values["v(in)"], points)
        width, length = reset.width_nm / 1000, reset.length_nm / 1000
        slow = condition.process == "ss"
        missed = tuning_errors(condition.label, tuning.current, tuning.limit, tuning.resistance)
        errors += missed
        errors += reset_errors(f"{condition.label} at IRST = {tuning.current * 1e9:.1f} nA", width, length,
                               tuning.resistance, tuning.tau, tuning.start_current, slow)
        if tuning.settle > START_LIMIT:
            errors.append(f"{condition.label} at IRST = {tuning.current * 1e9:.1f} nA: start-up takes "
                          f"{tuning.settle * 1e6:.1f} us, over {START_LIMIT * 1e6:.0f} us")

        errors += nominal_errors(condition.label, bool(missed), width, length, resistance, tau, start_current,
                                 settle, slow)
        rows.append((condition, values, points, resistance, tau, start_current, settle, swing, prediction, tuning, ratios))
    if check is None:
        raise SizingError("no condition is labelled tt, so the reset device alone was not simulated")
    return rows, check, errors


def current_text(amps):
    return f"{amps * 1e9:.3g} nA" if amps < 1e-6 else f"{amps * 1e6:.3g} uA"


def range_text(tuning):
    return f"over {current_text(tuning.top)}" if tuning.limit is None else current_text(tuning.limit)


def least_ratio_text(ratios):
    role = min(ratios, key=ratios.get)
    return f"{ratios[role]:.1f} ({role})"


def table_text(rows):
    lines = []
    for condition, values, points, resistance, tau, start_current, settle, swing, prediction, tuning, ratios in rows:
        lines.append(f"{condition.label} ({condition.kind}: {condition.process}, {condition.temp:g} C, "
                     f"{condition.vdd:g} V, passives {condition.passives})")
        lines.append(f"  IN {values['v(in)']:.3f} V, OUT {values['v(out)']:.3f} V, IDD {abs(values['i(vdd)']) * 1e6:.1f} uA")
        lines.append(f"  M_in: gm {points['MIN']['gm'] * 1e3:.3f} mS, V_SG {condition.vdd - values['v(in)']:.3f} V; "
                     f"from the gm/ID table {prediction['gm'] * 1e3:.3f} mS, {prediction['vgs']:.3f} V")
        lines.append("  servo current over off-state current: " + ", ".join(
            f"{role} {ratio:.1f}" for role, ratio in ratios.items()))
        lines.append(f"  nominal IRST: R_F {resistance / 1e6:.1f} MOhm, tau_F {tau * 1e6:.1f} us, "
                     f"start-up current {start_current * 1e6:.2f} uA, charge time plus tail {settle * 1e6:.1f} us")
        lines.append(f"  IRST {current_text(tuning.current)} for {TARGET / 1e6:.0f} MOhm (the pin sinks up to "
                     f"{range_text(tuning)} at {COMPLIANCE:g} V): V(IRST) {tuning.pin:.3f} V, R_F "
                     f"{tuning.resistance / 1e6:.2f} MOhm, tau_F {tuning.tau * 1e6:.1f} us, start-up current "
                     f"{tuning.start_current * 1e6:.2f} uA, charge time plus tail {tuning.settle * 1e6:.1f} us")
        for role, point in points.items():
            margin = point["vds"] - point["vdsat"]
            note = " (not saturated by design)" if role in TRIODE else ""
            if role == "CASN":
                note = f", {(margin - swing) * 1e3:.0f} mV at the {SWING_CHARGE * 1e15:.0f} fC swing"
            lines.append(f"    {role:6s} {point['id'] * 1e6:8.3f} uA  gm/ID {point['gm'] / max(point['id'], 1e-15):5.1f}  "
                         f"V_DS {point['vds']:.3f}  V_DS,sat {point['vdsat']:.3f}  margin {margin * 1e3:4.0f} mV{note}")
    return "\n".join(lines)


def check_text(check):
    condition, model, measured, values = check
    return (f"{condition.label}: R_F {model / 1e6:.2f} MOhm from gds, {measured / 1e6:.2f} MOhm from the reset device "
            f"alone, ratio {measured / model:.4f}")


INPUT_CURRENT = 200e-6
INPUT_GM_ID = 14.2             # at tt; the highest that leaves the PMOS load its room at fast-hot (R12)


def hand_sizing(folder):
    """M_in by gm/ID at tt: whole 10 um fingers at L = 0.5 um for 200 uA."""
    table = gmid.tables(corners=[("tt", 27.0)], lengths=(0.5,), root=folder / "gmid")[("p", "tt", 27.0)]
    fingers, point = size_input(table, INPUT_CURRENT, INPUT_GM_ID, 10.0, 0.5)
    width = fingers * 10.0
    return (f"hand sizing: M_in at gm/ID {INPUT_GM_ID:g} and {INPUT_CURRENT * 1e6:.0f} uA needs {fingers} fingers of "
            f"10/0.5 um ({width:.0f} um), V_SG {point.vgs:.3f} V, gm {INPUT_GM_ID * INPUT_CURRENT * 1e3:.2f} mS, "
            f"C_gg {point.cgg_per_um * width * 1e12:.2f} pF against C_det/3 = {C_DET / 3 * 1e12:.2f} pF")


def report_text(rows, check, errors, command):
    nominal = csa_sg13g2().irst.to("A").magnitude
    lines = [
        ".. generated by `{}`; run it again after a change to the CSA".format(command),
        "",
        "CSA sizing on SG13G2",
        "====================",
        "",
        "One operating point of ``cells/sg13g2/csa.spice`` for each condition, with C_det = 5 pF, C_L = 1 pF, "
        f"IBIAS = 10 uA and IRST at its nominal {current_text(nominal)}. The margin is V_DS - V_DS,sat of the "
        "weakest saturated device, the cascode's margin at the swing is taken with OUT 80 mV lower (40 fC on C_F), "
        "and the start-up current is that of the reset device with IN held at 0.3 V. The PMOS load room is V_SG(M_in) "
        "less V_DS,sat + 50 mV of SRCP and of CASP, which share V_SG(M_in) because OUT rests at IN's level (R12).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - condition",
        "     - IN, OUT",
        "     - IDD",
        "     - least margin",
        "     - PMOS load room",
        "     - cascode at the swing",
        "     - start-up current, time",
    ]
    for condition, values, points, resistance, tau, start_current, settle, swing, prediction, tuning, ratios in rows:
        margins = {role: p["vds"] - p["vdsat"] for role, p in points.items() if role not in TRIODE}
        weakest = min(margins, key=margins.get)
        lines += [
            f"   * - {condition.label} ({condition.process}, {condition.temp:g} C, {condition.vdd:g} V, passives {condition.passives})",
            f"     - {values['v(in)']:.3f} V, {values['v(out)']:.3f} V",
            f"     - {abs(values['i(vdd)']) * 1e6:.1f} uA",
            f"     - {margins[weakest] * 1e3:.0f} mV ({weakest})",
            f"     - {load_room(condition.vdd - values['v(in)'], points) * 1e3:.0f} mV",
            f"     - {(margins['CASN'] - swing) * 1e3:.0f} mV",
            f"     - {start_current * 1e6:.2f} uA, {settle * 1e6:.1f} us",
        ]

    # TUNING
    fine, coarse = SWEEPS
    currents = {row[0].label: row[9].current for row in rows}
    least, greatest = min(currents, key=currents.get), max(currents, key=currents.get)
    condition, model, measured, values = check
    lines += [
        "",
        "Reset tuned by IRST",
        "-------------------",
        "",
        "R_F is 1/gds of RST, which works in weak inversion, so at a fixed IRST it follows process and "
        f"temperature. IRST is therefore tuned at every condition to set R_F to {TARGET / 1e6:.0f} MOhm. "
        f"One ngspice run per condition sweeps the IRST source from {fine[0] * 1e9:g} nA to {fine[1] * 1e9:g} nA "
        f"in steps of {fine[2] * 1e9:g} nA and from {coarse[0] * 1e6:g} uA to {coarse[1] * 1e6:g} uA in steps of "
        f"{coarse[2] * 1e6:g} uA, and reads gds of RST and V(IRST) at every point. The current for "
        f"{TARGET / 1e6:.0f} MOhm is interpolated on log scales at the first crossing, and one operating point at "
        f"that current confirms R_F to within {TUNE_TOLERANCE * 100:g} %. The start-up current at the tuned IRST is "
        "taken with IN held at 0.3 V, as above.",
        "",
        f"The external sink needs {COMPLIANCE:g} V at the pin, so the pin can sink from zero up to the IRST at which "
        f"V(IRST) falls to {COMPLIANCE:g} V, interpolated in the same sweep. The tuned IRST must lie in that range, "
        "and the limits of R2 apply at the tuned IRST. The values at the nominal IRST are the untuned spread.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - condition",
        f"     - IRST for {TARGET / 1e6:.0f} MOhm",
        f"     - pin's range at {COMPLIANCE:g} V",
        "     - V(IRST)",
        "     - R_F, tau_F",
        "     - start-up current, time",
        f"     - R_F, tau_F at {current_text(nominal)}",
    ]
    for condition_row, values_row, points, resistance, tau, start_current, settle, swing, prediction, tuning, ratios in rows:
        lines += [
            f"   * - {condition_row.label}",
            f"     - {current_text(tuning.current)}",
            f"     - 0 to {range_text(tuning)}",
            f"     - {tuning.pin:.3f} V",
            f"     - {tuning.resistance / 1e6:.1f} MOhm, {tuning.tau * 1e6:.1f} us",
            f"     - {tuning.start_current * 1e6:.2f} uA, {tuning.settle * 1e6:.1f} us",
            f"     - {resistance / 1e6:.1f} MOhm, {tau * 1e6:.1f} us",
        ]
    lines += [
        "",
        f"The tuned IRST runs from {current_text(currents[least])} ({least}) to {current_text(currents[greatest])} "
        f"({greatest}).",
        "",
        f"At {condition.label} the model's gds was checked against a second simulation. A copy of RST (same model, "
        f"W, L and diffusions) has its gate at V(IRST) = {values['v(irst)']:.4f} V and its source at "
        f"V(OUT) = {values['v(out)']:.4f} V of the tuned operating point, and its drain is stepped by "
        f"{CHECK_STEP * 1e3:g} mV either side of V(IN) = {values['v(in)']:.4f} V in a DC sweep. It reads "
        f"R_F = {measured / 1e6:.2f} MOhm against {model / 1e6:.2f} MOhm from gds, a ratio of {measured / model:.4f} "
        f"(limit {CHECK_TOLERANCE * 100:g} %).",
    ]

    # SERVO
    lines += [
        "",
        "Leakage servo",
        "-------------",
        "",
        "The leakage servo at the operating points of the first table, with no leakage: the tail current, the "
        "sense pair's transconductance G_m, the sink's current and the least margin of the saturated servo devices "
        "(ST, SA, SB, SK). Its mirror loads and TD are not judged by the margin (``TRIODE`` in ``design/sizing.py``). "
        "Each servo device is also simulated alone with its gate on its own source, at the drain and source levels of "
        f"the operating point, and must carry at least {FLOOR_RATIO} times that off-state current (R22). The last "
        "column gives the least of those ratios and its device.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - condition",
        "     - tail",
        "     - G_m",
        "     - sink",
        "     - least servo margin",
        "     - least current over off-state current",
    ]
    for condition, values, points, resistance, tau, start_current, settle, swing, prediction, tuning, ratios in rows:
        servo = {role: points[role]["vds"] - points[role]["vdsat"] for role in SERVO_SATURATED}
        weakest = min(servo, key=servo.get)
        lines += [
            f"   * - {condition.label}",
            f"     - {points['ST']['id'] * 1e12:.0f} pA",
            f"     - {points['SB']['gm'] * 1e9:.2f} nS",
            f"     - {points['SK']['id'] * 1e12:.0f} pA",
            f"     - {servo[weakest] * 1e3:.0f} mV ({weakest})",
            f"     - {least_ratio_text(ratios)}",
        ]
    lines += [
        "",
        "Failures",
        "--------",
        "",
        f"The limits are {MARGIN * 1e3:.0f} mV of margin, R_F of {RESET_RANGE[0] / 1e6:.0f} MOhm to "
        f"{RESET_RANGE[1] / 1e6:.0f} MOhm and tau_F of {TAU_RANGE[0] * 1e6:.0f} us to {TAU_RANGE[1] * 1e6:.0f} us at "
        f"the tuned IRST, {START_CURRENT * 1e6:g} uA of start-up current at ss, {START_LIMIT * 1e6:.0f} us of "
        f"start-up, the tuned IRST within the pin's range, R_F of the confirming op within {TUNE_TOLERANCE * 100:g} % "
        f"of {TARGET / 1e6:.0f} MOhm, {CHECK_TOLERANCE * 100:g} % between the two figures of R_F at tt, and a servo "
        f"current of {FLOOR_RATIO} times the off-state current of its own stack. Where the "
        "tuning misses, R_F and tau_F are judged at the nominal IRST as well. The start-up is judged at both currents, "
        "because the sign-off's benches run at the nominal IRST.",
        "",
    ]
    lines += [f"- {error}" for error in errors] or ["- none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wheelwright_cells.design.sizing")
    parser.add_argument("netlist", help="the CSA schematic, cells/sg13g2/csa.spice")
    parser.add_argument("folder", help="run folder, under build/")
    parser.add_argument("--report", help="write the table as reStructuredText to this file")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"sizing: no netlist {netlist}", file=sys.stderr)
        return 2
    try:
        hand = hand_sizing(Path(args.folder))
        rows, check, errors = evaluate(Path(args.folder), netlist)
    except (SizingError, gmid.GmidError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(hand)
    print(table_text(rows))
    print(check_text(check))
    if args.report:
        command = "python -m wheelwright_cells.design.sizing {} {} --report {}".format(args.netlist, args.folder, args.report)
        Path(args.report).write_text(report_text(rows, check, errors, command))
    for error in errors:
        print(f"FAIL {error}")
    print(f"sizing: {len(errors)} failures over {len(rows)} conditions")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
