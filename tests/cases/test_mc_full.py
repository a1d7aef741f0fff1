from pathlib import Path

import pytest

from wheelwright_cells.design.mc_full import McFullError, Row, gather, judge, limit_rows, main, read_samples, seed_of

ROOT = Path(__file__).resolve().parents[2]

LIMITS = """\
kind = "analog"

[[spec]]
name = "open_loop_gain"
figure = "loop.gain_db"
min = 66

[[spec]]
name = "lv_open_loop_gain"
figure = "loop.gain_db"
min = 66
unit = "dB"
samples = 40

[[spec]]
name = "lv_charge_gain"
figure = "charge.gain_error_pct"
min = -3
max = 3
unit = "%"
samples = 40

[[spec]]
name = "lv_phase_margin"
figure = "loop.phase_margin_deg"
min = 50
unit = "deg"
samples = 40
"""

# Two samples at tt, as signoff sim leaves them, with a nominal row that mc_full passes over.
VALUES_TT = """\
row,where,value,unit,netlist
open_loop_gain,tt vdd=1.08,82.7286,dB,layout
lv_open_loop_gain,tt vdd=1.08 sample 1,82.6772,dB,layout
lv_open_loop_gain,tt vdd=1.08 sample 2,82.7914,dB,layout
lv_charge_gain,tt vdd=1.08 sample 1,-0.778604463,%,layout
lv_charge_gain,tt vdd=1.08 sample 2,-0.837344765,%,layout
lv_phase_margin,tt vdd=1.08 sample 1,85.6463,deg,layout
lv_phase_margin,tt vdd=1.08 sample 2,85.7363,deg,layout
"""

VALUES_SS = """\
row,where,value,unit,netlist
lv_open_loop_gain,ss vdd=1.08 sample 1,81.3604,dB,layout
lv_open_loop_gain,ss vdd=1.08 sample 2,81.244,dB,layout
lv_charge_gain,ss vdd=1.08 sample 1,-0.654549625,%,layout
lv_charge_gain,ss vdd=1.08 sample 2,-0.620667649,%,layout
lv_phase_margin,ss vdd=1.08 sample 1,84.7094,deg,layout
lv_phase_margin,ss vdd=1.08 sample 2,84.7622,deg,layout
"""

GAIN = Row("lv_open_loop_gain", "loop.gain_db", 66, None, "dB")
CHARGE = Row("lv_charge_gain", "charge.gain_error_pct", -3, 3, "%")
MARGIN = Row("lv_phase_margin", "loop.phase_margin_deg", 50, None, "deg")


def results(root, corner, values, samples=2):
    """A signoff sim --out folder with values.csv and each sample's run folder and seed."""
    folder = root / corner
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    for number in range(1, samples + 1):
        name = f"{corner}_vdd_1.08_sample_{number}"
        (folder / "spec" / "loop" / name).mkdir(parents=True)
        (folder / "spec" / "loop" / name / "header.spice").write_text(
            f"* {corner} vdd=1.08 sample {number}\n.option seed={number} \n.temp 27\n")
        (folder / "spec" / "charge" / name).mkdir(parents=True)
        (folder / "spec" / "charge" / name / "run.sp").write_text(
            f"* charge\n.option seed={number} \n.temp 27\n")
    return folder


def one_row(tmp_path, row, values):
    lines = [f"{row.name},tt vdd=1.08 sample {number},{value},{row.unit},layout"
             for number, value in enumerate(values, start=1)]
    folder = results(tmp_path, "tt", "row,where,value,unit,netlist\n" + "\n".join(lines) + "\n", len(values))
    return read_samples(folder, [row], len(values))[row.name]


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def test_project_limits_give_the_low_voltage_rows():
    rows = limit_rows(ROOT / "signoff" / "csa-sg13g2.limits.toml")
    assert rows == [GAIN, CHARGE, MARGIN]


@pytest.mark.parametrize("row, failing, passing", [
    (GAIN, 65.999, 66.001),
    (CHARGE, -3.001, -2.999),
    (CHARGE, 3.001, 2.999),
    (MARGIN, 49.999, 50.001),
])
def test_limit_edges(tmp_path, row, failing, passing):
    verdict = judge(row, one_row(tmp_path, row, [passing, failing]))
    assert (verdict.passed, verdict.total) == (1, 2)
    assert verdict.worst.value == failing
    assert verdict.margin < 0


