import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from command_bench import environment, header, run_bench
from ngspice_run import read_figures, simulate
from wheelwright_cells.benches import loop, noise
from wheelwright_cells.design.enc import K_B, Q, SHAPERS

ROOT = Path(__file__).parents[2]
CASES = Path(__file__).parent
SHAPER = SHAPERS["CR-RC^2"]
KELVIN = 300.15
ENC = ["enc_e", "enc_slope_e_per_pf", "enc_e_0pf", "enc_e_10pf", "enc_model_e", "enc_model_ratio",
       "enc_min_e", "enc_sink_e", "enc_reset_e", "enc_other_e"]

# The reset replica of the case amplifier, narrowed until the IRST pin sits near 0.04 V.
REPLICA = "XREP IRST IRST R VDD sg13_lv_pmos w=1u l=1u ng=1"
STARVED_REPLICA = "XREP IRST IRST R VDD sg13_lv_pmos w=0.15u l=20u ng=1"


def case(name):
    return (CASES / f"{name}.spice").read_text()


def names(elements):
    return {e.name for e in elements}


# SHAPER

def integrator(capacitance):
    """An ideal charge amplifier: the charge of noise.charge_source on a capacitor, with a noiseless DC path."""
    return [noise.charge_source("charge"), f"Ccharge charge 0 {capacitance:g}", "Gcharge charge 0 charge 0 1e-15"]


