import pytest

from wheelwright_cells.blocks.csa import csa_sg13g2
from wheelwright_cells.design import sizing

POINT = {"id": 25e-6, "gm": 0.5e-3, "gds": 5e-6, "vds": 0.200, "vdsat": 0.120}


def points(**margins_mv):
    return {role: dict(POINT, vds=POINT["vdsat"] + mv / 1000) for role, mv in margins_mv.items()}


def test_margin_just_under_the_limit_fails():
    errors = sizing.margin_errors("tt", points(CASN=49))
    assert len(errors) == 1 and "CASN has 49 mV" in errors[0]


def test_margin_just_over_the_limit_passes():
    assert sizing.margin_errors("tt", points(CASN=51)) == []


def test_every_short_device_is_named_in_both_orders():
    for order in (dict(SRCP=40, CASP=60), dict(CASP=60, SRCP=40)):
        errors = sizing.margin_errors("fast-hot", points(**order))
        assert len(errors) == 1 and "SRCP" in errors[0]


def test_triode_reset_is_not_held_to_the_margin():
    assert sizing.margin_errors("tt", points(RST=-100)) == []


def test_long_reset_at_100_megaohm_is_rejected():
    # L = 40 um with R_F = 100 MOhm: R_F outside 20 to 50 MOhm, tau_F outside 10 to 25 us, W/L under 0.1
    errors = sizing.reset_errors("tt", 1.0, 40.0, 100e6, 100e6 * 0.5e-12, 0.5e-6, slow=False)
    assert any("R_F = 100.0 MOhm" in e for e in errors)
    assert any("W/L" in e for e in errors)
    assert any("tau_F" in e for e in errors)


def test_reset_in_range_passes():
    assert sizing.reset_errors("ss", 2.0, 10.0, 34e6, 17e-6, 1.1e-6, slow=True) == []


@pytest.mark.parametrize("resistance, tau, current, slow, word", [
    (19.9e6, 15e-6, 1e-6, False, "R_F"),
    (50.1e6, 15e-6, 1e-6, False, "R_F"),
    (30e6, 9.9e-6, 1e-6, False, "tau_F"),
    (30e6, 25.1e-6, 1e-6, False, "tau_F"),
    (30e6, 15e-6, 0.29e-6, True, "start-up current"),
])
def test_reset_just_past_each_limit(resistance, tau, current, slow, word):
    errors = sizing.reset_errors("ss", 2.0, 10.0, resistance, tau, current, slow)
    assert len(errors) == 1 and word in errors[0]


def test_start_time_against_hand_calculation():
    # 6 pF from 0.3 V to 0.76 V at 1 uA is 2.76 us, and the tail adds 0.8 x 17 us.
    assert sizing.start_time(6e-12, 0.76, 1e-6, 17e-6) == pytest.approx(2.76e-6 + 13.6e-6)
    with pytest.raises(sizing.SizingError):
        sizing.start_time(6e-12, 0.76, 0.0, 17e-6)


def test_unit_capacitance_against_the_kit_value():
    assert sizing.unit_capacitance(6.4, "typ") == pytest.approx(62.464e-15)


def test_garbled_operating_point_fails():
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.parse("v(in) = 7.6e-01x\n")
    with pytest.raises(sizing.SizingError, match="lacks"):
        sizing.device_points({"v(in)": 0.76})


def test_input_prediction_against_an_operating_point(tmp_path, models, ngspice):
    # The gm and V_SG that the gm/ID table predicts for M_in hold to ngspice's own operating point of
    # the sized block at tt within 5 %.
    netlist = tmp_path / "csa.spice"
    block = csa_sg13g2()
    netlist.write_text(block.spice())
    condition = sizing.CONDITIONS[0]
    values = sizing.parse(sizing.run(tmp_path / "op", sizing.deck(netlist, condition, False), models))
    point = sizing.device_points(values)["MIN"]
    table = sizing.gmid.tables(corners=[("tt", 27.0)], lengths=(0.5,), root=tmp_path / "gmid")[("p", "tt", 27.0)]
    m_in = block.device("MIN").mos
    predicted = sizing.predict_input(table, point["id"], m_in.width_nm * m_in.fingers / 1000, 0.5)
    assert predicted["gm"] == pytest.approx(point["gm"], rel=0.05)
    assert predicted["vgs"] == pytest.approx(condition.vdd - values["v(in)"], rel=0.05)


