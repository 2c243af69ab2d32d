"""The benches' node sets against a fresh power-up run, the op bench, and the power-up comparison."""

import re

import pytest

from russet import nodeset
from russet.netlist import ota_netlist, read_design

REVIEW = "tests/cases/telescopic_ota_review.toml"
CONFIG = "signoff/telescopic_ota.toml"
PROBE_PORTS = ("vdd vss inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb_net cmfb_gate vbp "
               "vgn_aux_p vgn_gate_p vgn_aux_n vgn_gate_n vgp_aux_p vgp_gate_p vgp_aux_n vgp_gate_n")


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    return nodeset.all_outputs(folder=tmp_path_factory.mktemp("nodeset"))


def test_the_committed_node_sets_and_deck_are_what_the_generator_writes(generated):
    for name, text in generated.items():
        assert nodeset.OUTPUTS[name].read_text() == text, name


def settings(text):
    """Each .nodeset line as net and expression."""
    return dict(line.removeprefix(".nodeset v(").split(")=", 1) for line in text.splitlines()
                if line.startswith(".nodeset"))


def python(expression):
    """A node set's expression with its choice of state written as Python."""
    chosen = re.fullmatch(r"nodeset_start == (\d) \? (.*?) : \((.*)\)", expression)
    if not chosen:
        return expression
    state, value, rest = chosen.groups()
    return f"({value}) if nodeset_start == {state} else ({python(rest)})"


def at_vdd(expression, vdd, temp=27, start=0):
    names = {"vdd": vdd, "nodeset_temp": temp, "nodeset_start": start}
    return float(eval(python(expression.strip("{}")), names))


def test_every_net_of_the_block_has_a_node_set_and_the_probe_variant_the_same_values():
    block, probe = settings(nodeset.OUTPUTS["block"].read_text()), settings(nodeset.OUTPUTS["probe"].read_text())
    document = read_design()
    _, inner = nodeset._subcircuit(ota_netlist(document))
    assert {f"xota.{net}" for net in inner} <= set(block)
    assert block["cmfb"] == probe["cmfb"] == probe["cmfb_gate"]
    assert probe["vgn_aux_p"] == probe["vgn_gate_p"] == block["xota.vgn_p"]
    assert probe["vgp_gate_n"] == block["xota.vgp_n"]
    assert "xota.vgn_p" not in probe


def test_the_node_sets_agree_with_the_op_bench_at_the_nominal_corner(bench_figures):
    names = ["x_v", "y_v", "tail_v", "vcmi_v", "out_cm_v"]
    printed = bench_figures(CONFIG, "op", "tt_27c_1v20", names, "--schematic")
    block = {net: at_vdd(value, 1.2) for net, value in settings(nodeset.OUTPUTS["block"].read_text()).items()}
    expected = {"x_v": block["xota.xp"], "y_v": block["xota.yp"], "tail_v": block["xota.tail"],
                "vcmi_v": block["vcmi"], "out_cm_v": block["outp"]}
    for name in names:
        assert printed[name] == pytest.approx(expected[name], abs=1e-3), name


@pytest.mark.parametrize("vdd, temp", [(1.08, -40), (1.2, 27), (1.32, 85)])
def test_each_start_holds_cmfb_at_its_rail_and_drives_the_outputs_apart_from_balance(vdd, temp):
    block = settings(nodeset.OUTPUTS["block"].read_text())
    for start, rail in nodeset.STARTS.items():
        assert at_vdd(block["cmfb"], vdd, temp, start) == pytest.approx(rail * vdd, abs=2e-3)
    balance = at_vdd(block["outp"], vdd, temp)
    assert at_vdd(block["outp"], vdd, temp, 1) > balance + 0.2
    assert at_vdd(block["outp"], vdd, temp, 2) < balance - 0.2


def test_the_op_bench_reaches_the_power_up_state_from_its_node_set(bench_figures):
    figures = bench_figures(REVIEW, "power_up", "ss_m40c_1v08", ["power_up_max_mv", "power_up_late_mv",
                                                                  "power_up_nets"], "--schematic")
    nets = len(settings(nodeset.OUTPUTS["block"].read_text()))
    nodeset.check_power_up(figures, nets)


# The power-up comparison, just inside and just past each limit

GOOD = {"power_up_max_mv": 0.5, "power_up_late_mv": 0.01, "power_up_nets": 51}


@pytest.mark.parametrize("name, inside, past", [
    ("power_up_max_mv", nodeset.SAME_STATE_MV * 0.999, nodeset.SAME_STATE_MV * 1.001),
    ("power_up_late_mv", nodeset.SETTLED_V * 1e3 * 0.999, nodeset.SETTLED_V * 1e3 * 1.001),
])
def test_a_power_up_just_inside_each_limit_passes_and_just_past_it_fails(name, inside, past):
    nodeset.check_power_up(dict(GOOD, **{name: inside}), 51)
    with pytest.raises(ValueError, match="more than"):
        nodeset.check_power_up(dict(GOOD, **{name: past}), 51)


