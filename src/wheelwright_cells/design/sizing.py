import argparse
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
UNIT_AREA = 1.5e-15            # cmim per um2 and per um of edge at tt, from the kit's cmim_core
UNIT_EDGE = 40e-18
# devices that are not meant to be saturated: the reset in triode, and the power-on bypass, whose switch
# sits at zero V_DS, whose sensing device on BNF holds W near VSS once the bypass has let go, whose
# capacitor on W is a PMOS with its channel on VDD, and whose two inverters rest at the rails
TRIODE = {"RST", "SU", "UA", "UW", "UN", "UL", "UO", "UK"}
# The leakage servo runs at about 0.1 nA in weak inversion. Each load is sixteen 0.3/10 um devices in series,
# four to a Series, so no member is saturated alone; the diode side sits at V_DS = V_GS. TD is a diode at
# 50 nA, SX the acquisition device, off while the servo is in its range. None is judged by the margin.
TRIODE |= {f"SL{side}{k}" for side in "AB" for k in range(1, 5)} | {"TD", "SX"}
SERVO_SATURATED = ("ST", "SA", "SB", "SK")
LOAD = ("SRCP", "CASP")        # the PMOS cascode load between VDD and OUT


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


def start_time(capacitance, level, start_current, tau):
    """Charge time of IN from START_LEVEL at the reset's start-up current, plus the small-signal tail."""
    if start_current <= 0:
        raise SizingError("the reset device carries no start-up current")
    return capacitance * (level - START_LEVEL) / start_current + TAIL * tau


def unit_capacitance(side_um, passives):
    return CAP_SCALE[passives] * UNIT_AREA * side_um ** 2 + UNIT_EDGE * 4 * side_um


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
def deck(block_netlist, condition, holding_in):
    models = ".lib cornerMOSlv.lib mos_{0}\n.lib cornerCAP.lib cap_{1}\n.lib cornerRES.lib res_{1}".format(condition.process, condition.passives)
    csa = csa_sg13g2()
    saves, prints = [], []
    for device in csa.devices:
        for key in member_keys(csa, device):
            for quantity in ("ids", "gm", "gds", "vds", "vdss"):
                prints.append(f"print {key}[{quantity}]")
    source = "Vhold in 0 {level}\n".format(level=START_LEVEL) if holding_in else f"Cdet in 0 {C_DET}\n"
    return f"""* csa operating point, {condition.label}{' with IN held low' if holding_in else ''}
{models}
.temp {condition.temp}
.include {block_netlist}
Vdd vdd 0 {condition.vdd}
{source}CL out 0 {C_LOAD}
Xdut vdd 0 in out 0 ibias irst csa
Ibias ibias 0 {IBIAS.to('A').magnitude}
Irst irst 0 {csa.irst.to('A').magnitude}
.control
op
print v(in) v(out) i(vdd) {'i(vhold)' if holding_in else ''}
{chr(10).join(prints)}
.endc
.end
"""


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


# REPORT
def evaluate(folder, netlist):
    models = gmid.kit_folder()
    block = csa_sg13g2()
    reset = block.device("RST").mos
    side = block.capacitors.unit.to("um").magnitude
    feedback_units = dict(block.capacitors.groups)["cf"]
    m_in = block.device("MIN").mos
    corners = sorted({(c.process, float(c.temp)) for c in CONDITIONS})
    tables = gmid.tables(corners=corners, lengths=(m_in.length_nm / 1000,), root=folder / "gmid")
    rows, errors = [], []

    for index, condition in enumerate(CONDITIONS):
        values = parse(run(folder / f"{index}_op", deck(netlist, condition, False), models))
        held = parse(run(folder / f"{index}_start", deck(netlist, condition, True), models))
        points = device_points(values)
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

        errors += margin_errors(condition.label, points)
        errors += load_errors(condition.label, condition.vdd - values["v(in)"], points)
        errors += reset_errors(condition.label, reset.width_nm / 1000, reset.length_nm / 1000, resistance, tau,
                               start_current, slow=condition.process == "ss")
        if settle > START_LIMIT:
            errors.append(f"{condition.label}: start-up takes {settle * 1e6:.1f} us, over {START_LIMIT * 1e6:.0f} us")
        rows.append((condition, values, points, resistance, tau, start_current, settle, swing, prediction))
    return rows, errors


