from pathlib import Path

import pytest

from ngspice_run import committed, read_figures, simulate

ROOT = Path(__file__).parents[2]
STARTUP = ROOT / "benches/sg13g2/startup.sp"
BIAS = ROOT / "benches/sg13g2/csa_bias.spice"
TIMEOUT_S = 300

# MOS section, passive corner, temperature in C, supply in V
CORNERS = {
    "tt": ("cornerMOSlv.lib mos_tt", "typ", 27, 1.2),
    "ss_cold": ("cornerMOSlv.lib mos_ss", "wcs", -40, 1.08),
}

# the start-up bench's conditions that the reduced decks keep
STARTUP_LINES = (
    "Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})",
    "Cdet in 0 5p",
    "Cl out 0 1p",
    "Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)",
    "Birst irst 0 I = {irst_nominal}*min(max(v(irst)/0.1, 0), 1)",
)


def run(folder, deck, models, ngspice, cells, corner="tt"):
    library, passive, temp, vdd = CORNERS[corner]
    assert BIAS.is_file(), f"{BIAS} is not committed"
    extra = [f".lib {models}/models/cornerCAP.lib cap_{passive}", f".lib {models}/models/cornerRES.lib res_{passive}",
             f".include {BIAS}"]
    return simulate(folder, deck, models, ngspice, cells, library, extra, temp, vdd, timeout=TIMEOUT_S)


def startup_circuit(ramp):
    """The start-up bench's supply, DUT, loads, sinks and first guesses, with one supply ramp."""
    assert STARTUP.is_file(), f"{STARTUP} is not committed"
    parts = STARTUP.read_text().split("\n.control\n")
    assert len(parts) == 2, f"{STARTUP} has {len(parts) - 1} control sections, not one"
    lines = [line for line in parts[0].splitlines() if line.strip() and not line.startswith("*")]
    missing = [line for line in STARTUP_LINES if line not in lines]
    assert not missing, f"{STARTUP} no longer holds {missing}"
    return "\n".join(lines).replace("pwl(0 0 1u {vdd})", f"pwl(0 0 {ramp} {{vdd}})") + "\n"


# OPERATING POINT AND RELEASE

def trip_copy(schematic):
    """The schematic as csa_trip, with UA's gate driven vtrip below BNF by an E source.

    This is a deliberate test change on a copy. VTRIP stands for BNF falling further below BN than
    SINK's gate leakage puts it, so a DC sweep of it reads the distance from the operating point to
    the release of the bypass.
    """
    edits = {
        ".subckt csa ": ".subckt csa_trip ",
        "\nXUA W BNF VSS VSS ": "\nXUA W BNT VSS VSS ",
        "\n.ends csa": "\nETRIP BNT VSS vol='V(BNF,VSS)-V(VT,VSS)'\nVTRIP VT VSS dc 0\n.ends csa_trip",
    }
    for old, new in edits.items():
        assert schematic.count(old) == 1, f"{old.strip()!r} is not in the schematic exactly once"
        schematic = schematic.replace(old, new)
    return schematic


# G counts as risen at 0.1 V, where SU still lies 0.2 V below its threshold.
TRIP_CONTROL = """
Xtrip vdd 0 trip_in trip_out 0 trip_ibias trip_irst csa_trip
Ctrip_det trip_in 0 5p
Ctrip_l trip_out 0 1p
Btrip_ibias trip_ibias 0 I = 10u*min(max(v(trip_ibias)/0.1, 0), 1)
Btrip_irst trip_irst 0 I = {irst_nominal}*min(max(v(trip_irst)/0.1, 0), 1)
.nodeset v(xtrip.s)=0.3 v(xtrip.bn)=0.33 v(xtrip.bnf)=0.33

.control
op
let g_op = v(xdut.g)
let su_vgs = v(xdut.g) - v(xdut.bnf)
let offset_mv = (v(xdut.bn) - v(xdut.bnf))*1e3
let copy_offset_mv = (v(xtrip.bn) - v(xtrip.bnf))*1e3
let sinks_pct = 100*min(max(min(min(v(ibias), v(irst)), min(v(trip_ibias), v(trip_irst)))/0.1, 0), 1)
print g_op su_vgs offset_mv copy_offset_mv sinks_pct

dc v.xtrip.vtrip 0 30m 0.1m
meas dc trip when v(xtrip.g)=0.1 rise=1
let trip_mv = trip*1e3
print trip_mv
.endc
.end
"""


@pytest.fixture(scope="module")
def bypass_figures(tmp_path_factory, models, ngspice):
    schematic = committed("csa")
    deck = "* bypass at the operating point and its release\n" + startup_circuit("1u") + TRIP_CONTROL
    log = run(tmp_path_factory.mktemp("bypass") / "run", deck, models, ngspice, [schematic, trip_copy(schematic)])
    return read_figures(log, ["g_op", "su_vgs", "offset_mv", "copy_offset_mv", "sinks_pct", "trip_mv"])


def test_bypass_off_at_the_operating_point(bypass_figures):
    figures = bypass_figures
    assert figures["sinks_pct"] >= 99, figures
    assert abs(figures["g_op"]) < 10e-3, figures
    assert figures["su_vgs"] < -0.2, figures
    release_mv = figures["offset_mv"] + figures["trip_mv"]
    assert 0 < figures["offset_mv"] < release_mv, figures
    assert figures["copy_offset_mv"] == pytest.approx(figures["offset_mv"], abs=0.1), figures


def test_bypass_lets_go_with_margin(bypass_figures):
    assert bypass_figures["trip_mv"] >= 4, bypass_figures