@pytest.mark.parametrize("figures", [
    {key: value for key, value in GOOD.items() if key != "power_up_max_mv"},
    dict(GOOD, power_up_late_mv="nan mV"),
    dict(GOOD, power_up_max_mv=float("nan")),
])
def test_a_missing_or_garbled_power_up_figure_fails(figures):
    with pytest.raises(ValueError):
        nodeset.check_power_up(figures, 51)


def test_a_power_up_over_other_nets_fails():
    with pytest.raises(ValueError, match="not the 52 of the node set"):
        nodeset.check_power_up(GOOD, 52)


# Reading the power-up run and writing the node sets

def test_an_unsettled_net_or_a_missing_value_is_refused():
    nets = ["outp", "xota.tail"]
    printed = "end_0 = 0.58\nlate_0 = 0.58\nend_1 = 0.1567\nlate_1 = {}\n"
    inside = 0.1567 - nodeset.SETTLED_V * 0.99
    assert nodeset.read_settled(printed.format(inside), nets) == {"outp": 0.58, "xota.tail": 0.1567}
    with pytest.raises(ValueError, match="xota.tail moved"):
        nodeset.read_settled(printed.format(0.1567 - nodeset.SETTLED_V * 1.01), nets)
    with pytest.raises(ValueError, match="no end value of xota.tail"):
        nodeset.read_settled("end_0 = 0.58\nlate_0 = 0.58\nend_1 = 0.1567\n", nets)
    with pytest.raises(ValueError, match="no end value of outp"):
        nodeset.read_settled("end_0 = 0.5x8\nlate_0 = 0.58\n", nets[:1])


def test_a_node_set_follows_the_supply_and_the_temperature_through_both_ends():
    values = {"a": (0.45, 0.40, 0.50, 0.45, 0.45), "b": (0.55, 0.60, 0.50, 0.6036, 0.5036),
              "c": (0.2, 0.2, 0.20001, 0.2, 0.2)}
    keys = [(1.2, 27), (1.08, 27), (1.32, 27), (1.2, -40), (1.2, 85)]
    by_condition = {key: {net: values[net][index] for net in values} for index, key in enumerate(keys)}
    assert nodeset._value(by_condition, "c") == "0.2000"
    for net, (_, low, high, cold, hot) in values.items():
        expression = nodeset._value(by_condition, net)
        assert "+ -" not in expression
        assert at_vdd(expression, 1.08) == pytest.approx(low, abs=1e-4)
        assert at_vdd(expression, 1.32) == pytest.approx(high, abs=1e-4)
        assert at_vdd(expression, 1.2, -40) == pytest.approx(cold, abs=1e-4)
        assert at_vdd(expression, 1.2, 85) == pytest.approx(hot, abs=1e-4)


def test_the_probe_variant_names_each_jumper_side_by_its_block_net():
    document = read_design()
    block = ota_netlist(document)
    probe = ota_netlist(document, "telescopic_ota_probe", probe=True)
    pairs = dict(nodeset.probe_nets(block, probe, document))
    assert pairs["cmfb"] == pairs["cmfb_gate"] == "cmfb"
    assert pairs["vgp_aux_n"] == pairs["vgp_gate_n"] == "xota.vgp_n"
    assert " ".join(nodeset._subcircuit(probe)[0]) == PROBE_PORTS
    with pytest.raises(ValueError, match="port vgx_aux_p has no net"):
        nodeset.probe_nets(block, probe.replace("vgn_aux_p", "vgx_aux_p"), document)


def test_a_netlist_without_a_subcircuit_is_refused():
    with pytest.raises(ValueError, match="no .subckt"):
        nodeset.block_nets("* nothing here\nR1 a b 1k\n")


def test_a_missing_design_file_leaves_the_node_sets_as_they_are(tmp_path, capsys):
    before = {name: path.read_text() for name, path in nodeset.OUTPUTS.items()}
    assert nodeset.main(["--design", str(tmp_path / "missing.yaml")]) == 2
    assert capsys.readouterr().err.count("\n") == 1
    assert {name: path.read_text() for name, path in nodeset.OUTPUTS.items()} == before


@pytest.mark.parametrize("bench", ["op", "ac", "swing", "offset", "settle", "cmfb", "loop", "boost", "yield"])
def test_every_bench_sets_its_node_sets_to_its_temperature_before_its_first_analysis(bench):
    lines = [line.strip() for line in (nodeset.ROOT / "benches" / f"{bench}.sp").read_text().splitlines()]
    assert {".include ota_nodeset.inc", ".include ota_probe_nodeset.inc"} & set(lines)
    control = [line for line in lines[lines.index(".control"):] if line and not line.startswith("*")]
    start = control.index(nodeset.TEMPERATURE_LINES[0])
    assert control[start:start + 2] == list(nodeset.TEMPERATURE_LINES)
    assert not [line for line in control[:start] if line.split()[0] in ("op", "dc", "ac", "tran", ".include")]