def table_text(rows):
    lines = []
    for condition, values, points, resistance, tau, start_current, settle, swing, prediction in rows:
        lines.append(f"{condition.label} ({condition.kind}: {condition.process}, {condition.temp:g} C, "
                     f"{condition.vdd:g} V, passives {condition.passives})")
        lines.append(f"  IN {values['v(in)']:.3f} V, OUT {values['v(out)']:.3f} V, IDD {abs(values['i(vdd)']) * 1e6:.1f} uA")
        lines.append(f"  M_in: gm {points['MIN']['gm'] * 1e3:.3f} mS, V_SG {condition.vdd - values['v(in)']:.3f} V; "
                     f"from the gm/ID table {prediction['gm'] * 1e3:.3f} mS, {prediction['vgs']:.3f} V")
        lines.append(f"  R_F {resistance / 1e6:.1f} MOhm, tau_F {tau * 1e6:.1f} us, start-up current {start_current * 1e6:.2f} uA, "
                     f"charge time plus tail {settle * 1e6:.1f} us")
        for role, point in points.items():
            margin = point["vds"] - point["vdsat"]
            note = " (not saturated by design)" if role in TRIODE else ""
            if role == "CASN":
                note = f", {(margin - swing) * 1e3:.0f} mV at the {SWING_CHARGE * 1e15:.0f} fC swing"
            lines.append(f"    {role:6s} {point['id'] * 1e6:8.3f} uA  gm/ID {point['gm'] / max(point['id'], 1e-15):5.1f}  "
                         f"V_DS {point['vds']:.3f}  V_DS,sat {point['vdsat']:.3f}  margin {margin * 1e3:4.0f} mV{note}")
    return "\n".join(lines)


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


def report_text(rows, errors, command):
    lines = [
        ".. generated by `{}`; run it again after a change to the CSA".format(command),
        "",
        "CSA sizing on SG13G2",
        "====================",
        "",
        "One operating point of ``cells/sg13g2/csa.spice`` for each condition, with C_det = 5 pF, C_L = 1 pF, "
        "IBIAS = 10 uA and IRST at its nominal value. The margin is V_DS - V_DS,sat of the weakest saturated device, "
        "the cascode's margin at the swing is taken with OUT 80 mV lower (40 fC on C_F), and the start-up current "
        "is that of the reset device with IN held at 0.3 V. The PMOS load room is V_SG(M_in) less V_DS,sat + 50 mV of "
        "SRCP and of CASP, which share V_SG(M_in) because OUT rests at IN's level (R12).",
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
        "     - R_F, tau_F",
        "     - start-up current, time",
    ]
    for condition, values, points, resistance, tau, start_current, settle, swing, prediction in rows:
        margins = {role: p["vds"] - p["vdsat"] for role, p in points.items() if role not in TRIODE}
        weakest = min(margins, key=margins.get)
        lines += [
            f"   * - {condition.label} ({condition.process}, {condition.temp:g} C, {condition.vdd:g} V, passives {condition.passives})",
            f"     - {values['v(in)']:.3f} V, {values['v(out)']:.3f} V",
            f"     - {abs(values['i(vdd)']) * 1e6:.1f} uA",
            f"     - {margins[weakest] * 1e3:.0f} mV ({weakest})",
            f"     - {load_room(condition.vdd - values['v(in)'], points) * 1e3:.0f} mV",
            f"     - {(margins['CASN'] - swing) * 1e3:.0f} mV",
            f"     - {resistance / 1e6:.1f} MOhm, {tau * 1e6:.1f} us",
            f"     - {start_current * 1e6:.2f} uA, {settle * 1e6:.1f} us",
        ]
    lines += [
        "",
        "The leakage servo at the same operating points, with no leakage: the tail current, the sense pair's "
        "transconductance G_m, the sink's current and the least margin of the saturated servo devices (ST, SA, "
        "SB, SK). Its mirror loads and TD are not judged by the margin (``TRIODE`` in ``design/sizing.py``).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - condition",
        "     - tail",
        "     - G_m",
        "     - sink",
        "     - least servo margin",
    ]
    for condition, values, points, resistance, tau, start_current, settle, swing, prediction in rows:
        servo = {role: points[role]["vds"] - points[role]["vdsat"] for role in SERVO_SATURATED}
        weakest = min(servo, key=servo.get)
        lines += [
            f"   * - {condition.label}",
            f"     - {points['ST']['id'] * 1e12:.0f} pA",
            f"     - {points['SB']['gm'] * 1e9:.2f} nS",
            f"     - {points['SK']['id'] * 1e12:.0f} pA",
            f"     - {servo[weakest] * 1e3:.0f} mV ({weakest})",
        ]
    lines += ["", "Failures against the limits of the sizing (50 mV of margin, R_F 20 MOhm to 50 MOhm, tau_F 10 us to 25 us, 0.3 uA of start-up current at ss, 50 us of start-up):", ""]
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
        rows, errors = evaluate(Path(args.folder), netlist)
    except (SizingError, gmid.GmidError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(hand)
    print(table_text(rows))
    if args.report:
        command = "python -m wheelwright_cells.design.sizing {} {} --report {}".format(args.netlist, args.folder, args.report)
        Path(args.report).write_text(report_text(rows, errors, command))
    for error in errors:
        print(f"FAIL {error}")
    print(f"sizing: {len(errors)} failures over {len(rows)} conditions")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
