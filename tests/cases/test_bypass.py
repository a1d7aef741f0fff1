import shutil
import subprocess
from pathlib import Path

import pytest

from ngspice_run import GUESSES, committed, read_figures, simulate

ROOT = Path(__file__).parents[2]
STARTUP = ROOT / "benches/sg13g2/startup.sp"
BIAS = ROOT / "benches/sg13g2/csa_bias.spice"
FAULTS = ROOT / "tests/faults"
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


def run(folder, deck, models, ngspice, cells, corner="tt", guesses=True):
    """One run with the header of the CSA configuration; a copy that lacks some of the block's nets runs
    without its first guesses and keeps only their rest switch, so that the decks stay the same."""
    library, passive, temp, vdd = CORNERS[corner]
    assert BIAS.is_file(), f"{BIAS} is not committed"
    extra = [f".lib {models}/models/cornerCAP.lib cap_{passive}", f".lib {models}/models/cornerRES.lib res_{passive}",
             f".include {BIAS}", f".include {GUESSES}" if guesses else ".param ns_rest=0"]
    return simulate(folder, deck, models, ngspice, cells, library, extra, temp, vdd, timeout=TIMEOUT_S)


def startup_circuit(ramp):
    """The start-up bench's supply, DUT, loads and sinks, with one supply ramp; the first guesses come with the header."""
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


# G counts as risen at 0.1 V, where SU's V_GS is still about -0.2 V.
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


# START-UP AFTER ONE RAMP

def startup_deck(steps):
    """One 20 us ramp from rest and OUT 50 us after its end against the operating point, once per step limit."""
    control = [
        ".control",
        "optran 1 1 1 0 0 0",
        "op",
        "let vdd_op = v(vdd)",
        "let ibias_pct = 100*min(max(v(ibias)/0.1, 0), 1)",
        "let irst_pct = 100*min(max(v(irst)/0.1, 0), 1)",
        "let out0 = v(out)",
        "print vdd_op ibias_pct irst_pct out0",
        'set out0v = "$&out0"',
        # A transient with uic starts from the nodesets, so the guesses go to 0 V for a start from rest.
        "alterparam ns_rest = 1",
        "reset",
    ]
    for k, step in enumerate(steps):
        control += [
            f"tran 10n 70u 0 {step} uic",
            f"meas tran vdd_end_{k} find v(vdd) at=70u",
            f"meas tran out_end_{k} find v(out) at=70u",
            f"meas tran ibias_end_{k} find v(ibias) at=70u",
            f"meas tran irst_end_{k} find v(irst) at=70u",
            f"let miss_mv_{k} = abs(out_end_{k} - $out0v)*1e3",
            f"let ibias_end_pct_{k} = 100*min(max(ibias_end_{k}/0.1, 0), 1)",
            f"let irst_end_pct_{k} = 100*min(max(irst_end_{k}/0.1, 0), 1)",
            f"print miss_mv_{k} ibias_end_pct_{k} irst_end_pct_{k}",
        ]
    return "* startup, one ramp of 20 us\n" + startup_circuit("20u") + "\n".join(control + [".endc", ".end", ""])


def ramp_misses(log, runs, vdd):
    """OUT's miss in mV of each run, after the checks of the start-up bench."""
    names = ["vdd_op", "ibias_pct", "irst_pct"]
    names += [f"{name}_{k}" for k in range(runs) for name in ("vdd_end", "ibias_end_pct", "irst_end_pct", "miss_mv")]
    figures = read_figures(log, names)
    assert figures["vdd_op"] == pytest.approx(vdd, abs=1e-3), figures
    assert min(figures["ibias_pct"], figures["irst_pct"]) >= 99, figures
    for k in range(runs):
        assert figures[f"vdd_end_{k}"] == pytest.approx(vdd, abs=1e-3), figures
        assert min(figures[f"ibias_end_pct_{k}"], figures[f"irst_end_pct_{k}"]) >= 99, figures
    return [figures[f"miss_mv_{k}"] for k in range(runs)]


def timed_bypass_copy(folder):
    """The schematic with the deliberate test bug timed_bypass.patch applied to a copy."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = folder / "copy"
    (copy / "cells/sg13g2").mkdir(parents=True)
    (copy / "cells/sg13g2/csa.spice").write_text(committed("csa"))
    result = subprocess.run(["patch", "-p1", "-d", str(copy)], input=(FAULTS / "timed_bypass.patch").read_text(),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (copy / "cells/sg13g2/csa.spice").read_text()


def test_timed_bypass_misses_after_a_slow_cold_ramp(tmp_path, models, ngspice):
    vdd = CORNERS["ss_cold"][3]
    deck = startup_deck(["100n"])
    timed = timed_bypass_copy(tmp_path)
    assert "XCW W VDD W W" in timed and "XUA" not in timed
    [old] = ramp_misses(run(tmp_path / "timed", deck, models, ngspice, [timed], "ss_cold", guesses=False), 1, vdd)
    [product] = ramp_misses(run(tmp_path / "product", deck, models, ngspice, [committed("csa")], "ss_cold"), 1, vdd)
    assert old > 20, f"the timed bypass misses by {old} mV"
    assert product < 20, f"the product misses by {product} mV"


def test_ramp_figure_holds_with_finer_steps(tmp_path, models, ngspice):
    # The misses may differ by 1 mV, about ngspice's reltol of 1e-3 on OUT's level of 0.75 V.
    deck = startup_deck(["100n", "20n"])
    coarse, fine = ramp_misses(run(tmp_path / "run", deck, models, ngspice, [committed("csa")]), 2, CORNERS["tt"][3])
    assert coarse < 20 and fine < 20, (coarse, fine)
    assert coarse == pytest.approx(fine, abs=1), (coarse, fine)
