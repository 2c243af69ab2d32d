"""The sizing of the telescopic OTA: its rules, its worst-corner picks, its equations and one device."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from russet import spice
from russet.measure.benchread import read_figures
from russet.sizing import gmid
from russet.sizing import telescopic as sizing
from russet.sizing.telescopic import Choices, Corner, CornerResult, SizingError

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"


@pytest.fixture(scope="module")
def tables():
    return gmid.load(KIT)


@pytest.fixture(scope="module")
def sized(tables):
    corners, rows = sizing.read_spec()
    result = sizing.design(tables)
    return result, sizing.evaluate_all(tables, result, corners), rows


# Rules, each on a case just past its limit and just inside it

def passing(name="tt_27c_1v20", vdd=1.2, temp=27):
    """A corner result whose every figure sits well inside the rules."""
    figures = {
        "total_current_ua": 280.0, "pair_gm_id": 22.0, "gm1_ms": 2.4, "ugbw_mhz": 160.0,
        "aux_n_f_unity": 200e6, "aux_p_f_unity": 200e6, "aux_n_node_pole": 1.5e9, "aux_p_node_pole": 1.5e9,
        "aux_n_range_low": 0.15, "aux_n_range_high": 0.95, "aux_p_range_low": 0.15, "aux_p_range_high": 0.95,
        "leak_shift_mv": 0.01, "cm_pm_deg": 80.0, "reference_pm_deg": 70.0,
    }
    nodes = {"vgn": 0.7, "vgn_high": 0.7, "vgn_low": 0.7, "vgp": 0.4, "vgp_high": 0.4, "vgp_low": 0.4,
             "iref": 0.6, "vcmi": 0.5}
    process = name.split("_")[0]
    return CornerResult(Corner(name, process, vdd, temp), nodes, {}, figures)


def results(**changes):
    """The three corners that the rules need, with figures of one corner changed."""
    corners = {"ff_85c_1v32": passing("ff_85c_1v32", 1.32, 85),
               "ss_85c_1v08": passing("ss_85c_1v08", 1.08, 85),
               "tt_27c_1v20": passing()}
    for key, value in changes.items():
        corner, figure = key.split("__")
        target = corners[corner].nodes if figure in corners[corner].nodes else corners[corner].figures
        target[figure] = value
    return corners


def errors(choices=None, **changes):
    return sizing.rule_errors(choices or Choices(), results(**changes))


def test_a_design_inside_every_rule_passes():
    assert errors() == []
    sizing.check(Choices(), results())


@pytest.mark.parametrize("total, broken", [(296.01, True), (295.99, False)])
def test_the_current_budget_closes_at_296_ua_at_ff_85c_1v32(total, broken):
    found = errors(ff_85c_1v32__total_current_ua=total)
    assert bool(found) == broken
    if broken:
        assert "total current of 296.0 uA at ff_85c_1v32 is above 296 uA" in found[0]
        with pytest.raises(SizingError, match="total current"):
            sizing.check(Choices(), results(ff_85c_1v32__total_current_ua=total))


def test_the_current_budget_is_read_at_ff_85c_1v32_only():
    assert errors(tt_27c_1v20__total_current_ua=299.0) == []


@pytest.mark.parametrize("corner", ["ss_85c_1v08", "ff_85c_1v32"])
@pytest.mark.parametrize("gm_id, broken", [(19.99, True), (20.01, False)])
def test_the_pair_keeps_gm_id_of_20_at_every_85c_corner(corner, gm_id, broken):
    found = errors(**{f"{corner}__pair_gm_id": gm_id})
    assert bool(found) == broken
    if broken:
        assert f"pair gm/Id of 19.99 at {corner} is below 20" in found[0]


@pytest.mark.parametrize("corner", ["ss_85c_1v08", "ff_85c_1v32"])
@pytest.mark.parametrize("gm1, broken", [(2.199, True), (2.201, False)])
def test_gm1_holds_2_2_ms_at_every_85c_corner(corner, gm1, broken):
    found = errors(**{f"{corner}__gm1_ms": gm1})
    assert bool(found) == broken
    if broken:
        assert f"gm1 of 2.199 mS at {corner} is below 2.2 mS" in found[0]


def test_gm1_is_not_bound_at_27c():
    assert errors(tt_27c_1v20__gm1_ms=1.5, tt_27c_1v20__pair_gm_id=15.0) == []


@pytest.mark.parametrize("vcm, broken", [(0.499, True), (0.501, False), (0.599, False), (0.601, True)])
def test_vcm_lies_from_0_5_v_to_0_6_v(vcm, broken):
    found = errors(Choices(vcm=vcm))
    assert bool(found) == broken
    if broken:
        assert f"vcm of {vcm} V is outside 0.5 V to 0.6 V" in found[0]


@pytest.mark.parametrize("length, broken", [(0.13, False), (0.3, False), (0.31, True), (0.12, True)])
def test_the_pmos_cascode_length_lies_from_0_13_um_to_0_3_um(length, broken):
    found = errors(Choices(pmos_cascode_length=length))
    assert bool(found) == broken


@pytest.mark.parametrize("length, broken", [(0.29, True), (0.3, False), (0.5, False)])
def test_the_nmos_cascode_length_is_at_least_0_3_um(length, broken):
    found = errors(Choices(nmos_cascode_length=length))
    assert bool(found) == broken
    if broken:
        assert "NMOS cascode L of 0.29 um is below 0.3 um" in found[0]


@pytest.mark.parametrize("side, gate", [("n", "vgn"), ("p", "vgp")])
@pytest.mark.parametrize("edge, spare, broken", [
    ("high", 0.049, True), ("high", 0.051, False), ("low", 0.049, True), ("low", 0.051, False)])
def test_each_cascode_gate_keeps_50_mv_inside_its_amplifier_range_at_1v08(side, gate, edge, spare, broken):
    range_low, range_high = 0.15, 0.95
    value = range_high - spare if edge == "high" else range_low + spare
    found = errors(**{f"ss_85c_1v08__{gate}": value})
    assert bool(found) == broken
    if broken:
        assert f"cascode gate {gate} at {value:.3f} V at ss_85c_1v08 is not 50 mV inside" in found[0]


@pytest.mark.parametrize("key", ["vgn_high", "vgn_low", "vgp_high", "vgp_low"])
def test_the_gates_at_the_swing_edges_are_checked_too(key):
    assert errors(**{f"ss_85c_1v08__{key}": 0.94}) != []
    assert errors(**{f"ss_85c_1v08__{key}": 0.5}) == []


def test_the_gate_range_is_not_bound_above_1v08():
    assert errors(ff_85c_1v32__vgn=0.94) == []


@pytest.mark.parametrize("side", ["n", "p"])
@pytest.mark.parametrize("factor, broken", [(0.999, True), (1.001, False)])
def test_f_aux_stays_above_0_8_times_ugbw_at_every_corner(side, factor, broken):
    found = errors(**{f"tt_27c_1v20__aux_{side}_f_unity": 0.8 * 160e6 * factor})
    assert bool(found) == broken
    if broken:
        assert "is not above 0.8 x ugbw = 128.0 MHz" in found[0]


@pytest.mark.parametrize("side", ["n", "p"])
@pytest.mark.parametrize("factor, broken", [(1.001, True), (0.999, False)])
def test_f_aux_stays_below_0_4_times_its_node_pole_at_every_corner(side, factor, broken):
    found = errors(**{f"ff_85c_1v32__aux_{side}_f_unity": 0.4 * 1.5e9 * factor})
    assert bool(found) == broken
    if broken:
        assert "is not below 0.4 x the" in found[0]


@pytest.mark.parametrize("side", ["n", "p"])
@pytest.mark.parametrize("unity", [100e6, 124e6, 150e6])
def test_a_closed_f_aux_window_refuses_every_f_aux(side, unity):
    # 0.4 x a 300 MHz node pole is 120 MHz, under 0.8 x ugbw = 128 MHz
    changes = {f"tt_27c_1v20__aux_{side}_node_pole": 300e6, f"tt_27c_1v20__aux_{side}_f_unity": unity}
    found = errors(**changes)
    assert found and all("f_aux of the" in line for line in found)
    with pytest.raises(SizingError, match="f_aux of the"):
        sizing.check(Choices(), results(**changes))


@pytest.mark.parametrize("shift, broken", [(5.001, True), (4.999, False)])
def test_the_leakage_shift_stays_under_5_mv_at_ff_85c_1v32(shift, broken):
    found = errors(ff_85c_1v32__leak_shift_mv=shift)
    assert bool(found) == broken
    if broken:
        assert "CMFB shift from gate leakage of 5.001 mV at ff_85c_1v32 is not under 5 mV" in found[0]


@pytest.mark.parametrize("corner", ["tt_27c_1v20", "ss_85c_1v08"])
@pytest.mark.parametrize("margin, broken", [(59.99, True), (60.01, False)])
def test_the_cmfb_loop_keeps_60_degrees_at_every_corner(corner, margin, broken):
    found = errors(**{f"{corner}__cm_pm_deg": margin})
    assert bool(found) == broken
    if broken:
        assert f"CMFB loop margin of 59.99 deg at {corner} is below 60 deg" in found[0]
        with pytest.raises(SizingError, match="CMFB loop margin"):
            sizing.check(Choices(), results(**{f"{corner}__cm_pm_deg": margin}))


@pytest.mark.parametrize("corner", ["tt_27c_1v20", "ff_85c_1v32"])
@pytest.mark.parametrize("margin, broken", [(49.99, True), (50.01, False)])
def test_the_reference_loop_keeps_50_degrees_at_every_corner(corner, margin, broken):
    found = errors(**{f"{corner}__reference_pm_deg": margin})
    assert bool(found) == broken
    if broken:
        assert f"reference loop margin of 49.99 deg at {corner} is below 50 deg" in found[0]


@pytest.mark.parametrize("corner", ["ss_85c_1v08", "ff_85c_1v32"])
@pytest.mark.parametrize("iref, broken", [(0.751, True), (0.749, False)])
def test_the_start_up_follower_stays_off_at_every_corner(corner, iref, broken):
    found = errors(**{f"{corner}__iref": iref})
    assert bool(found) == broken
    if broken:
        assert f"iref lies 251 mV above vcmi at {corner}, more than 250 mV" in found[0]


def test_a_start_up_drive_that_is_not_a_number_is_refused():
    assert "iref lies nan mV above vcmi" in errors(tt_27c_1v20__vcmi=math.nan)[0]


def test_a_corner_without_iref_cannot_pass_the_start_up_rule():
    corners = results()
    del corners["tt_27c_1v20"].nodes["iref"]
    with pytest.raises(KeyError, match="iref"):
        sizing.rule_errors(Choices(), corners)


def test_a_reference_margin_that_is_not_a_number_is_refused():
    assert "reference loop margin of nan deg" in errors(tt_27c_1v20__reference_pm_deg=math.nan)[0]


def test_the_reference_crossover_against_a_hand_calculation():
    # an integrator of 20 MHz behind a pole at 100 MHz crosses where f sqrt(1 + (f / 100 MHz)^2) = 20 MHz
    crossover = sizing.reference_crossover(lambda f: 20e6 / (1j * f) / (1 + 1j * f / 100e6))
    assert crossover == pytest.approx(19.63e6, rel=1e-3)


def test_a_reference_loop_that_never_reaches_unity_is_refused():
    with pytest.raises(SizingError, match="never crosses unity"):
        sizing.reference_crossover(lambda f: 0.5 / (1 + 1j * f / 1e6))


def test_the_damping_branch_raises_the_reference_margin(tables, sized):
    result, results, _ = sized
    damped = sizing.reference_loop_figures(tables, result, "tt_27c")
    bare = dict(result.devices)
    bare["CB"] = replace(bare["CB"], value=1e-3)
    undamped = sizing.reference_loop_figures(tables, replace(result, devices=bare), "tt_27c")
    assert damped["margin_deg"] > undamped["margin_deg"] + 30
    assert results["tt_27c_1v20"].figures["reference_pm_deg"] == pytest.approx(damped["margin_deg"])


def test_a_cmfb_margin_that_is_not_a_number_is_refused():
    assert "CMFB loop margin of nan deg" in errors(tt_27c_1v20__cm_pm_deg=math.nan)[0]


@pytest.mark.parametrize("missing, message", [
    ("ff_85c_1v32", "ff_85c_1v32, where the current budget closes, was not evaluated"),
    ("ss_85c_1v08", "no 1.08 V corner was evaluated"),
])
def test_a_rule_that_cannot_be_read_fails(missing, message):
    corners = results()
    del corners[missing]
    assert message in "\n".join(sizing.rule_errors(Choices(), corners))


def test_no_85c_corner_fails():
    corners = {"tt_27c_1v20": passing(), "ss_27c_1v08": passing("ss_27c_1v08", 1.08, 27)}
    assert "no 85 C corner was evaluated" in sizing.rule_errors(Choices(), corners)


def test_every_broken_rule_is_named_at_once():
    found = errors(Choices(vcm=0.45), ff_85c_1v32__total_current_ua=297, ss_85c_1v08__gm1_ms=2.0)
    assert len(found) == 3
    with pytest.raises(SizingError) as error:
        sizing.check(Choices(vcm=0.45), results(ff_85c_1v32__total_current_ua=297, ss_85c_1v08__gm1_ms=2.0))
    assert str(error.value).count("\n  ") == 3


# Worst corners and the weaker half, in both orders

@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_the_worst_corner_in_either_order(order):
    values = {"a": 61.0, "b": 63.0}
    ordered = {name: values[name] for name in order}
    assert sizing.worst(ordered) == (61.0, "a")
    assert sizing.worst(ordered, max) == (63.0, "b")


def test_a_tie_goes_to_the_first_corner_and_no_corner_fails():
    assert sizing.worst({"b": 1.0, "a": 1.0}) == (1.0, "b")
    with pytest.raises(SizingError, match="no corners"):
        sizing.worst({})


@pytest.mark.parametrize("first, second", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_the_weaker_half_sets_the_differential_gain(first, second):
    assert sizing.harmonic(first, second) == pytest.approx(1500.0)


@pytest.mark.parametrize("rising, falling", [(3000.0, 1000.0), (1000.0, 3000.0)])
def test_the_edge_gain_takes_the_weaker_half_on_either_side(rising, falling):
    point = passing()
    point.half_gain = lambda offset: rising if offset > 0 else falling
    assert sizing.edge_gain_db(point) == pytest.approx(20 * math.log10(1500.0))


def test_a_half_without_gain_fails():
    with pytest.raises(SizingError, match="above zero"):
        sizing.harmonic(0.0, 1000.0)


@pytest.mark.parametrize("weak", ["rising", "falling"])
def test_the_swing_ends_where_the_weaker_half_pulls_the_gain_under_60_db(weak):
    # one half loses gain linearly with its offset, the other stays at 3000
    def half(offset):
        moving = offset > 0 if weak == "rising" else offset < 0
        return 3000.0 - 8000.0 * abs(offset) if moving else 3000.0
    point = passing()
    point.half_gain = half
    # 2 a 3000 / (a + 3000) = 1000 at a = 600, that is at an offset of 0.3 V; 0.5 V of headroom is asked
    assert sizing.swing(point, most=0.5) == pytest.approx(4 * 0.3, abs=4 * 0.005)


def test_the_swing_ends_where_a_device_leaves_the_tables():
    def half(offset):
        if abs(offset) > 0.1:
            raise SizingError("M3: below the tables' 0.1 V")
        return 3000.0
    point = passing()
    point.half_gain = half
    assert sizing.swing(point) == pytest.approx(0.4)


# The CMFB loop: the lower of its two runs, in both orders

WITH, WITHOUT = sizing.CM_CASES


@pytest.mark.parametrize("with_network, without_network, lower", [
    (62.0, 55.0, (55.0, WITHOUT)), (55.0, 62.0, (55.0, WITH))])
@pytest.mark.parametrize("first", [WITH, WITHOUT])
def test_the_cmfb_margin_is_the_lower_of_the_two_runs(with_network, without_network, lower, first):
    margins = {WITH: with_network, WITHOUT: without_network}
    ordered = {first: margins[first]} | margins
    assert sizing.lower_cm_margin(ordered) == lower


@pytest.mark.parametrize("margins, message", [
    ({WITH: 70.0}, "needs the two runs"),
    ({WITH: 70.0, WITHOUT: 65.0, "third": 50.0}, "needs the two runs"),
    ({WITH: 70.0, WITHOUT: math.nan}, "not a number"),
    ({WITH: "70", WITHOUT: 65.0}, "not a number"),
])
def test_a_missing_or_garbled_cmfb_run_is_refused(margins, message):
    with pytest.raises(SizingError, match=message):
        sizing.lower_cm_margin(margins)


def test_the_cmfb_margin_against_a_hand_calculation():
    # divider 300 / (300 + 200) = 0.6, load 60 fF + 300 fF in series with 200 fF = 180 fF,
    # unity 1 mS 0.6 / (2 pi 180 fF) = 530.5 MHz; with the pole at 2 GHz the gain crosses 0 dB where
    # f^2 (1 + f^2 / fp^2) = unity^2, at 513.8 MHz, and the margin is 90 - atan(513.8 / 2000) = 75.59 deg
    margin, crossover = sizing.cm_loop_margin(1e-3, 300e-15, 200e-15, 60e-15, 2e9)
    assert crossover == pytest.approx(513.8e6, rel=1e-3)
    assert margin == pytest.approx(75.59, abs=0.01)


def test_a_lighter_output_load_lowers_the_cmfb_margin():
    heavy, _ = sizing.cm_loop_margin(1e-3, 300e-15, 200e-15, 250e-15, 2e9)
    light, _ = sizing.cm_loop_margin(1e-3, 300e-15, 200e-15, 60e-15, 2e9)
    assert light < heavy


@pytest.mark.parametrize("gm, control, message", [
    (0.0, 200e-15, "never crosses 0 dB"), (1e-3, -1e-15, "control must be"), (1e-3, math.nan, "control must be")])
def test_a_cmfb_loop_without_gain_or_with_a_garbled_capacitance_is_refused(gm, control, message):
    with pytest.raises(SizingError, match=message):
        sizing.cm_loop_margin(gm, 300e-15, control, 60e-15, 2e9)


def test_a_capacitor_on_cmfb_raises_the_cmfb_margin(tables, sized):
    result, corners, _ = sized
    corner = corners["tt_27c_1v20"].corner
    loaded = replace(result, devices=dict(result.devices))
    loaded.add(sizing.Device("CM", "cap_cmim", {"p": "cmfb", "n": "vdd"}, "CMFB loop capacitor",
                             fingers=2, finger_width=7.0, value=149.2))
    sources = {"cgg_wl": 0.0}
    assert sizing._cmfb_capacitance(loaded, sources) == pytest.approx(sizing._cmfb_capacitance(result, sources) + 149.2)
    before = sizing.evaluate(tables, result, corner).figures["cm_pm_deg"]
    after = sizing.evaluate(tables, loaded, corner).figures["cm_pm_deg"]
    assert after > before + 1


# Settling and yield against a hand calculation

def test_a_step_that_does_not_slew_settles_in_ln_1000_time_constants():
    # tau = 2 ns, and a slew rate so high that the step stays linear: 2 ns ln(1000) = 13.816 ns
    assert sizing.settling_time(2e-9, 0.5, 1e12) == pytest.approx(13.8155e-9, rel=1e-4)


def test_a_step_that_slews_adds_its_slewing_time():
    # at 0.1 V/ns and tau = 2 ns the output slews down to an error of 0.2 V, for 3 ns, then settles
    # from 0.2 V to 0.5 mV in 2 ns ln(400) = 11.983 ns
    assert sizing.settling_time(2e-9, 0.5, 1e8) == pytest.approx(14.983e-9, rel=1e-4)


@pytest.mark.parametrize("step", [0.1999, 0.2001])
def test_the_slewing_part_starts_where_the_linear_range_ends(step):
    one_pole = 2e-9 * math.log(1000)
    assert sizing.settling_time(2e-9, step, 1e8) == pytest.approx(one_pole, rel=1e-3)


@pytest.mark.parametrize("tau, step, slew, accuracy, message", [
    (0.0, 0.5, 1e8, 1e-3, "tau must be"), (math.nan, 0.5, 1e8, 1e-3, "tau must be"),
    (2e-9, 0.5, -1e8, 1e-3, "slew_rate must be"), (2e-9, 0.5, 1e8, 1.0, "accuracy must be below 1")])
def test_a_garbled_settling_input_is_refused(tau, step, slew, accuracy, message):
    with pytest.raises(SizingError, match=message):
        sizing.settling_time(tau, step, slew, accuracy)


def test_the_offset_yield_against_a_hand_calculation():
    # sigma 2 mV puts 6 mV at three sigma: P(|x| <= 3 sigma) = erf(3 / sqrt 2) = 0.99730
    assert sizing.offset_yield(2.0) == pytest.approx(0.99730, abs=1e-5)
    # a mean at the bound leaves half of the samples inside
    assert sizing.offset_yield(2.0, mean_mv=6.0) == pytest.approx(0.5, abs=1e-6)
    assert sizing.offset_yield(2.0, mean_mv=-6.0) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("sigma, mean", [(0.0, 0.0), (-1.0, 0.0), (math.nan, 0.0), (2.0, math.inf)])
def test_a_garbled_offset_spread_is_refused(sigma, mean):
    with pytest.raises(SizingError, match="must be a finite number"):
        sizing.offset_yield(sigma, mean)


YIELD_ROWS = {"ac.dc_gain_db": {"min": 60}, "cmfb.cm_error_mv": {"max": 20},
              "settle.settle_ns": {"max": 20, "stretch": True}}


@pytest.mark.parametrize("gain, error, passes", [
    (60.01, 19.99, True), (59.99, 19.99, False), (60.01, 20.01, False)])
def test_a_binding_row_that_misses_at_the_yield_corner_fails_every_sample(gain, error, passes):
    figures = {"a0_db": gain, "cm_error_mv": error, "settle_ns": 30.0}
    share, met = sizing.mc_yield(2.0, figures, YIELD_ROWS)
    assert share == pytest.approx(0.99730 if passes else 0.0, abs=1e-5)
    assert set(met) == {"ac.dc_gain_db", "cmfb.cm_error_mv"}


def test_a_binding_row_without_a_prediction_at_the_yield_corner_fails():
    with pytest.raises(SizingError, match="no prediction of cmfb.cm_error_mv"):
        sizing.mc_yield(2.0, {"a0_db": 65.0}, YIELD_ROWS)


def test_the_yield_runs_at_the_nominal_corner_at_1v08():
    corners, rows = sizing.read_spec()
    assert sizing.yield_corner(rows["yield.pass"], corners).name == "tt_27c_1v08"
    with pytest.raises(SizingError, match="not a corner of the limits"):
        sizing.yield_corner({"corners": ["tt_27c_1v20"]}, corners[1:])
    with pytest.raises(SizingError, match="names 0 corners"):
        sizing.yield_corner({}, corners)


# The quarter-circuit equations against a hand calculation

def test_a0_and_gb_against_a_hand_calculation():
    # G = 0.24m 0.15m / (1.5m 21) + 0.05m 0.13m / (1.3m 21) = 1.1429e-6 + 2.381e-7 = 1.381e-6 S
    a0 = sizing.quarter_circuit_gain(gm1=2.4e-3, go1=0.24e-3, gm3=1.5e-3, go3=0.15e-3, aux_n=20,
                                     go5=0.05e-3, gm7=1.3e-3, go7=0.13e-3, aux_p=20)
    assert a0 == pytest.approx(2.4e-3 / 1.381e-6, rel=1e-3)
    assert 20 * math.log10(a0) == pytest.approx(64.80, abs=0.01)
    # GB = 2.4 mS / (2 pi 2.35 pF) = 162.5 MHz
    assert sizing.unity_gain_frequency(2.4e-3, 2.35e-12) == pytest.approx(162.54e6, rel=1e-3)


def test_without_boost_the_gain_is_the_plain_telescopic_cascode():
    a0 = sizing.quarter_circuit_gain(1e-3, 0.1e-3, 1e-3, 0.1e-3, 0, 0.1e-3, 1e-3, 0.1e-3, 0)
    assert a0 == pytest.approx(50.0)


# The sized design

def test_the_sized_design_passes_its_rules(sized):
    result, corners, _ = sized
    sizing.check(result.choices, corners)
    assert len(corners) == 45


def test_every_transistor_has_fingers_of_at_most_10_um_on_its_nets(sized):
    result, _, _ = sized
    for device in result.devices.values():
        if device.kind in (sizing.NMOS, sizing.PMOS):
            assert 0.15 <= device.finger_width <= 10.0 and device.fingers >= 1, device.name
            assert set(device.nets) == {"d", "g", "s", "b"}, device.name


def test_the_tail_is_22_times_its_reference_finger_for_finger(sized):
    result, _, _ = sized
    tail, reference = result["M11"], result["MB1"]
    assert (tail.length, tail.finger_width) == (reference.length, reference.finger_width)
    assert tail.fingers == 22 * reference.fingers


def test_the_cheaper_auxiliary_style_is_taken(sized):
    result, _, _ = sized
    costs = result.aux_costs_ua
    assert result.aux_style == "fully_differential"
    assert costs["two_fully_differential"] < costs["four_single_ended"]


def test_a_share_of_the_sources_beyond_their_fingers_is_refused(tables):
    with pytest.raises(SizingError, match="1 to 44 can sit on cmfb, not 45"):
        sizing.design(tables, Choices(source_fingers_on_cmfb=45))


@pytest.mark.parametrize("copies, refused", [(0, True), (1, False)])
def test_the_refresh_reference_needs_a_copy_of_the_vbp_branch(tables, copies, refused):
    if refused:
        with pytest.raises(SizingError, match="at least one copy of the vbp branch, not 0"):
            sizing.design(tables, Choices(refresh_copies=copies))
    else:
        assert "MNBR1" in sizing.design(tables, Choices(refresh_copies=copies)).devices


def test_each_refresh_copy_repeats_the_vbp_branch_and_only_its_sink_gate_differs(sized):
    result, _, _ = sized
    for name in ("MPB", "MPCP", "MPCN", "MNC", "MNB"):
        original = result[name]
        copies = [result[f"{name}R{index}"] for index in range(1, result.choices.refresh_copies + 1)]
        assert all((copy.kind, copy.length, copy.fingers, copy.finger_width) ==
                   (original.kind, original.length, original.fingers, original.finger_width) for copy in copies)
        renamed = {"vbp": "vbr", "yr": "yrr", "nb": "nbr", "vbn": "vbg"}
        assert all(copy.nets == {end: renamed.get(net, net) for end, net in original.nets.items()} for copy in copies)
    assert result["SRN"].nets == {"d": "vbg", "g": "phi2", "s": "vbn", "b": "vss"}


def test_the_predictions_hold_the_cmfb_margin_the_settling_and_the_yield(tables, sized):
    result, corners, rows = sized
    table = {entry["row"]: entry for entry in sizing.predictions(tables, result, corners, rows)}
    assert table["loop.cm_pm_deg"]["min"] == 60 and table["loop.cm_pm_deg"]["case"] in sizing.CM_CASES
    assert table["settle.settle_ns"]["max"] == 20 and table["settle.settle_ns"]["stretch"]
    assert table["yield.pass"]["min"] == 0.95 and table["yield.pass"]["corner"] == "tt_27c_1v08"


@pytest.mark.parametrize("ohm, squares", [(140.1, 0.1 / 254), (254 + 140, 1.0), (139400.0, 139260 / 254)])
def test_a_resistor_takes_its_squares_after_both_heads(ohm, squares):
    assert sizing.resistor_squares(ohm) == pytest.approx(squares)


@pytest.mark.parametrize("ohm", [140.0, 139.9, 0.0])
def test_a_resistor_no_longer_than_its_heads_is_refused(ohm):
    with pytest.raises(SizingError, match="no longer than its heads of 140 Ohm"):
        sizing.resistor_squares(ohm)


def test_the_committed_design_file_is_what_make_sizing_writes(tmp_path):
    out = tmp_path / "telescopic_ota.yaml"
    assert sizing.main(["--out", str(out)]) == 0
    committed = ROOT / "design/telescopic_ota.yaml"
    assert out.read_text() == committed.read_text()
    assert committed.read_text().splitlines()[0].startswith("# Generated by russet/sizing/telescopic.py")


# Refused inputs

def test_the_kit_nokit_is_refused(tmp_path, capsys):
    with pytest.raises(ValueError, match="unknown process kit 'nokit'"):
        sizing.design(gmid.load("nokit"))
    assert sizing.main(["--kit", "nokit", "--out", str(tmp_path / "design.yaml")]) == 1
    assert "unknown process kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "design.yaml").exists()


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(SizingError, match="no limits file"):
        sizing.read_spec(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt_27c_1v20\"\nprocess = \"tt\"\ntemp = 27\n", "a corner without name, process, vdd"),
    ("[[corner]\nname = 1\n", "Expected"),
    ("kind = \"analog\"\n", "no corners"),
    ("[[corner]]\nname = \"xx_27c_1v20\"\nprocess = \"xx\"\nvdd = 1.2\ntemp = 27\n", "unknown corner"),
])
def test_a_garbled_limits_file_is_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        sizing.read_spec(path)


def test_a_device_below_the_tables_vds_is_refused(tables):
    with pytest.raises(SizingError, match="M3: Vds of 90 mV is below the tables' 0.1 V"):
        sizing.at_density(tables, sizing.NMOS, "tt_27c", 0.3, 0.09, 5.0, what="M3")


# One sized device against ngspice at its predicted bias

def simulate(tmp_path, device, values):
    values = dict(values, gate_low=values["gate"] - 1e-3, gate_high=values["gate"] + 1e-3)
    deck = spice.fill((ROOT / "tests/cases/sizing_point.cir").read_text(), values)
    return read_figures(spice.run(tmp_path, deck, "point.cir"), ["id_ua", "gm_us"])


@pytest.mark.parametrize("name", ["M3", "M1"])
def test_a_sized_device_carries_the_predicted_current_and_gm(tmp_path, tables, sized, name):
    result, corners, _ = sized
    point = corners["tt_27c_1v20"]
    device = result[name]
    half = point.currents["tail"] / 2
    nodes = point.nodes
    if name == "M3":
        source, drain, gate = nodes["x"], result.choices.vcm, nodes["vgn"]
    else:
        source, drain, gate = nodes["tail"], nodes["x"], nodes["vcmi"]
    predicted = sizing.at_density(tables, sizing.NMOS, "tt_27c", device.length, drain - source,
                                  half / device.width, vsb=source, what=name)
    assert predicted["vgs"] == pytest.approx(gate - source, abs=1e-3)

    figures = simulate(tmp_path, device, {
        "device": device.kind, "process": "tt", "temperature": 27, "width": f"{device.width:g}u",
        "length": f"{device.length:g}u", "fingers": device.fingers,
        "source": source, "bulk": 0.0, "drain": drain, "gate": gate})
    # within 25 %, which a factor of two in current or gm cannot pass
    assert figures["id_ua"] == pytest.approx(half, rel=0.25)
    assert figures["gm_us"] == pytest.approx(predicted["gm_id"] * half, rel=0.25)
