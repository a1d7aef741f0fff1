import math
import re
from pathlib import Path

import pytest

from ngspice_run import read_figures, run_deck, simulate
from wheelwright_cells.benches import loop

ROOT = Path(__file__).parents[2]
BENCH = ROOT / "benches/sg13g2/recovery.sp"
BIAS = ROOT / "benches/sg13g2/csa_bias.spice"
UPDATE = ".include benches/sg13g2/csa_nodesets_update.spice"
TIMEOUT_S = 120

FIGURES = ["rest_step_mv", "overload_mv", "recovery_overload_mv", "recovery_overload_gain_pct", "dip_mv",
           "recovery_dip_mv", "servo_tau_us", "leak_down_mv", "recovery_leak_down_mv", "leak_up_mv",
           "recovery_leak_up_mv"]

# TOY BLOCK
C_F = 0.5e-12
R_F = 30e6
C_S = 8e-12
G_SINK = 10e-9                  # A/V, so 10 nA of leakage holds S at 1 V
TAU_S = 0.5e-3
G_M = C_S / (TAU_S * G_SINK * R_F)
TAU_F = R_F * C_F
SLEW = 10e-12                   # A, the most the one-sided servo draws from C_s
TAU_LAG = 1e6 * 0.5e-9          # Rlag and Clag
LEAKAGE = 10e-9

TOY = """.subckt csa VDD VSS IN OUT INJ IBIAS IRST
Vref ref VSS 0.75
Eamp core VSS ref IN 1e4
Cf IN core {c_f!r}
Rf IN core {r_f!r}
{servo}
Cs s VSS {c_s!r}
Gsink IN VSS s VSS {g_sink!r}
{output}
Rbias IBIAS VDD 50k
Rrst IRST VDD {r_rst}
.ends csa
"""
LINEAR = f"Gservo VSS s IN core {G_M!r}"
ONE_SIDED = f"Bservo VSS s I = max({G_M!r}*V(IN,core), {-SLEW!r})"
BUFFER = "Eout OUT VSS core VSS 1"
FOLLOWER = "Eout OUT shift core VSS 1\nEshift shift VSS VDD lag 1\nRlag VDD lag 1meg\nClag lag VSS 0.5n"

GUESSES = {"in": 0.75, "out": 0.75, "ibias": 0.7, "irst": 0.95, "xdut.s": 0.0}

# VDD below its set level during the dip, V against s
DIP = [(0, 0), (50e-9, 0), (150e-9, 0.6), (10.15e-6, 0.6), (10.25e-6, 0)]


def toy_run(folder, servo=LINEAR, output=BUFFER, r_rst="10meg"):
    """The bench and the header for a toy block; the run itself goes to folder/run."""
    pairs = [(node, "ns_" + node.removeprefix("xdut.")) for node in GUESSES]
    update = folder / "toy_update.spice"
    update.write_text("\n".join(loop.update_lines(pairs, last_point=True)) + "\n")

    # The committed update file reads the real block's inner nets, which the toy lacks and ngspice reports as
    # errors. Both includes are pointed at the same kind of update over the toy's own nets instead.
    deck = BENCH.read_text()
    assert deck.count(UPDATE) == 2, f"{BENCH} no longer includes the update file twice"
    deck = deck.replace(UPDATE, f".include {update}")

    guesses = [".param ns_rest=0", *(f".param {name}={GUESSES[node]}" for node, name in pairs),
               *(loop.nodeset_line(node, name) for node, name in pairs)]
    cell = TOY.format(c_f=C_F, r_f=R_F, c_s=C_S, g_sink=G_SINK, servo=servo, output=output, r_rst=r_rst)
    return deck, [cell], [f".include {BIAS}", *guesses]


def figures(folder, models, ngspice, **parts):
    deck, cells, extra = toy_run(folder, **parts)
    log = simulate(folder / "run", deck, models, ngspice, cells, extra=extra, timeout=TIMEOUT_S)
    return read_figures(log, FIGURES)


@pytest.fixture(scope="module")
def linear(tmp_path_factory, models, ngspice):
    return figures(tmp_path_factory.mktemp("linear"), models, ngspice)


@pytest.fixture(scope="module")
def one_sided(tmp_path_factory, models, ngspice):
    return figures(tmp_path_factory.mktemp("one_sided"), models, ngspice, servo=ONE_SIDED)


@pytest.fixture(scope="module")
def follower(tmp_path_factory, models, ngspice):
    return figures(tmp_path_factory.mktemp("follower"), models, ngspice, output=FOLLOWER)


# BAND PASS BY HAND
# With an ideal amplifier, OUT over a current into IN is -R_F s tau_s / (s^2 tau_F tau_s + s tau_s + 1).

def poles():
    product = TAU_F * TAU_S
    root = math.sqrt(TAU_S ** 2 - 4 * product)
    return (-TAU_S + root) / (2 * product), (-TAU_S - root) / (2 * product)


SLOW, FAST = poles()


def charge_response(charge, time):
    return -charge * R_F / TAU_F * (SLOW * math.exp(SLOW * time) - FAST * math.exp(FAST * time)) / (SLOW - FAST)


