import re
from dataclasses import dataclass, field

from wheelwright_cells.blocks import floorplan
from wheelwright_cells.kits import Kit, KitError, get_kit
from wheelwright_cells.netlist import subckt
from wheelwright_cells.primitives import RuleError
from wheelwright_cells.primitives.cascode import Cascode
from wheelwright_cells.primitives.mim import MimArray
from wheelwright_cells.primitives.mirror import Mirror
from wheelwright_cells.primitives.mos import Mos
from wheelwright_cells.primitives.pair import Pair
from wheelwright_cells.primitives.resistor import Resistor
from wheelwright_cells.primitives.series import Series
from wheelwright_cells.units import Quantity, spice_um, um, ureg

PORTS = ("VDD", "VSS", "IN", "OUT", "INJ", "IBIAS", "IRST")
IBIAS = 10 * ureg.microampere

# groups of the MimArray and their (top, bottom) plates
PLATES = {"cf": ("IN", "OUT"), "cinj": ("IN", "INJ"), "cs": ("S", "VSS"), "cbn": ("BNF", "VSS")}

# series stacks of the leakage servo: inner-net prefix and device count
STACKS = {"LA": 4, "LB": 4}


@dataclass(frozen=True)
class Device:
    role: str          # instance name in the schematic
    mos: object        # a Mos, or a Series for a device longer than the models allow
    drain: str
    gate: str
    source: str
    body: str = ""     # default: VDD for PMOS, VSS for NMOS

    @property
    def well(self):
        return self.body or ("VDD" if self.mos.polarity == "p" else "VSS")


@dataclass(frozen=True)
class Matched:
    """Devices of the block drawn together as one Mirror, Pair or Cascode.

    `roles` names the block's device for each of the primitive's own (A, B, C for a mirror or pair,
    L and U for a cascode), and `nets` the block's net on each of its ports. A shared cascode has one
    middle node a finger, which takes the name `inner` and the finger's number.
    """

    name: str
    core: object
    roles: dict
    nets: dict
    inner: str = ""

    def spice_lines(self):
        lines = []
        for line in self.core.spice_lines():
            words = line.split()
            letter, number = re.fullmatch(r"X([A-Z])(\d*)", words[0]).groups()
            nodes = [self._net(node) for node in words[1:5]]
            lines.append(" ".join([f"X{self.roles[letter]}{number}", *nodes, *words[5:]]))
        return lines

    def _net(self, node):
        if node in self.nets:
            return self.nets[node]
        middle = re.fullmatch(r"X(\d+)", node)
        if middle and self.inner:
            return f"{self.inner}{middle.group(1)}"
        raise RuleError(f"{self.name}: port {node} of its {type(self.core).__name__} has no net of the block")

    def sizes(self):
        """Total width (nm), length (nm), fingers and (drain, gate, source) of each role, from the drawn lines."""
        found = {}
        for line in self.spice_lines():
            words = line.split()
            role = re.fullmatch(r"X([A-Z]+?)\d*", words[0]).group(1)
            values = dict(w.split("=", 1) for w in words[6:])
            width = round(float(values["w"].rstrip("u")) * 1000)
            length = round(float(values["l"].rstrip("u")) * 1000)
            fingers = int(values["ng"])
            drain, gate, source = words[1:4]
            if self.inner:
                drain = re.sub(rf"^{self.inner}\d+$", self.inner, drain)
                source = re.sub(rf"^{self.inner}\d+$", self.inner, source)
            old = found.get(role, (0, length, 0, (drain, gate, source)))
            if (old[1], old[3]) != (length, (drain, gate, source)):
                raise RuleError(f"{self.name}: the fingers of {role} differ in length or nets")
            found[role] = (old[0] + width, length, old[2] + fingers, (drain, gate, source))
        return found


