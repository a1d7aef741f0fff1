import math
import subprocess
from pathlib import Path

import pytest

from command_bench import header, run_bench
from ngspice_run import committed, read_figures, simulate
from test_loop import read_figures as read_loop
from wheelwright_cells.benches import loop

ROOT = Path(__file__).parents[2]
BENCH = ROOT / "benches/sg13g2/charge.sp"
BIAS = ROOT / "benches/sg13g2/csa_bias.spice"
UNIT_FF = 1.5 * 6.4 ** 2 + 0.040 * 4 * 6.4      # hand calculation of one 6.4 um cmim unit at tt, 62.464 fF


@pytest.fixture(scope="module")
def charge(tmp_path_factory, models, ngspice):
    extra = [f".lib {models}/models/cornerCAP.lib cap_typ", f".lib {models}/models/cornerRES.lib res_typ",
             f".include {BIAS}"]
    log = simulate(tmp_path_factory.mktemp("charge") / "run", BENCH.read_text(), models, ngspice,
                   [committed("csa")], extra=extra)
    return read_figures(log, ["cf_ff", "step_mv", "gain_error_pct", "rise_ns"])


def test_in_situ_feedback_capacitance_against_the_drawn_units(charge):
    # C_F measured through the block at 1 MHz against the hand calculation of eight drawn units, within 2 %.
    assert charge["cf_ff"] == pytest.approx(8 * UNIT_FF, rel=0.02)


def test_rise_against_the_single_pole_estimate(charge, tmp_path, spice_init, models):
    # A single pole at the loop's crossover gives a 10-90 % rise of 2.2 / (2 pi f_u).
    head = header(models, irst="25n", resistors=True)
    code, stdout, stderr = run_bench(loop, tmp_path / "loop", committed("csa"), "csa", spice_init, head)
    assert code == 0, stderr
    unity = read_loop(stdout, ["unity_mhz"])["unity_mhz"] * 1e6
    estimate_ns = 2.2 / (2 * math.pi * unity) * 1e9
    assert charge["rise_ns"] == pytest.approx(estimate_ns, rel=0.30)


def test_step_against_the_charge(charge):
    # 10 fC on the measured C_F; the row's gain error is this ratio less one.
    expected_mv = 10e-15 / (charge["cf_ff"] * 1e-15) * 1e3
    assert charge["gain_error_pct"] == pytest.approx((charge["step_mv"] / expected_mv - 1) * 100, abs=0.01)


# PEAK INSIDE THE TRANSIENT

TURNED_BACK = """* OUT falls by 20 mV to a minimum at 130 ns and rises by a given fraction of that by the end of the transient
Vout out 0 pwl(0 0.745 50n 0.745 130n 0.725 {end} {tail})
.control
{guard}
echo "turned back"
.endc
.end
"""


def guard(deck):
    """The deck's first transient, from the tran line to the end of the check that OUT turned back."""
    text = (ROOT / "benches/sg13g2" / deck).read_text()
    start = text.index("tran 1n ")
    return text[start:text.index("\nend\n", start) + len("\nend")]


@pytest.mark.parametrize("deck", ["charge.sp", "charge_leak.sp", "linearity.sp"])
@pytest.mark.parametrize("fraction, turned", [(1.1e-3, True), (0.9e-3, False), (0, False)])
def test_minimum_at_the_end_of_the_transient_fails(tmp_path, ngspice, deck, fraction, turned):
    # The check passes only when OUT has risen by more than 0.1 % of the step from its minimum at the end.
    check = guard(deck)
    end = check.split()[2]
    (tmp_path / "run.sp").write_text(TURNED_BACK.format(tail=0.725 + 0.02 * fraction, end=end, guard=check))
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert (result.returncode == 0 and "turned back" in log) == turned, log[-2000:]
    assert ("still falling" in log) != turned


def test_every_linearity_charge_has_the_check():
    text = (ROOT / "benches/sg13g2/linearity.sp").read_text()
    assert text.count("tran 1n") == text.count(guard("linearity.sp")) == 7