@pytest.mark.parametrize("row, values, worst", [
    (GAIN, [70.0, 68.5], 68.5),
    (GAIN, [68.5, 70.0], 68.5),
    (CHARGE, [-2.5, 2.6], 2.6),
    (CHARGE, [2.6, -2.5], 2.6),
    (CHARGE, [-2.7, 2.6], -2.7),
    (CHARGE, [2.6, -2.7], -2.7),
])
def test_worst_sample(tmp_path, row, values, worst):
    verdict = judge(row, one_row(tmp_path, row, values))
    assert verdict.worst.value == worst
    assert verdict.worst.number == values.index(worst) + 1
    assert verdict.passed == 2


def test_yield_and_seeds_over_both_corners(tmp_path, limits, capsys):
    tt = results(tmp_path, "tt", VALUES_TT)
    ss = results(tmp_path, "ss", VALUES_SS)
    samples = gather([tt, ss], limit_rows(limits), 2)
    verdict = judge(GAIN, samples["lv_open_loop_gain"])
    assert (verdict.passed, verdict.total) == (4, 4)
    assert verdict.by_corner == {"tt": (2, 2), "ss": (2, 2)}
    assert (verdict.worst.corner, verdict.worst.number) == ("ss", 2)
    assert seed_of(verdict.worst) == 2
    assert seed_of(judge(CHARGE, samples["lv_charge_gain"]).worst) == 2

    rst = tmp_path / "report.rst"
    assert main([str(tt), str(ss), "--limits", str(limits), "--samples", "2", "--commit", "aef123e",
                 "--rst", str(rst)]) == 0
    printed = capsys.readouterr().out
    assert "lv_open_loop_gain  at least 66 dB   4/4 (tt 2/2, ss 2/2)  81.24 dB" in printed
    assert "81.24 dB (ss, sample 2, seed 2)" in rst.read_text()


@pytest.mark.parametrize("values, message", [
    (VALUES_TT.replace("lv_phase_margin,tt vdd=1.08 sample 1,85.6463,deg,layout\n", "")
     .replace("lv_phase_margin,tt vdd=1.08 sample 2,85.7363,deg,layout\n", ""), "no value of lv_phase_margin"),
    (VALUES_TT.replace("85.6463", "8x.5"), "'8x.5', not a number"),
    (VALUES_TT.replace("85.6463", "nan"), "'nan', not a finite number"),
    (VALUES_TT.replace("82.7914", ""), "'', not a number"),
    (VALUES_TT.replace("lv_charge_gain,tt vdd=1.08 sample 2,-0.837344765,%,layout\n", ""),
     "1 samples of lv_charge_gain, not 2"),
    (VALUES_TT.replace("sample 2,-0.837", "sample 1,-0.837"), "sample 1 at tt more than once"),
])
def test_bad_values_fail(tmp_path, limits, capsys, values, message):
    folder = results(tmp_path, "tt", values)
    assert main([str(folder), "--limits", str(limits), "--samples", "2"]) == 1
    assert message in capsys.readouterr().out


def test_short_count_fails(tmp_path, limits, capsys):
    folder = results(tmp_path, "tt", VALUES_TT)
    assert main([str(folder), "--limits", str(limits), "--samples", "3"]) == 1
    assert "has 2 samples of lv_open_loop_gain, not 3" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, limits, capsys):
    folder = results(tmp_path, "tt", VALUES_TT)
    assert main([str(folder), str(tmp_path / "ss"), "--limits", str(limits), "--samples", "2"]) == 1
    assert "ss/spec/values.csv is missing" in capsys.readouterr().out


def test_missing_seed_fails(tmp_path):
    folder = results(tmp_path, "tt", VALUES_TT)
    (folder / "spec" / "loop" / "tt_vdd_1.08_sample_1" / "header.spice").unlink()
    sample = read_samples(folder, [GAIN], 2)["lv_open_loop_gain"][0]
    with pytest.raises(McFullError, match="no .option seed="):
        seed_of(sample)
