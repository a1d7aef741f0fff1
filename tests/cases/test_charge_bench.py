import math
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