@dataclass(frozen=True)
class Csa:
    """The folded cascode of the thesis with a regulated NMOS cascode, its reset and its bias.

    M_in (PMOS, gate on IN) folds into the sink at node X. The NMOS cascode from X to OUT
    has its gate driven by a common-source auxiliary amplifier whose input is X. The PMOS
    cascode load is biased from IBIAS. The reset PMOS sits in triode between IN and OUT,
    and its gate is the IRST pin, set by a diode-connected replica that carries IRST from
    node R. R is the drain of a diode copy of M_in at M_in's current density, so it sits at
    IN's DC level from power-up on, and the reset gate stays low while IN charges.
    C_F, C_inj and the filter's capacitor are groups of one MimArray. The sink's gate is held
    behind a low-pass filter, because the bias chain's noise reaches the sink 24 times
    amplified by the mirror ratio.

    The leakage servo is a PMOS-input transconductor at about 0.1 nA that compares IN with OUT,
    so the DC drop across the reset device, and integrates on C_s (group cs of the same
    array, to VSS). Its output S is the gate of a long NMOS from IN to VSS, which
    carries the detector's leakage. C_s starts discharged, so the sink powers up off. A
    PMOS from IN to S with its gate on OUT conducts only while OUT lies far below IN, as
    when leakage has driven the amplifier to its rail, and charges C_s from IN until the
    transconductor takes over.
    """

    kit: Kit
    devices: tuple                     # Device records
    capacitors: MimArray               # groups of PLATES
    irst: Quantity                     # nominal reset tuning current
    bias_filter: Resistor              # BN to BNF, the sink's gate
    matched: tuple = ()                # Matched groups of devices, drawn as primitives
    name: str = "csa"

    def __post_init__(self):
        if not isinstance(self.kit, Kit):
            raise KitError(f"Csa needs a Kit, not {self.kit!r}")
        roles = [d.role for d in self.devices]
        if len(set(roles)) != len(roles):
            raise RuleError(f"device names repeat: {roles}")
        nets = set(PORTS) | {"X", "GC", "Y", "BN", "BNF", "BP2", "R", "W", "S", "ST", "SA", "TD", "UD", "V", "G"} | set(self.stack_nets)
        for device in self.devices:
            if not isinstance(device.mos, (Mos, Series)):
                raise RuleError(f"{device.role} is not a Mos or a Series")
            for terminal in (device.drain, device.gate, device.source):
                if terminal not in nets:
                    raise RuleError(f"{device.role} names an unknown net {terminal}")
        groups = dict(self.capacitors.groups)
        if set(groups) != set(PLATES):
            raise RuleError(f"the CSA's array holds groups {', '.join(PLATES)}, not {sorted(groups)}")
        if not self.irst.check("[current]") or self.irst.to("A").magnitude <= 0:
            raise RuleError(f"IRST nominal {self.irst} is not a positive current")
        grouped = [role for group in self.matched for role in group.roles.values()]
        if len(set(grouped)) != len(grouped) or not set(grouped) <= set(roles):
            raise RuleError(f"matched groups name devices {grouped} twice or outside the device list")
        for group in self.matched:
            for role, (width, length, fingers, nets) in group.sizes().items():
                device = self.device(role)
                own = (device.mos.width_nm * device.mos.fingers, device.mos.length_nm, device.mos.fingers,
                       (device.drain, device.gate, device.source))
                if (width, length, fingers, nets) != own:
                    raise RuleError(f"{group.name} draws {role} as w={width} nm, l={length} nm, {fingers} fingers, "
                                    f"nets {nets}, where the device list has {own}")

    @property
    def ports(self):
        return PORTS

    @property
    def centroid(self):
        """Gate nets of the common-centroid pair, for the layout checks; no other row gate is on them."""
        pair = next(g for g in self.matched if isinstance(g.core, Pair))
        return {"A": pair.nets["GA"], "B": pair.nets["GB"]}

    @property
    def stack_nets(self):
        """The inner nets of the servo's series stacks, named by stack and place."""
        return [f"{prefix}{k}" for prefix, count in STACKS.items() for k in range(1, count)]

    def device(self, role):
        return next(d for d in self.devices if d.role == role)

    def group_of(self, role):
        return next((g for g in self.matched if role in g.roles.values()), None)

    def members(self, role):
        """Instance names of a device, without the X; a shared cascode's role is read at its first finger."""
        group = self.group_of(role)
        if group is not None and group.inner:
            return [f"{role}1"]
        return self.device(role).mos.members(role)

    def spice_lines(self):
        lines = ["* IRST nominal " + f"{self.irst.to('nA').magnitude:g}n"]
        for device in self.devices:
            if self.group_of(device.role) is None:
                lines += device.mos.device_lines(device.role, device.drain, device.gate, device.source, device.well)
        for group in self.matched:
            lines += group.spice_lines()
        # bias filter of the sink, segments in series from BN to BNF; its capacitor is group cbn
        lines += self.bias_filter.spice_lines(name="RBN", a="BN", b="BNF", inner="BNR")

        lines += self.capacitors.spice_lines(PLATES)
        return lines

    def spice(self):
        return subckt(self.name, self.ports, self.spice_lines())

    # LAYOUT
    def draw(self):
        """Four bands of guarded parts with the MIM array over the first channel.

        The first band holds the signal path, with M_in next to IN's pin. IN takes the lowest
        track of its channel and OUT the highest, with the rails between them, because their
        coupling adds to C_F. The bias chain is in the second band, and the servo's long devices,
        its pair and its sink in the third and fourth, because the sink's mirror alone spans the
        first band under the array. Matched devices are drawn as their primitive, each in its own
        ring.
        """
        kit = self.kit

        def parts(names, toward):
            drawn = []
            for name in names:
                group = next((g for g in self.matched if g.name == name), None)
                if group is None:
                    drawn.append(floorplan.device_part(kit, self.device(name), toward))
                else:
                    drawn.append(floorplan.core_part(kit, name, group.core, group.nets, toward))
            return drawn

        filter_part = floorplan.resistor_part(kit, "RBN", self.bias_filter, "BN", "BNF", "up")
        array = floorplan.array_part(kit, "C", self.capacitors, PLATES)
        bands = [
            floorplan.Band(parts(("MIN", "RST", "SH", "SX", "CASN", "AUX", "MIRN"), "up"),
                           parts(("LOADP", "MIRP"), "down"),
                           first=("IN", "VSS"), last=("VDD", "OUT")),
            floorplan.Band(parts(("REP", "MINR", "BP2N", "BP2", "SU", "UA", "UB", "UN", "UO", "TN", "TD"), "up")
                           + [filter_part], parts(("MIRU", "UW", "UL", "UK"), "down")),
            floorplan.Band(parts(("ST", "SLA1", "SLA2"), "up"), parts(("SLA3", "SLA4", "SLB1"), "down")),
            floorplan.Band(parts(("SLB2", "SLB3", "SLB4"), "up"), parts(("PAIR", "SK"), "down")),
        ]
        return floorplan.draw(kit, bands, self.ports, array)


