import math

import pytest

from ngspice_run import committed, read_figures, simulate
from wheelwright_cells.benches import loop, noise, servo
from wheelwright_cells.benches.loop import BenchError
from wheelwright_cells.blocks.csa import csa_sg13g2

# The leakage servo of the committed CSA at tt, 27 C, 1.2 V: operating points at 0, 1 and 10 nA into IN,
# and the servo's time constant from the IN-to-OUT band pass at 10 nA, in one ngspice run.
LEAKS_NA = (0, 1, 10)
RESIDUAL_NA = 0.1          # what the reset may still carry once the servo has settled (architecture)
TAU_FACTOR = 1.5           # the agreement of the measured time constant with the hand value

DECK = """* leakage servo of the CSA at 0, 1 and 10 nA
Vdd vdd 0 {vdd}
Xdut vdd 0 in out 0 ibias irst csa
Cdet in 0 5p
Cl out 0 1p
Bibias ibias 0 I = 10u*min(max(v(ibias)/0.1, 0), 1)
Birst irst 0 I = 25n*min(max(v(irst)/0.1, 0), 1)
Ileak 0 in dc 0 ac 0
.control
%s
alter @ileak[acmag] = 1
ac dec 40 0.1 10meg
let zout = mag(v(out))
meas ac zpeak max zout
let zcorner = zpeak/sqrt(2)
set zcornerv = "$&zcorner"
meas ac f_servo when zout=$zcornerv rise=1
let tau_s_us = 1e6/(2*pi*f_servo)
print tau_s_us
.endc
.end
"""


def point(leak):
    return "\n".join([
        f"alter ileak dc = {leak}n",
        "op",
        f"let sink_na_{leak} = @n.xdut.xsk_1.nsg13_lv_nmos[ids]*1e9",
        f"let reset_na_{leak} = @n.xdut.xrst.nsg13_lv_pmos[ids]*1e9",
        f"let gm_sense_{leak} = @n.xdut.xsb.nsg13_lv_pmos[gm]",
        f"let gm_sink_{leak} = @n.xdut.xsk_1.nsg13_lv_nmos[gm]",
        f"let gds_reset_{leak} = @n.xdut.xrst.nsg13_lv_pmos[gds]",
        *(f"print {name}_{leak}" for name in ("sink_na", "reset_na", "gm_sense", "gm_sink", "gds_reset")),
    ])


@pytest.fixture(scope="module")
def servo_point(tmp_path_factory, models, ngspice):
    deck = DECK % "\n".join(point(leak) for leak in LEAKS_NA)
    extra = [f".lib {models}/models/cornerRES.lib res_typ", f".lib {models}/models/cornerCAP.lib cap_typ"]
    log = simulate(tmp_path_factory.mktemp("servo") / "run", deck, models, ngspice, [committed("csa")], extra=extra)
    names = [f"{name}_{leak}" for leak in LEAKS_NA
             for name in ("sink_na", "reset_na", "gm_sense", "gm_sink", "gds_reset")]
    return read_figures(log, names + ["tau_s_us"])


@pytest.fixture(scope="module")
def servo_bench(tmp_path_factory, spice_init, models):
    from command_bench import header, run_bench
    folder = tmp_path_factory.mktemp("servo_bench") / "run"
    code, stdout, stderr = run_bench(servo, folder, committed("csa"), "csa", spice_init,
                                     header(models, irst="25n", resistors=True))
    assert code == 0, stderr
    return read_figures(stdout, ["servo_tau_us_leak", "servo_hand_us_leak", "servo_hand_ratio_leak"])


@pytest.mark.parametrize("leak", LEAKS_NA)
def test_settled_sink_carries_the_applied_leakage(servo_point, leak):
    point = servo_point
    # The reset's own DC current is what the servo leaves; the sink carries the rest, the leakage and the
    # block's own current into IN (M_in's gate current), which the no-leakage point shows.
    assert abs(point[f"reset_na_{leak}"]) < RESIDUAL_NA
    added = point[f"sink_na_{leak}"] - point["sink_na_0"]
    assert added == pytest.approx(leak, abs=2 * RESIDUAL_NA)


def test_sink_without_leakage_is_near_off(servo_point):
    assert servo_point["sink_na_0"] < 2 * RESIDUAL_NA


def test_time_constant_against_hand_calculation(servo_bench):
    # tau_s = C_s / (G_m gm_sink R_F) from the servo bench on the committed schematic, whose sink is a
    # stack; the same bench runs on the extracted block in sign-off.
    assert 1 / TAU_FACTOR < servo_bench["servo_hand_ratio_leak"] < TAU_FACTOR, servo_bench