# PMOS LOAD AT THE FAST-HOT CROSSING (R12)

def load(srcp_vdsat, casp_vdsat):
    return {"SRCP": dict(POINT, vdsat=srcp_vdsat), "CASP": dict(POINT, vdsat=casp_vdsat)}


def test_load_room_just_under_fails():
    # the load needs (0.070 + 0.050) + (0.070 + 0.050) = 0.240 V
    errors = sizing.load_errors("fast-hot", 0.239, load(0.070, 0.070))
    assert len(errors) == 1 and "239 mV, under the 240 mV" in errors[0]


def test_load_room_just_over_passes():
    assert sizing.load_errors("fast-hot", 0.241, load(0.070, 0.070)) == []


def test_load_room_counts_both_devices_in_either_order():
    for vdsat in ((0.060, 0.090), (0.090, 0.060)):
        assert sizing.load_room(0.250, load(*vdsat)) == pytest.approx(0.000)
        assert sizing.load_errors("fast-hot", 0.249, load(*vdsat)) != []


def test_load_room_without_a_load_device_fails():
    with pytest.raises(KeyError):
        sizing.load_room(0.3, {"SRCP": POINT})


# SERIES STACKS IN THE OPERATING POINT
def stack_values(members_vds):
    values = {}
    block = csa_sg13g2()
    for device in block.devices:
        keys = sizing.member_keys(block, device)
        for k, key in enumerate(keys):
            vds = members_vds[k] if device.role == "SK" else 0.3
            values.update({f"{key}[ids]": 1e-8, f"{key}[gm]": 2e-7, f"{key}[gds]": 1e-9,
                           f"{key}[vds]": vds, f"{key}[vdss]": 0.1 if k == 0 else 0.05})
    return values


def test_stack_counts_its_whole_drop_against_its_top_members_saturation():
    point = sizing.device_points(stack_values([0.30, 0.03, 0.02, 0.01]))["SK"]
    assert point["vds"] == pytest.approx(0.36) and point["vdsat"] == pytest.approx(0.1)


def test_stack_missing_a_member_fails():
    values = stack_values([0.30, 0.03, 0.02, 0.01])
    del values["@n.xdut.xsk_3.nsg13_lv_nmos[vds]"]
    with pytest.raises(sizing.SizingError, match="xsk_3"):
        sizing.device_points(values)


# IRST TUNING
def sweep(*rows):
    """(IRST in nA, R_F in MOhm, V(IRST)) to the units of the sweep."""
    return [(current * 1e-9, resistance * 1e6, pin) for current, resistance, pin in rows]


def test_tuning_interpolates_on_log_scales():
    # R_F = 900 MOhm nA / IRST crosses 30 MOhm at exactly 30 nA
    points = sweep((20, 45, 0.3), (40, 22.5, 0.3))
    assert sizing.tuning_current(points) == pytest.approx(30e-9)


def test_tuning_takes_the_least_crossing_in_either_order():
    points = sweep((10, 60, 0.3), (20, 25, 0.3), (30, 35, 0.3), (40, 20, 0.3))
    for order in (points, points[::-1]):
        assert 10e-9 < sizing.tuning_current(order) < 20e-9


def test_tuning_without_a_crossing_fails():
    with pytest.raises(sizing.SizingError, match="nowhere"):
        sizing.tuning_current(sweep((10, 60, 0.3), (20, 31, 0.3)))
    with pytest.raises(sizing.SizingError):
        sizing.tuning_current([])


