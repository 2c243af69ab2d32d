"""The loop probe on loops known from a hand calculation, the picks of the loop and boost benches, the
probe variant against the block, and the sizing's loop predictions against the benches."""

import math
import re
from pathlib import Path

import pytest

from russet import spice
from russet.measure.benchread import FigureError, read_figures
from russet.sizing import gmid
from russet.sizing import telescopic as sizing
from russet.sizing.compare import (LOOP_TOLERANCES, ComparisonError, loop_predicted, misses,
                                   window_misses)

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CORNER = "tt_27c_1v20"
CONFIG = "signoff/telescopic_ota.toml"


# The probe on a two-pole loop: gm1 into R1 || C1, gm2 into the load R2 || C2, inverted back to gm1

GAIN, FIRST_POLE, LOAD_OHM = 1000.0, 1e6, 1e3


def two_pole_margin(second_pole):
    """The margin of A / ((1 + s / p1) (1 + s / p2)) from its crossover, found by bisection."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if GAIN / math.hypot(1, middle / FIRST_POLE) / math.hypot(1, middle / second_pole) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / FIRST_POLE) + math.atan(low / second_pole))


def loop_lines(suffix, second_pole, load_side, gain=GAIN):
    """One two-pole loop; load_side says whether the probe has the load R2 || C2 on its return side
    (between the load and gm1's input) or on its forward side (between gm2 and the load)."""
    c1 = 1 / (2 * math.pi * 1e6 * FIRST_POLE)
    c2 = 1 / (2 * math.pi * LOAD_OHM * second_pole)
    driven = f"b{suffix}" if load_side == "return" else f"g{suffix}"
    probe = (f"Xprobe{suffix} b{suffix} in{suffix} loop_probe" if load_side == "return"
             else f"Xprobe{suffix} g{suffix} b{suffix} loop_probe\nVsense{suffix} in{suffix} b{suffix} 0")
    return [
        f"G1{suffix} 0 a{suffix} in{suffix} 0 {gain * 1e-6:g}",
        f"R1{suffix} a{suffix} 0 1Meg",
        f"C1{suffix} a{suffix} 0 {c1:.6g}",
        f"G2{suffix} {driven} 0 a{suffix} 0 1m",
        f"R2{suffix} b{suffix} 0 {LOAD_OHM:g}",
        f"C2{suffix} b{suffix} 0 {c2:.6g}",
        probe,
    ]


def probe_deck(second_pole, load_side, mode, gain=GAIN):
    probes = {"single": ("xprobep", "xprobep", 1), "differential": ("xprobep", "xproben", -1),
              "common": ("xprobep", "xproben", 1)}[mode]
    lines = ["* two-pole loop under the loop probe", f".include {BENCHES / 'loop_probe.inc'}"]
    lines += loop_lines("p", second_pole, load_side, gain)
    if mode != "single":
        lines += loop_lines("n", second_pole, load_side, gain)
    lines += [".control", "set num_threads=1", f"set probe_p = {probes[0]}", f"set probe_n = {probes[1]}",
              f"set probe_sign = {probes[2]}", f".include {BENCHES / 'loop_probe_measure.inc'}",
              'echo "margin_deg = $&probe_margin"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("mode", ["single", "differential", "common"])
@pytest.mark.parametrize("load_side", ["return", "forward"])
@pytest.mark.parametrize("second_pole", [1.5e9, 400e6])
def test_the_probe_reads_a_two_pole_margin_within_1_degree(tmp_path, second_pole, load_side, mode):
    output = spice.run(tmp_path, probe_deck(second_pole, load_side, mode))
    margin = read_figures(output, ["margin_deg"])["margin_deg"]
    assert margin == pytest.approx(two_pole_margin(second_pole), abs=1.0)


def test_the_hand_margins_are_those_of_the_two_cases():
    assert two_pole_margin(1.5e9) == pytest.approx(60.07, abs=0.01)
    assert two_pole_margin(400e6) == pytest.approx(35.03, abs=0.01)


@pytest.mark.parametrize("gain", [0.5, 1e6])
def test_a_loop_that_never_crosses_0_db_gives_no_margin(tmp_path, gain):
    output = spice.run(tmp_path, probe_deck(1.5e9, "return", "single", gain=gain))
    log = (tmp_path / "deck.cir.out").read_text()
    assert "probe_crossover when probe_db=0 fall=last failed" in log
    assert "Error" in log
    with pytest.raises(FigureError):
        read_figures(output, ["margin_deg"])


# The lower of two and the lowest of four, as the benches write them

# ngspice returns an error code from a deck that simulates nothing, so each pick deck runs one op
RUN = ["V1 a 0 1", "R1 a 0 1", ".control", "op"]


def pick_lines(bench, vector, figure):
    lines = [line.strip() for line in (BENCHES / bench).read_text().splitlines()]
    start = next(index for index, line in enumerate(lines) if line.startswith(f"compose {vector} "))
    end = lines.index(f'echo "{figure} = $&{figure}"')
    return lines[start:end + 1]


def picked(tmp_path, bench, vector, figure, names, values):
    deck = ["* pick", *RUN, *(f'set {name} = "{value}"' for name, value in zip(names, values)),
            *pick_lines(bench, vector, figure), ".endc", ".end", ""]
    return read_figures(spice.run(tmp_path, "\n".join(deck)), [figure])[figure]


@pytest.mark.parametrize("network, bare", [(62.5, 48.0), (48.0, 62.5), (-12.0, 30.0), (30.0, -12.0)])
def test_cm_pm_deg_is_the_lower_of_the_two_runs(tmp_path, network, bare):
    value = picked(tmp_path, "loop.sp", "cm_margins", "cm_pm_deg", ["cm_network", "cm_bare"], [network, bare])
    assert value == min(network, bare)


@pytest.mark.parametrize("lowest", range(4))
def test_boost_pm_deg_is_the_lowest_of_the_four_loops(tmp_path, lowest):
    values = [71.0, 64.0, 83.0, 66.5]
    values[lowest] = 41.5
    value = picked(tmp_path, "boost.sp", "boost_margins", "boost_pm_deg", ["n_dm", "n_cm", "p_dm", "p_cm"], values)
    assert value == 41.5


def test_a_missing_margin_leaves_no_pick(tmp_path):
    deck = ["* pick", *RUN, 'set cm_network = "55"', *pick_lines("loop.sp", "cm_margins", "cm_pm_deg"),
            ".endc", ".end", ""]
    with pytest.raises(FigureError):
        read_figures(spice.run(tmp_path, "\n".join(deck)), ["cm_pm_deg"])


# The loop comparison, on figures just inside and just past each tolerance

PREDICTION = {"aux_n_mhz": 200.0, "aux_p_mhz": 175.0, "crossover_mhz": 146.0, "boost_pm_deg": 62.0,
              "cm_pm_deg": 80.0, "window_low_mhz": 146.0, "window_n_high_mhz": 630.0, "window_p_high_mhz": 990.0}


def nudged(name, outside, sign):
    kind, size = LOOP_TOLERANCES[name]
    step = size * (1.001 if outside else 0.999)
    value = PREDICTION[name] * (1 + sign * step) if kind == "relative" else PREDICTION[name] + sign * step
    return dict(PREDICTION, **{name: value})


@pytest.mark.parametrize("name", list(LOOP_TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_loop_figure_just_inside_its_tolerance_agrees(name, sign):
    assert misses(PREDICTION, nudged(name, False, sign), LOOP_TOLERANCES) == []


@pytest.mark.parametrize("name", list(LOOP_TOLERANCES))
@pytest.mark.parametrize("sign", [1, -1])
def test_a_loop_figure_just_past_its_tolerance_is_a_miss(name, sign):
    found = misses(PREDICTION, nudged(name, True, sign), LOOP_TOLERANCES)
    assert len(found) == 1 and found[0].startswith(f"{name}:")


def test_each_loop_tolerance_catches_a_factor_of_two_and_a_swapped_margin():
    for name in ("aux_n_mhz", "aux_p_mhz", "crossover_mhz"):
        assert misses(PREDICTION, dict(PREDICTION, **{name: 2 * PREDICTION[name]}), LOOP_TOLERANCES)
        assert misses(PREDICTION, dict(PREDICTION, **{name: PREDICTION[name] / 2}), LOOP_TOLERANCES)
    for name in ("boost_pm_deg", "cm_pm_deg"):
        swapped = 180 - PREDICTION[name]
        assert misses(PREDICTION, dict(PREDICTION, **{name: swapped}), LOOP_TOLERANCES)


@pytest.mark.parametrize("side", ["n", "p"])
@pytest.mark.parametrize("edge, factor, outside", [
    ("window_low_mhz", 0.999, True), ("window_low_mhz", 1.001, False),
    ("window_{side}_high_mhz", 1.001, True), ("window_{side}_high_mhz", 0.999, False),
])
def test_an_auxiliary_frequency_outside_the_window_is_a_miss(side, edge, factor, outside):
    simulation = dict(PREDICTION, **{f"aux_{side}_mhz": PREDICTION[edge.format(side=side)] * factor})
    found = window_misses(PREDICTION, simulation)
    assert bool(found) == outside
    if outside:
        assert found[0].startswith(f"aux_{side}_mhz:")


def test_a_closed_window_is_refused():
    with pytest.raises(ComparisonError, match="window of the n side is closed"):
        window_misses(dict(PREDICTION, window_n_high_mhz=140.0), PREDICTION)


@pytest.mark.parametrize("simulation, message", [
    ({key: value for key, value in PREDICTION.items() if key != "boost_pm_deg"}, "no finite boost_pm_deg"),
    (dict(PREDICTION, aux_n_mhz=float("nan")), "no finite aux_n_mhz"),
    (dict(PREDICTION, cm_pm_deg="80"), "no finite cm_pm_deg"),
])
def test_a_missing_or_garbled_loop_figure_is_refused(simulation, message):
    with pytest.raises(ComparisonError, match=message):
        misses(PREDICTION, simulation, LOOP_TOLERANCES)


def test_a_sizing_without_loop_figures_is_refused():
    with pytest.raises(ComparisonError, match="sizing gives no finite aux_n_f_unity"):
        loop_predicted({"aux_p_f_unity": 1e8})


# The probe variant with bridged jumpers against the block (op and ac at the nominal corner)

BRIDGES = [
    "Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb cmfb_gate vbp",
    "+ vgn_aux_p vgn_gate_p vgn_aux_n vgn_gate_n vgp_aux_p vgp_gate_p vgp_aux_n vgp_gate_n telescopic_ota_probe",
    "Vjumpcmfb cmfb_gate cmfb 0",
    "Vjumpnp vgn_gate_p vgn_aux_p 0",
    "Vjumpnn vgn_gate_n vgn_aux_n 0",
    "Vjumppp vgp_gate_p vgp_aux_p 0",
    "Vjumppn vgp_gate_n vgp_aux_n 0",
]
BLOCK_LINE = "Xota vdd 0 inp inn outp outn vcm vcmi iref phi1 phi1_b phi2 phi2_b cmfb vbp telescopic_ota"
SAME = {"total_current_ua": 1e-4, "out_cm_v": 1e-4, "dc_gain_db": 1e-3, "ugbw_mhz": 1e-4}


@pytest.fixture(scope="module")
def bridged(project, bench_figures):
    """op and ac on the block and on the bridged probe variant, at the nominal corner."""
    config = project / "tests" / "cases" / "telescopic_ota_bridged.toml"
    text = (project / CONFIG).read_text()
    cells = text[text.index("[[cell]]"):text.index("[[bench]]")]
    benches = []
    for name in ("op", "ac"):
        # the op and ac decks include their shared circuit, which the bridged copy carries inline
        shared = (project / "benches" / "ota_bench.inc").read_text()
        deck = (project / "benches" / f"{name}.sp").read_text().replace(".include ota_bench.inc", shared)
        assert BLOCK_LINE in deck
        deck = deck.replace(".include ota_nodeset.inc", ".include ../../benches/ota_probe_nodeset.inc")
        deck = deck.replace(".include offset_search.inc", ".include ../../benches/offset_search.inc")
        (project / "tests" / "cases" / f"{name}_bridged.sp").write_text(deck.replace(BLOCK_LINE, "\n".join(BRIDGES)))
        benches.append(f'[[bench]]\nname = "{name}_bridged"\ndeck = "tests/cases/{name}_bridged.sp"\n')
    config.write_text(f'include = "signoff/telescopic_ota.limits.toml"\nname = "bridged"\n\n{cells}'
                      + "\n".join(benches))
    figures = {}
    for variant, bench_config, suffix in (("block", CONFIG, ""), ("probe", str(config.relative_to(project)),
                                                                  "_bridged")):
        figures[variant] = {}
        for bench, names in (("op", ["total_current_ua", "out_cm_v"]), ("ac", ["dc_gain_db", "ugbw_mhz"])):
            figures[variant].update(bench_figures(bench_config, bench + suffix, CORNER, names, "--schematic"))
    return figures


@pytest.mark.parametrize("name", list(SAME))
def test_the_bridged_probe_variant_matches_the_block(bridged, name):
    block, probe = bridged["block"][name], bridged["probe"][name]
    assert probe == pytest.approx(block, rel=SAME[name])


# The sizing's loop predictions against the loop and boost benches at the nominal corner

CM_MISS = ("the loop bench reads 94.3 deg at tt_27c_1v20, set by the run without the feedback network, and the "
           "sizing predicts 81.1 deg: its loop crosses over at 386 MHz against the bench's 223 MHz, so the pole at Y "
           "costs it about 13 deg more")


@pytest.fixture(scope="module")
def loop_figures(bench_figures):
    figures = bench_figures(CONFIG, "loop", CORNER, ["crossover_mhz", "cm_pm_deg"], "--schematic")
    figures.update(bench_figures(CONFIG, "boost", CORNER, ["aux_n_mhz", "aux_p_mhz", "boost_pm_deg"],
                                 "--schematic"))
    return figures


@pytest.fixture(scope="module")
def loop_prediction():
    tables = gmid.load("ihp-sg13g2")
    corners, _ = sizing.read_spec()
    corner = next(corner for corner in corners if corner.name == CORNER)
    return loop_predicted(sizing.evaluate(tables, sizing.design(tables), corner).figures)


@pytest.mark.parametrize("name", [
    "aux_n_mhz", "aux_p_mhz", "crossover_mhz", "boost_pm_deg",
    pytest.param("cm_pm_deg", marks=pytest.mark.xfail(strict=True, reason=CM_MISS)),
])
def test_the_sizing_loop_figures_agree_with_the_benches(loop_prediction, loop_figures, name):
    found = [line for line in misses(loop_prediction, loop_figures, LOOP_TOLERANCES) if line.startswith(f"{name}:")]
    assert found == []


def test_the_boost_loops_cross_over_inside_the_sizing_window(loop_prediction, loop_figures):
    assert window_misses(loop_prediction, loop_figures) == []