def test_time_constant_a_factor_of_2_off_is_caught(servo_bench):
    for wrong in (2 * servo_bench["servo_hand_us_leak"], servo_bench["servo_hand_us_leak"] / 2):
        ratio = servo.agreement(servo_bench["servo_tau_us_leak"] * 1e-6, wrong * 1e-6)
        assert not (1 / TAU_FACTOR < ratio < TAU_FACTOR)


def test_bench_time_constant_is_the_charge_benchs(servo_bench, servo_point):
    # the bench's own band pass and the fixture's, on one netlist at one corner
    assert servo_bench["servo_tau_us_leak"] == pytest.approx(servo_point["tau_s_us"], rel=0.01)


def test_stack_transconductance_against_a_second_simulation(tmp_path, models, ngspice):
    # gm of four 0.3/10 um NMOS in series from their members' gm, gds and gmb, against a finite difference
    members = "\n".join(f"X{k} {a} g {b} 0 sg13_lv_nmos w=0.3u l=10u ng=1"
                         for k, (a, b) in enumerate(zip(["d", "a1", "a2", "a3"], ["a1", "a2", "a3", "0"]), start=1))
    prints = "\n".join(f"print @n.x{k}.nsg13_lv_nmos[{q}]" for k in range(1, 5) for q in ("gm", "gds", "gmb"))
    deck = f"""* stack transconductance
Vg g 0 0.25
Vd d 0 0.6
{members}
.control
op
{prints}
dc vg 0.25 0.2502 0.0001
let id = -i(vd)
let difference = (id[1] - id[0])/1e-4
print difference
.endc
.end
"""
    log = simulate(tmp_path / "stack", deck, models, ngspice)
    names = [f"@n.x{k}.nsg13_lv_nmos[{q}]" for k in range(1, 5) for q in ("gm", "gds", "gmb")]
    values = read_figures(log, names + ["difference"])
    stack = [{q: values[f"@n.x{k}.nsg13_lv_nmos[{q}]"] for q in ("gm", "gds", "gmb")} for k in range(1, 5)]
    solved = servo.stack_transconductance(stack)
    assert solved == pytest.approx(values["difference"], rel=0.02)
    # the top member alone reads about 1.4 times more, which would put the hand value out of its factor
    assert stack[0]["gm"] > 1.25 * solved


def test_single_member_is_its_own_gm():
    assert servo.stack_transconductance([{"gm": 2e-7, "gds": 1e-9, "gmb": 3e-8}]) == pytest.approx(2e-7)


@pytest.mark.parametrize("member", [{"gm": 2e-7, "gds": 1e-9}, {"gm": float("nan"), "gds": 1e-9, "gmb": 0.0},
                                    {"gm": "2e-7", "gds": 1e-9, "gmb": 0.0}, {"gm": -2e-7, "gds": 1e-9, "gmb": 0.0}])
def test_garbled_member_fails(member):
    with pytest.raises(BenchError, match="member"):
        servo.stack_transconductance([{"gm": 2e-7, "gds": 1e-9, "gmb": 3e-8}, member])


def test_empty_stack_fails():
    with pytest.raises(BenchError, match="at least one"):
        servo.stack_transconductance([])


@pytest.mark.parametrize("zeroed", range(4))
def test_hand_value_needs_four_positive_figures(zeroed):
    figures = [8e-12, 1.4e-9, 1.5e-7, 4e-8]
    assert servo.hand_time_constant(*figures) == pytest.approx(8e-12 * 4e-8 / (1.4e-9 * 1.5e-7))
    figures[zeroed] = 0.0
    with pytest.raises(BenchError, match="not a positive number"):
        servo.hand_time_constant(*figures)


def test_servo_found_by_terminals_in_the_committed_netlist():
    found = servo.find_servo(loop.parse_netlist(committed("csa"), "csa").cell)
    assert [e.name for e in found.sink] == ["XSK_1", "XSK_2", "XSK_3", "XSK_4"]
    assert found.gate == "S" and [e.name for e in found.senses] == ["XSB"] and found.reset.name == "XRST"
    assert len(found.storage) == dict(csa_sg13g2().capacitors.groups)["cs"]


def test_sense_fingers_in_parallel_count_as_one_device():
    line = next(l for l in committed("csa").splitlines() if l.startswith("XSB "))
    text = committed("csa").replace(line, line + "\n" + line.replace("XSB ", "XSB2 ", 1))
    found = servo.find_servo(loop.parse_netlist(text, "csa").cell)
    assert [e.name for e in found.senses] == ["XSB", "XSB2"]


def test_sense_fingers_not_in_parallel_fail():
    line = next(l for l in committed("csa").splitlines() if l.startswith("XSB "))
    other = line.replace("XSB S OUT ST", "XSB2 S OUT SA", 1)
    text = committed("csa").replace(line, line + "\n" + other)
    with pytest.raises(loop.NetlistError, match="not in parallel"):
        servo.find_servo(loop.parse_netlist(text, "csa").cell)