def test_sink_limit_interpolates_where_the_pin_falls_to_its_compliance():
    points = sweep((50, 18, 0.12), (100, 9, 0.08))
    assert sizing.sink_limit(points) == pytest.approx(75e-9)


def test_sink_limit_takes_the_first_fall_in_either_order():
    points = sweep((50, 18, 0.12), (100, 9, 0.08), (150, 6, 0.11), (200, 5, 0.04))
    for order in (points, points[::-1]):
        assert sizing.sink_limit(order) == pytest.approx(75e-9)


def test_sink_limit_at_both_ends_of_the_sweep():
    assert sizing.sink_limit(sweep((50, 18, 0.12), (100, 9, 0.11))) is None
    assert sizing.sink_limit(sweep((50, 18, 0.09), (100, 9, 0.08))) == 0.0
    with pytest.raises(sizing.SizingError):
        sizing.sink_limit([])


@pytest.mark.parametrize("current, limit, resistance, failures", [
    (80.1e-9, 80e-9, 30e6, 1),
    (79.9e-9, 80e-9, 30e6, 0),
    (79.9e-9, None, 30e6, 0),
    (30e-9, 80e-9, 30.7e6, 1),
    (30e-9, 80e-9, 29.3e6, 1),
    (30e-9, 80e-9, 30.5e6, 0),
])
def test_tuned_current_against_the_pin_and_the_target(current, limit, resistance, failures):
    assert len(sizing.tuning_errors("slow-cold", current, limit, resistance)) == failures


@pytest.mark.parametrize("measured, failures", [(31.4e6, 0), (31.6e6, 1), (28.6e6, 0), (28.4e6, 1)])
def test_second_figure_of_the_reset_against_gds(measured, failures):
    assert len(sizing.check_errors("tt", 30e6, measured)) == failures


def write_sweep(path, header, *rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def test_reset_alone_from_a_drain_step(tmp_path):
    # 2 mV across 66.7 pA is 30 MOhm; the current leaves the drain source as the drain rises
    path = write_sweep(tmp_path / "check.txt", ("v-sweep", "i(vdrain)"),
                       ("0.743", "7.80e-11"), ("0.744", "4.45e-11"), ("0.745", "1.133333e-11"))
    assert sizing.check_resistance(path) == pytest.approx(30e6, rel=1e-4)


@pytest.mark.parametrize("rows, word", [
    ((("0.743", "7.8e-11"), ("0.744", "4.4e-1l"), ("0.745", "1.1e-11")), "not a number"),
    ((("0.743", "7.8e-11"), ("0.745", "1.1e-11")), "2 points"),
    ((("0.743", "7.8e-11"), ("0.744", "nan"), ("0.745", "1.1e-11")), "finite"),
    ((("0.743", "1.1e-11"), ("0.744", "4.4e-11"), ("0.745", "7.8e-11")), "conducts"),
])
def test_garbled_drain_step_fails(tmp_path, rows, word):
    path = write_sweep(tmp_path / "check.txt", ("v-sweep", "i(vdrain)"), *rows)
    with pytest.raises(sizing.SizingError, match=word):
        sizing.check_resistance(path)


def test_missing_or_misnamed_sweep_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="wrote no"):
        sizing.check_resistance(tmp_path / "check.txt")
    path = write_sweep(tmp_path / "other.txt", ("v-sweep", "i(vsource)"), ("0.743", "7.8e-11"))
    with pytest.raises(sizing.SizingError, match="header"):
        sizing.check_resistance(path)


def test_sweep_with_a_dead_reset_fails():
    columns = {"i-sweep": [2e-9, 4e-9], "gds": [2e-9, 0.0], "v(irst)": [0.5, 0.49]}
    with pytest.raises(sizing.SizingError, match="gds reads 0"):
        sizing.sweep_points(columns)