def leakage_response(current, time):
    return -current * R_F / TAU_F * (math.exp(SLOW * time) - math.exp(FAST * time)) / (SLOW - FAST)


def corner_tau():
    omega = (-TAU_S + math.sqrt(TAU_S ** 2 + 4 * TAU_F * TAU_S)) / (2 * TAU_F * TAU_S)
    return 1 / omega


def lag(points, tau):
    """How far an RC behind VDD still sits below its set level at the last point of a piecewise-linear dip."""
    below = 0.0
    for (start, low), (end, high) in zip(points, points[1:]):
        slope = (high - low) / (end - start)
        below = high - slope * tau + (below - low + slope * tau) * math.exp(-(end - start) / tau)
    return below


# PULSES AS WRITTEN

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_pulses_carry_10_fc_and_1_pc():
    waves = re.findall(r"alter @iq\[pwl\] = \[([^\]]*)\]", BENCH.read_text())
    found = []
    for wave in waves:
        values = [spice_number(word) for word in wave.split()]
        times, currents = values[0::2], values[1::2]
        early = late = 0.0
        for k in range(len(times) - 1):
            area = (times[k + 1] - times[k]) * (currents[k] + currents[k + 1]) / 2
            if times[k] < 1e-3:
                early += area
            else:
                late += area
        found.append((early, late))
    assert found == [pytest.approx((10e-15, 0), abs=1e-18), pytest.approx((1e-12, 10e-15), abs=1e-18),
                     pytest.approx((0, 0), abs=1e-18)]


# LINEAR TOY
# Each charge is taken at the middle of its 1 ns pulse, 50.5 ns, and each leakage step at the middle of its edge.

def test_servo_time_constant_against_the_band_pass(linear):
    assert linear["servo_tau_us"] == pytest.approx(corner_tau() * 1e6, rel=0.005)
    assert linear["servo_tau_us"] == pytest.approx(TAU_S * 1e6, rel=0.05)


def test_rest_step_against_the_charge(linear):
    expected_mv = -charge_response(10e-15, 350e-9 - 50.5e-9) * 1e3
    assert linear["rest_step_mv"] == pytest.approx(expected_mv, rel=0.01)


def test_overload_leaves_the_servo_tail(linear):
    expected_mv = charge_response(1e-12, 3.00005e-3 - 50.5e-9) * 1e3
    assert linear["overload_mv"] == pytest.approx(expected_mv, rel=0.02)
    assert linear["recovery_overload_mv"] == pytest.approx(expected_mv, rel=0.02)


def test_overload_keeps_the_gain(linear):
    assert abs(linear["recovery_overload_gain_pct"]) < 0.05


def test_leakage_steps_settle_to_the_residue(linear):
    # About 8 uV, so 1 uV also catches a read one servo time constant early or late.
    residue_mv = leakage_response(LEAKAGE, 10 * linear["servo_tau_us"] * 1e-6 + 0.5e-9) * 1e3
    assert linear["leak_up_mv"] == pytest.approx(residue_mv, abs=1e-3)
    assert linear["leak_down_mv"] == pytest.approx(-residue_mv, abs=1e-3)


def test_dip_leaves_a_block_without_supply_dependence_alone(linear):
    assert linear["recovery_dip_mv"] < 1e-3


# ONE-SIDED SERVO

def test_slow_fall_of_the_servo_shows_in_the_step_down_only(one_sided, linear):
    # S can fall from 1 V only at SLEW/C_s, so the sink still draws nearly 10 nA through R_F at the read.
    fall = SLEW / C_S * 10 * one_sided["servo_tau_us"] * 1e-6
    assert one_sided["leak_down_mv"] == pytest.approx(R_F * G_SINK * (1 - fall) * 1e3, rel=0.01)
    assert one_sided["recovery_leak_up_mv"] == pytest.approx(linear["recovery_leak_up_mv"], abs=1e-3)
    assert one_sided["recovery_leak_up_mv"] < 2 < one_sided["recovery_leak_down_mv"]


# SUPPLY DIP

def test_dip_against_the_lag_of_the_rest_level(follower):
    expected_mv = lag(DIP, TAU_LAG) * math.exp(-1e-3 / TAU_LAG) * 1e3
    assert follower["dip_mv"] == pytest.approx(expected_mv, rel=0.005)


def test_supply_is_restored_before_the_leakage_steps(follower, linear):
    for name in ("leak_down_mv", "leak_up_mv"):
        assert follower[name] == pytest.approx(linear[name], abs=1e-4), name


# FAILURES

def test_starved_reset_sink_stops_the_run(tmp_path, models, ngspice):
    # IRST settles near 46 mV through 100 MOhm against the deck's 25 nA sink.
    deck, cells, extra = toy_run(tmp_path, r_rst="100meg")
    code, log = run_deck(tmp_path / "run", deck, models, ngspice, cells, extra=extra, timeout=TIMEOUT_S)
    assert code != 0
    assert "error: a bias sink delivers under 99 % of its current at the operating point" in log
    assert read_figures(log, ["irst_pct"])["irst_pct"] < 99
    with pytest.raises(ValueError, match="recovery_overload_mv is missing"):
        read_figures(log, ["recovery_overload_mv"])