def test_missing_sense_fails():
    line = next(l for l in committed("csa").splitlines() if l.startswith("XSB "))
    with pytest.raises(loop.NetlistError, match="no sense device"):
        servo.find_servo(loop.parse_netlist(committed("csa").replace(line, ""), "csa").cell)


def test_broken_sink_stack_fails():
    text = committed("csa").replace("XSK_3 SK_2 S SK_3", "XSK_3 SK_2 S NOWHERE")
    with pytest.raises(loop.NetlistError, match="sink stack breaks"):
        servo.find_servo(loop.parse_netlist(text, "csa").cell)


def test_missing_storage_fails():
    text = "\n".join(line for line in committed("csa").splitlines() if not line.startswith("XCS"))
    with pytest.raises(loop.NetlistError, match="no cap_cmim"):
        servo.find_servo(loop.parse_netlist(text, "csa").cell)


# THE NOISE BENCH'S LEAKAGE RISE

PRINTED = {"enc_e": 470.0, "enc_e_leak": 490.0, "servo_na": 0.15, "servo_na_leak": 10.1,
           "c_t_pf_leak": 5.7, "c_f_pf_leak": 0.5}


def test_rise_against_hand_value():
    figures = noise.leakage_rise(PRINTED, 27.0)
    assert figures["enc_rise_e_leak"] == pytest.approx(math.sqrt(490.0 ** 2 - 470.0 ** 2))
    assert figures["enc_rise_ratio_leak"] == pytest.approx(figures["enc_rise_e_leak"] / figures["enc_rise_hand_e_leak"])


def test_rise_hand_value_grows_with_the_servo_current():
    more = dict(PRINTED, servo_na_leak=20.1)
    assert noise.leakage_rise(more, 27.0)["enc_rise_hand_e_leak"] > noise.leakage_rise(PRINTED, 27.0)["enc_rise_hand_e_leak"]


@pytest.mark.parametrize("change", [
    {"enc_e_leak": 470.0},                 # no rise
    {"enc_e_leak": 460.0},                 # a fall, the passes in the wrong order
])
def test_rise_that_is_not_a_rise_fails(change):
    with pytest.raises(BenchError, match="not above"):
        noise.leakage_rise(dict(PRINTED, **change), 27.0)


@pytest.mark.parametrize("name", ["enc_e_leak", "servo_na_leak", "c_t_pf_leak"])
def test_missing_leakage_figure_fails(name):
    printed = {k: v for k, v in PRINTED.items() if k != name}
    with pytest.raises(BenchError, match=name):
        noise.leakage_rise(printed, 27.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "12e-"])
def test_garbled_leakage_figure_fails(value):
    with pytest.raises(BenchError, match="servo_na_leak"):
        noise.leakage_rise(dict(PRINTED, servo_na_leak=value), 27.0)


# THE LOOP BENCH WITH AND WITHOUT THE SERVO (R10)

SERVO_ROLES = ("XTN ", "XTD ", "XST_", "XSA ", "XSB ", "XSLA", "XSLB", "XSK_", "XSX ", "XCS")
AGREEMENT_DB = 0.5


def without_servo(netlist):
    kept = [line for line in netlist.splitlines() if not line.startswith(SERVO_ROLES)]
    assert len(kept) < len(netlist.splitlines()) - 100, "the servo's lines were not found"
    return "\n".join(kept) + "\n"


def loop_gain(tmp_path, name, netlist, spice_init, header_text):
    from command_bench import run_bench
    from wheelwright_cells.benches import loop
    code, stdout, stderr = run_bench(loop, tmp_path / name, netlist, "csa", spice_init, header_text)
    assert code == 0, stderr
    return read_figures(stdout, ["gain_db"])["gain_db"]


def test_loop_gain_with_and_without_the_servo_at_one_operating_point(tmp_path, spice_init, models, servo_point):
    # Taken out, the servo leaves M_in's gate current to the reset device, which moves OUT by a few mV,
    # and the gain follows OUT's level. A bench current of the sink's own DC current out of IN restores
    # the operating point, so the two readings differ by the servo's loop alone.
    from command_bench import header
    text = header(models, irst="25n", resistors=True)
    with_servo = loop_gain(tmp_path, "with", committed("csa"), spice_init, text)
    sink = f"Isink_dc in 0 dc {servo_point['sink_na_0']:.6g}n\n"
    matched = loop_gain(tmp_path, "without", without_servo(committed("csa")), spice_init, text + sink)
    assert abs(with_servo - matched) < AGREEMENT_DB, (with_servo, matched)