def test_shaper_against_the_analytical_cr_rc2(tmp_path, models, ngspice):
    capacitance = 1e-12
    deck = "\n".join([
        "* the bench's shaper on an ideal integrator",
        *integrator(capacitance),
        *noise.shaper_lines("charge"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        noise.TRANSIENT,
        "wrdata charge.txt v(shaped)",
        "ac dec 1 100k 10meg",
        "wrdata transfer.txt v(shaped)",
        ".endc",
        ".end",
    ])
    simulate(tmp_path / "shaper", deck, models, ngspice)

    per_electron, delay = noise.response_per_electron(tmp_path / "shaper/charge.txt")
    assert noise.T_P == pytest.approx(200e-9)
    assert delay == pytest.approx(noise.T_P, rel=0.01)
    assert per_electron == pytest.approx(Q / capacitance * SHAPER.peak_gain, rel=0.01)

    frequency, (transfer,) = loop.columns(tmp_path / "shaper/transfer.txt", ["v(shaped)"])
    shaper = np.abs(transfer) * 2 * np.pi * frequency * capacitance
    assert shaper == pytest.approx(np.abs(SHAPER.response(frequency, noise.T_P)), rel=0.01)


def test_white_density_against_table_2_2(tmp_path, models, ngspice):
    # A white series density b at an input of C_T + C_F appears at the output as b ((C_T + C_F) / C_F)^2.
    # By Table 2.2, ENC^2 = F_v (C_T + C_F)^2 b / t_p: with b = 4kT x 1 kohm, C_T = 5 pF and C_F = 0.5 pF
    # that is 0.85 x (5.5e-12)^2 x 1.6576e-17 / 2e-7 = 2.1311e-33 C^2, and ENC = 288.1 e-.
    c_t, c_f, resistance = 5e-12, 0.5e-12, 1e3
    deck = "\n".join([
        "* white series noise through the bench's shaper",
        *integrator(c_f),
        f"Rwhite white 0 {resistance:g}",
        f"Eseries out charge white 0 {(c_t + c_f) / c_f:g}",
        *noise.shaper_lines("out"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        noise.noise_command(),
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        noise.TRANSIENT,
        "wrdata charge.txt v(shaped)",
        ".endc",
        ".end",
    ])
    simulate(tmp_path / "white", deck, models, ngspice)

    spectrum = noise.table(tmp_path / "white/noise.txt", ["onoise_spectrum"])
    square = noise.integrate(spectrum["scale"], spectrum["onoise_spectrum"] ** 2)
    per_electron, _ = noise.response_per_electron(tmp_path / "white/charge.txt")
    hand = math.sqrt(SHAPER.f_v * (c_t + c_f) ** 2 * 4 * K_B * KELVIN * resistance / noise.T_P) / Q
    assert hand == pytest.approx(288.1, abs=0.1)
    assert math.sqrt(square) / per_electron == pytest.approx(hand, rel=0.03)


def test_integral_that_does_not_converge_fails():
    frequency = np.logspace(2, 9, 281)
    with pytest.raises(loop.BenchError, match="does not converge within 100 Hz to 1e"):
        noise.integrate(frequency, np.full_like(frequency, 1e-16))
    with pytest.raises(loop.BenchError, match=r"lowest decade holds \d"):
        noise.integrate(frequency, 1e-16 * (1e5 / frequency) ** 2 / (1 + (frequency / 1e6) ** 4))
    with pytest.raises(loop.BenchError, match="under three decades"):
        noise.integrate(frequency[:60], np.ones(60))


def test_integral_of_a_band():
    # 1 V^2/Hz from 1 kHz to 1 MHz, rising as f^2 from 10 Hz and falling as f^-4 up to 1 GHz:
    # (1e9 - 1e3) / 3e6 + (1e6 - 1e3) + 1e6 (1 - 1e-9) / 3 = 1332666.7 V^2
    frequency = np.logspace(1, 9, 321)
    density = np.where(frequency < 1e3, (frequency / 1e3) ** 2, np.where(frequency > 1e6, (1e6 / frequency) ** 4, 1))
    assert noise.integrate(frequency, density) == pytest.approx(1332666.7, rel=1e-3)


# DEVICES BY THEIR TERMINALS

def test_devices_found_by_their_terminals():
    devices = noise.find_devices(loop.parse_netlist(case("noise_amp"), "noise_amp").cell)
    assert names(devices.input) == {"X6", "X7"} and devices.drain == "N12"
    assert names(devices.sink) == {"X4", "X5"}
    assert names(devices.reset) == {"X15"}
    assert names(devices.feedback) == {"X19", "X20"}


def test_switch_between_in_and_out_is_no_reset():
    # The power-on switch joins IN and OUT with its gate on an inner net; it is neither reset nor servo.
    text = case("noise_amp").replace("X20 IN OUT cap_cmim", "XSH IN G OUT VSS sg13_lv_nmos w=0.5u l=0.5u ng=1\nX20 IN OUT cap_cmim")
    devices = noise.find_devices(loop.parse_netlist(text, "noise_amp").cell)
    assert names(devices.reset) == {"X15"}
    assert "XSH" not in names(devices.servo)


def test_no_gate_on_the_input_fails(tmp_path, spice_init, models):
    cell = loop.parse_netlist(case("noise_no_input"), "noise_no_input").cell
    with pytest.raises(loop.NetlistError, match="no device of noise_no_input has its gate on IN"):
        noise.find_devices(cell)

    code, stdout, stderr = run_bench(noise, tmp_path / "run", case("noise_no_input"), "noise_no_input", spice_init,
                                     header(models))
    assert code != 0 and "has its gate on IN" in stderr and stdout == ""


@pytest.mark.parametrize("old, new, message", [
    ("X7 VDD IN N12 VDD", "X7 VDD IN N13 VDD", "(X6, X7) do not share their channel"),
    ("X15 OUT IRST IN VDD", "X15 OUT IRST N9 VDD", "no device of noise_amp has its channel between IN and OUT"),
    ("X15 OUT IRST IN VDD", "X15 OUT N9 IN VDD", "between IN and OUT and its gate on IRST"),
])
def test_input_apart_or_reset_missing_fails(old, new, message):
    text = case("noise_amp")
    assert old in text
    with pytest.raises(loop.NetlistError, match=re.escape(message)):
        noise.find_devices(loop.parse_netlist(text.replace(old, new), "noise_amp").cell)


def test_block_without_a_sink_or_feedback_capacitor_fails():
    text = case("noise_amp")
    without_sink = text.replace("X4 N12 N7 VSS VSS", "X4 N12 N7 N3 VSS").replace("X5 VSS N7 N12", "X5 N3 N7 N12")
    with pytest.raises(loop.NetlistError, match="channel between N12, the input's drain, and VSS"):
        noise.find_devices(loop.parse_netlist(without_sink, "noise_amp").cell)
    without_feedback = text.replace("X19 OUT IN", "X19 OUT INJ").replace("X20 IN OUT", "X20 IN INJ")
    with pytest.raises(loop.NetlistError, match="no cap_cmim of noise_amp lies between IN and OUT"):
        noise.find_devices(loop.parse_netlist(without_feedback, "noise_amp").cell)


# SHARES BY ROLE

BAND = 1332666.7                     # V^2, the integral of band() over its sweep


def band(frequency):
    """1 V^2/Hz from 1 kHz to 1 MHz, rising as f^2 below and falling as f^-4 above; see test_integral_of_a_band."""
    return np.where(frequency < 1e3, (frequency / 1e3) ** 2, np.where(frequency > 1e6, (1e6 / frequency) ** 4, 1))


def raw_file(path, names, data, flags="real"):
    """A binary raw file as ngspice's write leaves it."""
    lines = ["Title: shares", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(data, dtype=np.float64).tobytes())
    return path


def test_shares_of_a_synthetic_spectrum():
    # Two segments of 2 and 3 times the band's density and an input device of once it hold 4 + 9 and 1
    # times 1332666.7 V^2. At sqrt(1332666.7) / 100 V an electron that is 100 sqrt(13) = 360.56 e- and 100 e-,
    # 374.17 e- in quadrature.
    frequency = np.logspace(1, 9, 321)
    columns = {
        "onoise_n.xdut.xrbn1.nr1": 2 * np.sqrt(band(frequency)),
        "onoise_n.xdut.xrbn2.nr1": 3 * np.sqrt(band(frequency)),
        "onoise_n.xdut.xmin.nsg13_lv_pmos": np.sqrt(band(frequency)),
    }
    roles = {"xrbn1": "RBN", "xrbn2": "RBN", "xmin": "MIN"}
    squares, counts = noise.share_squares(frequency, columns, roles, ["xrbn1", "xrbn2", "xmin"])
    assert squares["RBN"] == pytest.approx(13 * BAND, rel=1e-3)
    assert squares["MIN"] == pytest.approx(BAND, rel=1e-3)
    assert counts == {"RBN": 2, "MIN": 1}

    shares, agreement = noise.shares_in_electrons(squares, math.sqrt(BAND) / 100, 374.17)
    assert list(shares) == ["RBN", "MIN"]
    assert shares["RBN"] == pytest.approx(360.56, rel=1e-3)
    assert shares["MIN"] == pytest.approx(100, rel=1e-3)
    assert agreement == pytest.approx(1, abs=1e-3)


@pytest.mark.parametrize("enc, meets", [(100 * 1.0099, True), (101.02, False), (99.02, True), (98.99, False)])
def test_shares_must_make_up_the_enc(enc, meets):
    squares = {"MIN": 60.0 ** 2, "SINK": 80.0 ** 2}          # 100 e- in quadrature
    if meets:
        noise.shares_in_electrons(squares, 1.0, enc)
    else:
        with pytest.raises(loop.BenchError, match="more than 1 % apart"):
            noise.shares_in_electrons(squares, 1.0, enc)


@pytest.mark.parametrize("squares", [{"SINK": 16.0, "MIN": 81.0}, {"MIN": 81.0, "SINK": 16.0}])
def test_largest_share_first(squares):
    shares, _ = noise.shares_in_electrons(squares, 1.0, math.sqrt(97))
    assert list(shares) == ["MIN", "SINK"]


def test_missing_or_stray_device_fails():
    frequency = np.logspace(1, 9, 321)
    density = np.sqrt(band(frequency))
    roles = {"xmin": "MIN", "xsink": "SINK"}
    with pytest.raises(loop.BenchError, match="ngspice wrote no noise of xsink"):
        noise.share_squares(frequency, {"onoise_n.xdut.xmin.nsg13_lv_pmos": density}, roles, ["xmin", "xsink"])
    with pytest.raises(loop.BenchError, match="names xcasn, which the block does not hold"):
        noise.share_squares(frequency, {"onoise_n.xdut.xmin.nsg13_lv_pmos": density,
                                        "onoise_n.xdut.xsink.nsg13_lv_nmos": density,
                                        "onoise_n.xdut.xcasn.nsg13_lv_nmos": density}, roles, ["xmin", "xsink"])


def test_device_totals_apart_from_their_sources():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xdut.xst_1.nsg13_lv_pmos", "onoise_n.xdut.xst_1.nsg13_lv_pmos_flicker",
             "onoise_n.xdut.xst_1.nsg13_lv_pmos_flicker", "onoise_n.xdut.xst_1.nsg13_lv_pmos_idid",
             "onoise_n.xdut.xrbn1.nr1", "onoise_n.xdut.xrbn1.nr1_body", "onoise_rshot", "onoise_rshot_thermal"]
    assert noise.device_totals(names) == ["onoise_n.xdut.xrbn1.nr1", "onoise_n.xdut.xst_1.nsg13_lv_pmos",
                                          "onoise_rshot"]
    with pytest.raises(loop.SimulationError, match="rshot is listed 2 times"):
        noise.device_totals(names + ["onoise_rshot"])


def test_raw_file_read_and_garbled(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_rshot"]
    data = np.column_stack([np.logspace(2, 9, 8), np.full(8, 2e-9), np.full(8, 1e-9)])
    read, values = noise.read_raw(raw_file(tmp_path / "shares.raw", names, data))
    assert read == names and np.array_equal(values, data)

    whole = (tmp_path / "shares.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(whole[:-8])
    with pytest.raises(loop.SimulationError, match="cut.raw holds 23 values, not 3 variables at 8 points"):
        noise.read_raw(tmp_path / "cut.raw")
    (tmp_path / "text.raw").write_bytes(whole.replace(b"Binary:", b"Values:"))
    with pytest.raises(loop.SimulationError, match="text.raw is not a binary raw file"):
        noise.read_raw(tmp_path / "text.raw")
    (tmp_path / "count.raw").write_bytes(whole.replace(b"No. Variables: 3", b"No. Variables: 4"))
    with pytest.raises(loop.SimulationError, match="count.raw lists 3 variables, not 4"):
        noise.read_raw(tmp_path / "count.raw")
    with pytest.raises(loop.SimulationError, match="complex.raw is not a plot of real values"):
        noise.read_raw(raw_file(tmp_path / "complex.raw", names, data, flags="complex"))
    with pytest.raises(loop.SimulationError, match="ngspice wrote no absent.raw"):
        noise.read_raw(tmp_path / "absent.raw")


def test_segments_grouped_by_family():
    roles = noise.family_names(["XRBN1", "XRBN2", "XRBN20", "XBP", "XBP2", "XSLA1_1", "XSLA4_4", "XST_1", "XST_2",
                                "XCINJ1", "XMIN", "XMINR", "X12", "X13", "Rfloat0", "Rfloat1"])
    assert roles == {"XRBN1": "RBN", "XRBN2": "RBN", "XRBN20": "RBN", "XBP": "BP", "XBP2": "BP2",
                     "XSLA1_1": "SLA", "XSLA4_4": "SLA", "XST_1": "ST", "XST_2": "ST", "XCINJ1": "CINJ1",
                     "XMIN": "MIN", "XMINR": "MINR", "X12": None, "X13": None, "Rfloat0": "FLOAT", "Rfloat1": "FLOAT"}


def test_extracted_devices_take_the_schematics_roles():
    # The case amplifier as an extraction names it: numbered instances, M_in in two fingers with one
    # swapped, GC lost to an unnamed net, and a dummy that the schematic does not hold.
    schematic = loop.parse_netlist(case("loop_amp"), "loop_amp").cell
    text = case("loop_amp").replace("XMIN X IN VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2",
                                    "XMIN X IN VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1\n"
                                    "XMIN_B VDD IN X VDD sg13_lv_pmos w=10u l=0.5u ng=1\n"
                                    "XDUMMY VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u ng=1")
    text = re.sub(r"\bGC\b", "net_12_5", text)
    names = iter(range(100))
    text = re.sub(r"^X\w+", lambda match: f"X{next(names)}", text, flags=re.MULTILINE)
    extracted = loop.parse_netlist(text, "loop_amp").cell

    roles = noise.element_roles(extracted, schematic)
    by_role = {}
    for element in extracted.elements:
        by_role.setdefault(roles[element.name.lower()], []).append(element.name)
    assert {role: len(members) for role, members in by_role.items()} == {
        "BP": 1, "BPN": 1, "BN": 1, "SINK": 1, "MIN": 2, "NMOS_VSS_VSS_VSS": 1, "CASN": 1, "AUX": 1, "AUXL": 1,
        "SRCP": 1, "CASP": 1, "BP2N": 1, "BP2": 1, "RST": 1, "REP": 1, "MINR": 1, "RSINK": 1, "CF": 2, "CINJ": 1}
    assert set(noise.element_roles(schematic).values()) == {role for role in by_role if role != "NMOS_VSS_VSS_VSS"}


# BENCH RUNS

@pytest.fixture(scope="session")
def spice_init(tmp_path_factory, models):
    folder = tmp_path_factory.mktemp("spiceinit")
    (folder / ".spiceinit").write_text((models / ".spiceinit").read_text() + "\nset num_threads=1\n")
    return folder




@pytest.fixture(scope="module")
def leakage(tmp_path_factory, spice_init, models, ngspice):
    folder = tmp_path_factory.mktemp("leakage") / "run"
    code, stdout, stderr = run_bench(noise, folder, case("loop_amp"), "loop_amp", spice_init, header(models), ["--leakage"])
    assert code == 0, stderr
    return read_figures(stdout, ENC + ["share_sum_ratio"] + [f"{name}_leak" for name in ENC + [
        "enc_shot_e", "noise_shot_e", "share_e_SHOT", "share_sum_ratio"]])


def test_leakage_carries_its_shot_noise(leakage):
    # 2qI_L = 3.204e-27 A^2/Hz at 10 nA, and by Table 2.2 ENC^2 = F_i t_p 2qI_L, so 126.4 e-.
    hand = math.sqrt(SHAPER.f_i * noise.T_P * 2 * Q * noise.LEAKAGE) / Q
    assert hand == pytest.approx(126.4, abs=0.1)
    assert leakage["enc_shot_e_leak"] == pytest.approx(hand, rel=1e-4)
    assert leakage["noise_shot_e_leak"] == pytest.approx(hand, rel=0.03)
    assert leakage["share_e_SHOT_leak"] == pytest.approx(leakage["noise_shot_e_leak"], rel=1e-4)


def test_figures_of_one_run(leakage):
    assert leakage["enc_slope_e_per_pf"] == pytest.approx((leakage["enc_e_10pf"] - leakage["enc_e_0pf"]) / 10, rel=1e-5)
    assert leakage["enc_e_0pf"] < leakage["enc_e"] < leakage["enc_e_10pf"]
    parts = sum(leakage[name] ** 2 for name in ("enc_min_e", "enc_sink_e", "enc_reset_e"))
    assert math.sqrt(parts) == pytest.approx(leakage["enc_model_e"], rel=1e-5)
    assert leakage["enc_model_ratio"] == pytest.approx(leakage["enc_model_e"] / leakage["enc_e"], rel=1e-5)
    assert leakage["share_sum_ratio"] == pytest.approx(1, abs=1e-3)
    assert leakage["share_sum_ratio_leak"] == pytest.approx(1, abs=1e-3)


def test_bench_on_a_netlist_named_otherwise(tmp_path, spice_init, models):
    code, stdout, stderr = run_bench(noise, tmp_path / "run", case("noise_amp"), "noise_amp", spice_init, header(models))
    assert code == 0, stderr
    figures = read_figures(stdout, ENC + ["c_f_pf", "gm_min_ms", "share_e_PMOS_IN_N12_VDD", "noise_min_e"])
    # M_in's two halves, named by their nets, make one role
    assert figures["share_e_PMOS_IN_N12_VDD"] == pytest.approx(figures["noise_min_e"], rel=1e-4)
    # two MIM units of 6.4 um at 1.5 fF/um^2 and their rim
    assert figures["c_f_pf"] == pytest.approx(2 * 0.062464, rel=1e-4)
    assert 0.2 < figures["gm_min_ms"] < 0.4


def test_starved_irst_sink_fails(tmp_path, spice_init, models):
    netlist = case("loop_amp").replace(REPLICA, STARVED_REPLICA)
    assert STARVED_REPLICA in netlist
    code, stdout, stderr = run_bench(noise, tmp_path / "starved", netlist, "loop_amp", spice_init, header(models))
    assert code != 0 and "the IRST sink delivers" in stderr
    assert stdout == ""


def test_ngspice_failure_fails(tmp_path, spice_init, models, ngspice):
    code, stdout, stderr = run_bench(noise, tmp_path / "broken", case("loop_amp"), "loop_amp", spice_init,
                                     header(models, capacitors=False))
    assert code != 0 and "ngspice failed" in stderr and stdout == ""


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "noise_5pf.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2.0e-9\n 1e4 2..0e-9\n")
    with pytest.raises(loop.SimulationError, match="noise_5pf.txt is not a table of numbers"):
        noise.table(path, ["onoise_spectrum"])
    path.write_text(" frequency inoise_spectrum\n 1e3 2.0e-9\n 1e4 2.0e-9\n")
    with pytest.raises(loop.SimulationError, match="holds onoise_spectrum 0 times"):
        noise.table(path, ["onoise_spectrum"])


def test_missing_netlist_of_roles_fails(tmp_path, spice_init, models):
    code, stdout, stderr = run_bench(noise, tmp_path / "run", case("noise_amp"), "noise_amp", spice_init,
                                     header(models), ["--roles", str(tmp_path / "schematic.spice")])
    assert code != 0 and "schematic.spice does not exist" in stderr and stdout == ""
    assert not (tmp_path / "run/noise.sp").exists()


def test_command_line_without_its_folder_fails(tmp_path, spice_init):
    values = environment(tmp_path / "nowhere", spice_init)
    del values["SIGNOFF_DIR"]
    result = subprocess.run([sys.executable, "-m", "wheelwright_cells.benches.noise"], cwd=ROOT, env=values,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


# THE CSA ITSELF

def test_csa_schematic_at_tt(tmp_path, spice_init, models):
    netlist = (ROOT / "cells/sg13g2/csa.spice").read_text()
    code, stdout, stderr = run_bench(noise, tmp_path / "csa", netlist, "csa", spice_init,
                                     header(models, irst="25n", resistors=True))
    assert code == 0, stderr
    figures = read_figures(stdout, ENC + ["share_e_MIN", "share_e_SINK", "share_e_RBN", "noise_min_e", "noise_sink_e",
                                          "model_ratio_min", "share_sum_ratio"])
    assert figures["enc_e"] < 900
    assert 0.5 <= figures["enc_model_ratio"] <= 2
    assert figures["share_e_MIN"] == pytest.approx(figures["noise_min_e"], rel=1e-4)
    assert figures["share_e_SINK"] == pytest.approx(figures["noise_sink_e"], rel=1e-4)
    assert figures["model_ratio_min"] == pytest.approx(figures["enc_min_e"] / figures["noise_min_e"], rel=1e-5)
    assert figures["share_sum_ratio"] == pytest.approx(1, abs=1e-3)

    rows = {}
    for line in (tmp_path / "csa/enc_shares.rst").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].isupper():
            rows[words[0]] = float(words[2])
    assert rows["RBN"] == pytest.approx(figures["share_e_RBN"], abs=0.05)
    assert rows["MIN"] == pytest.approx(figures["share_e_MIN"], abs=0.05)