def stack(role, prefix, mos, top, bottom, gate):
    """Devices in series from top to bottom with one gate, through inner nets prefix1, prefix2 ..."""
    count = STACKS[prefix]
    nets = [top, *(f"{prefix}{k}" for k in range(1, count)), bottom]
    return [Device(f"{role}{k + 1}", mos, nets[k], gate, nets[k + 1]) for k in range(count)]


def csa_sg13g2():
    """The CSA as sized for SG13G2; the sizes and their margins are in doc/csa_sizing.rst."""
    kit = get_kit("sg13g2")

    def mos(polarity, width, length, fingers):
        return Mos(kit, polarity, width * um, length * um, fingers)

    def series(polarity, width, length, count):
        return Series(mos(polarity, width, length, 1), count)

    devices = (
        # input and folding node
        Device("MIN", mos("p", 10, 0.5, 20), "X", "IN", "VDD"),
        Device("SINK", mos("n", 6, 4, 48), "X", "BNF", "VSS"),
        Device("CASN", mos("n", 5, 0.5, 4), "OUT", "GC", "X"),

        # auxiliary amplifier of the regulated cascode
        Device("AUX", mos("n", 3, 1, 1), "GC", "X", "VSS"),
        Device("AUXL", mos("p", 8, 1, 8), "GC", "IBIAS", "VDD"),

        # PMOS cascode load
        Device("SRCP", mos("p", 8, 1, 40), "Y", "IBIAS", "VDD"),
        Device("CASP", mos("p", 8, 1, 40), "OUT", "BP2", "Y"),

        # reset, its replica, and node R at IN's DC level from a copy of M_in at its current density
        Device("RST", mos("p", 2, 10, 1), "IN", "IRST", "OUT"),
        Device("REP", mos("p", 10, 1, 1), "IRST", "IRST", "R"),
        Device("MINR", mos("p", 5.5, 0.5, 2), "R", "R", "VDD"),
        Device("RSINK", mos("n", 6, 4, 2), "R", "BNF", "VSS"),

        # bias from IBIAS
        Device("BP", mos("p", 8, 1, 16), "IBIAS", "IBIAS", "VDD"),
        Device("BPN", mos("p", 8, 1, 16), "BN", "IBIAS", "VDD"),
        Device("BN", mos("n", 6, 4, 2), "BN", "BN", "VSS"),
        Device("BP2N", mos("n", 2.5, 4, 1), "BP2", "BN", "VSS"),
        Device("BP2", mos("p", 1, 1, 1), "BP2", "BP2", "VDD"),


        # power-on bypass of the filter: SU joins BNF to BN while UA, on BNF, carries less than UM's two
        # thirds of UB's current on BN. It lets go 14 mV to 31 mV below BN, past SINK's gate leakage
        # through the filter (2 mV to 12 mV), on any ramp. UW holds W at about 0.5 pF, because W's noise
        # otherwise reaches BNF through UA's gate-drain capacitance. Two inverters put SU's gate G at VSS
        # once released, so SU is off by its whole V_GS and the loop through BNF has no gain at the
        # operating point, where with G on W it was near unity at ff and the operating point failed.
        Device("SU", mos("n", 2, 0.5, 1), "BN", "G", "BNF"),
        # SH ties IN to OUT while the bypass is held, so a fast ramp cannot leave IN above its level
        Device("SH", mos("n", 0.5, 0.5, 1), "IN", "G", "OUT"),
        Device("UA", mos("n", 1, 10, 1), "W", "BNF", "VSS"),
        Device("UB", mos("n", 1, 10, 1), "UD", "BN", "VSS"),
        Device("UP", mos("p", 0.5, 10, 6), "UD", "UD", "VDD"),
        Device("UM", mos("p", 0.5, 10, 4), "W", "UD", "VDD"),
        Device("UW", mos("p", 4, 4, 4), "VDD", "W", "VDD"),
        Device("UN", mos("n", 1, 10, 1), "V", "W", "VSS"),
        Device("UL", mos("p", 1, 10, 1), "V", "UD", "VDD"),
        Device("UO", mos("n", 1, 1, 1), "G", "V", "VSS"),
        Device("UK", mos("p", 1, 10, 1), "G", "UD", "VDD"),

        # leakage servo: PMOS pair at about 0.1 nA, its tail mirrored from BN through TD, NMOS stack loads
        Device("TN", mos("n", 0.3, 10, 1), "TD", "BN", "VSS"),
        Device("TD", mos("p", 10, 1, 1), "TD", "TD", "VDD"),
        Device("ST", series("p", 0.3, 10, 6), "ST", "TD", "VDD"),
        Device("SA", mos("p", 1, 2, 2), "SA", "IN", "ST"),
        Device("SB", mos("p", 1, 2, 2), "S", "OUT", "ST"),
        *stack("SLA", "LA", series("n", 0.3, 10, 4), "SA", "VSS", "SA"),
        *stack("SLB", "LB", series("n", 0.3, 10, 4), "S", "VSS", "SA"),

        # the leakage sink from IN, and the acquisition device that charges C_s while OUT is at its rail
        Device("SK", series("n", 0.3, 10, 4), "IN", "S", "VSS"),
        Device("SX", mos("p", 0.3, 5, 1), "S", "OUT", "IN"),
    )
    # 196 units fill a 14 x 14 core; cbn takes the area of the 50 um square that it replaces, less 3 %.
    # C_s rings C_F, and the filter's plates stay off OUT's straps, because OUT coupled into the sink's
    # gate pulls the sink and costs charge gain. The listed order puts C_F's bottom strap next to VSS.
    capacitors = MimArray(kit, 6.4 * um, (("cinj", 1), ("cbn", 59), ("cs", 128), ("cf", 8)),
                          inward=("cinj", "cf", "cs", "cbn"))
    bias_filter = Resistor(kit, 0.5 * um, 135 * um, 30)

    # MATCHED DEVICES
    # IBIAS's copies and the sink's mirror, whose output gate sits behind the filter; RSINK shares
    # SINK's row and gate, so node R tracks the folding branch. The comparator's 3:2 sets where the
    # bypass lets go, and the servo's pair sets the DC drop across the reset device.
    matched = (
        Matched("LOADP", Cascode(mos("p", 8, 1, 40), mos("p", 8, 1, 40)), {"L": "SRCP", "U": "CASP"},
                {"D": "OUT", "GC": "BP2", "G": "IBIAS", "S": "VDD", "VDD": "VDD"}, inner="Y"),
        Matched("MIRP", Mirror(mos("p", 8, 1, 2), 8, reference=8, others=(("AUXL", 4),)),
                {"A": "BP", "B": "BPN", "C": "AUXL"}, {"IN": "IBIAS", "OUT": "BN", "AUXL": "GC", "VDD": "VDD"}),
        Matched("MIRN", Mirror(mos("n", 6, 4, 2), 24, others=(("RSINK", 1),), output_gate=True),
                {"A": "BN", "B": "SINK", "C": "RSINK"}, {"IN": "BN", "OUT": "X", "RSINK": "R", "GB": "BNF", "VSS": "VSS"}),
        Matched("MIRU", Mirror(mos("p", 0.5, 10, 2), 2, reference=3), {"A": "UP", "B": "UM"},
                {"IN": "UD", "OUT": "W", "VDD": "VDD"}),
        Matched("PAIR", Pair(mos("p", 1, 2, 1)), {"A": "SA", "B": "SB"},
                {"DA": "SA", "DB": "S", "GA": "IN", "GB": "OUT", "S": "ST", "VDD": "VDD"}),
    )
    return Csa(kit, devices, capacitors, irst=25 * ureg.nanoampere, bias_filter=bias_filter, matched=matched)


BLOCKS = {"sg13g2": [csa_sg13g2]}