# LEAKAGE FLOOR OF THE SERVO
def test_servo_floor_just_under_ten_fails_and_just_over_passes():
    assert sizing.floor_errors("fast-hot", {"SLA": 9.99}) == [
        "fast-hot: SLA carries 10.0 times the off-state current of its own stack, under 10"]
    assert sizing.floor_errors("fast-hot", {"SLA": 10.01}) == []


def test_every_servo_stack_under_the_floor_is_named_in_both_orders():
    for ratios in ({"SK": 3.0, "SLA": 40.0}, {"SLA": 40.0, "SK": 3.0}):
        errors = sizing.floor_errors("ss", ratios)
        assert len(errors) == 1 and "SK carries 3.0" in errors[0]


def test_servo_stacks_join_the_series_members_from_the_drain_down():
    stacks = sizing.servo_stacks(csa_sg13g2())
    assert [device.role for device in stacks["SLA"]] == ["SLA1", "SLA2", "SLA3", "SLA4"]
    assert [device.role for device in stacks["SK"]] == ["SK"]
    assert "SINK" not in stacks and "SRCP" not in stacks


def test_floor_ratio_is_the_stack_current_over_its_off_current():
    block = csa_sg13g2()
    points = {device.role: {"id": 1e-9} for device in block.devices}
    off = {f"i(vd_{name.lower()})": -1e-11 for name in sizing.servo_stacks(block)}
    ratios = sizing.floor_ratios(block, points, off)
    assert ratios["SLB"] == pytest.approx(100)


def test_floor_ratio_without_an_off_current_fails():
    block = csa_sg13g2()
    points = {device.role: {"id": 1e-9} for device in block.devices}
    off = {f"i(vd_{name.lower()})": 1e-11 for name in sizing.servo_stacks(block)}
    del off["i(vd_sk)"]
    with pytest.raises(sizing.SizingError, match="lacks i\\(vd_sk\\)"):
        sizing.floor_ratios(block, points, off)
    off["i(vd_sk)"] = 0.0
    with pytest.raises(sizing.SizingError, match="off-state current of SK"):
        sizing.floor_ratios(block, points, off)


def test_off_deck_holds_each_gate_on_its_own_source():
    block = csa_sg13g2()
    values = {sizing.node_key(net): 0.3 for net in sizing.servo_nets(block)}
    text = sizing.off_deck(sizing.CONDITIONS[5], block, values)
    sink = [line for line in text.splitlines() if line.startswith("XOFFSK")]
    assert sink and all(line.split()[2] == "s_sk" for line in sink)
    assert "Vs_sk s_sk 0 0" in text


# RESET AT THE NOMINAL IRST
def test_nominal_start_up_is_judged_where_the_tuning_holds():
    slow_start = sizing.nominal_errors("ss", False, 2, 10, 54e6, 30e-6, 1.2e-6, 50.1e-6, True)
    assert slow_start == ["ss at nominal IRST: start-up takes 50.1 us, over 50 us"]
    weak = sizing.nominal_errors("ss", False, 2, 10, 54e6, 30e-6, 0.29e-6, 25e-6, True)
    assert weak == ["ss at nominal IRST: start-up current 0.29 uA is under 0.3 uA"]
    assert sizing.nominal_errors("ss", False, 2, 10, 54e6, 30e-6, 0.31e-6, 49.9e-6, True) == []


def test_nominal_reset_range_is_judged_only_where_the_tuning_misses():
    assert sizing.nominal_errors("ff", False, 2, 10, 17.9e6, 8.1e-6, 2e-6, 8e-6, False) == []
    errors = sizing.nominal_errors("ff", True, 2, 10, 17.9e6, 8.1e-6, 2e-6, 8e-6, False)
    assert len(errors) == 2 and "R_F = 17.9 MOhm" in errors[0] and "tau_F = 8.1 us" in errors[1]
