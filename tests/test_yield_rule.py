"""The pass rule of the yield bench: each limit just inside and just past, truly missed figures, and bad input."""

import math

import pytest

from russet.measure import yield_rule
from russet.measure.yield_rule import Limit, Missed, YieldError

LIMITS = yield_rule.binding_limits()

# Each figure with its limit and the side on which it fails; the offset fails on both.
EDGES = [
    ("dc_gain_db", 60.0, -1),
    ("ugbw_mhz", 150.0, -1),
    ("pm_deg", 60.0, -1),
    ("cm_pm_deg", 60.0, -1),
    ("swing_vpp", 0.5, -1),
    ("total_current_ua", 300.0, 1),
    ("cm_error_mv", 20.0, 1),
    ("vos_mv", 6.0, 1),
    ("vos_mv", -6.0, -1),
]
STEP = 1e-3


def inside():
    """Every figure just inside its limit, on the side where it would fail."""
    figures = {}
    for name, limit, side in EDGES:
        if name not in figures:
            figures[name] = limit - side * STEP * abs(limit)
    return figures


def test_the_limits_are_those_of_the_binding_rows_and_the_offset():
    found = {name: (limit.row, limit.least, limit.most) for name, limit in LIMITS.items()}
    assert found == {
        "dc_gain_db": ("dc_gain", 60, None),
        "ugbw_mhz": ("ugbw", 150, None),
        "pm_deg": ("phase_margin", 60, None),
        "cm_pm_deg": ("cm_phase_margin", 60, None),
        "swing_vpp": ("swing", 0.5, None),
        "total_current_ua": ("current", None, 300),
        "cm_error_mv": ("cm_error", None, 20),
        "vos_mv": ("offset", -6.0, 6.0),
    }


def test_a_sample_just_inside_every_limit_passes():
    assert yield_rule.misses(inside(), LIMITS) == []
    assert yield_rule.sample_pass(inside(), LIMITS) == 1


def test_a_sample_on_every_limit_passes():
    figures = {name: limit for name, limit, side in EDGES if (name, side) != ("vos_mv", -1)}
    assert yield_rule.sample_pass(figures, LIMITS) == 1


@pytest.mark.parametrize("name, limit, side", EDGES)
def test_each_figure_just_past_its_limit_fails_the_sample(name, limit, side):
    figures = dict(inside(), **{name: limit + side * STEP * abs(limit)})
    found = yield_rule.misses(figures, LIMITS)
    assert len(found) == 1 and found[0].startswith(f"{LIMITS[name].row}: {name} is ")
    assert yield_rule.sample_pass(figures, LIMITS) == 0


def test_two_figures_past_their_limits_are_both_named():
    figures = dict(inside(), pm_deg=59.0, cm_error_mv=21.0)
    found = yield_rule.misses(figures, LIMITS)
    assert [line.split(":")[0] for line in found] == ["phase_margin", "cm_error"]


@pytest.mark.parametrize("name", sorted({name for name, _, _ in EDGES}))
def test_a_truly_missed_figure_fails_the_sample_with_its_reason(name):
    figures = dict(inside(), **{name: Missed("not settled")})
    assert yield_rule.misses(figures, LIMITS) == [f"{LIMITS[name].row}: not settled"]


@pytest.mark.parametrize("name", sorted({name for name, _, _ in EDGES}))
def test_a_missing_figure_fails_loudly(name):
    figures = inside()
    del figures[name]
    with pytest.raises(YieldError, match=f"figure {name} of row .* is missing"):
        yield_rule.misses(figures, LIMITS)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "67.4", None, True])
def test_a_garbled_figure_fails_loudly(value):
    with pytest.raises(YieldError, match="not a finite number"):
        yield_rule.misses(dict(inside(), dc_gain_db=value), LIMITS)


def test_limits_without_a_binding_row_are_refused(tmp_path):
    text = yield_rule.LIMITS_FILE.read_text().replace('name = "cm_error"', 'name = "cm_error_elsewhere"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(YieldError, match="no binding row cm_error"):
        yield_rule.binding_limits(tmp_path / "limits.toml")


def test_a_binding_row_made_stretch_is_refused(tmp_path):
    text = yield_rule.LIMITS_FILE.read_text().replace('name = "swing"\n', 'name = "swing"\nstretch = true\n')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(YieldError, match="no binding row swing"):
        yield_rule.binding_limits(tmp_path / "limits.toml")


def test_an_unreadable_limits_file_is_refused(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(YieldError, match="cannot be read"):
        yield_rule.binding_limits(tmp_path / "limits.toml")


def test_a_limit_names_its_bounds():
    assert Limit("offset", -6.0, 6.0).describe() == "min -6 and max 6"
    assert Limit("current", most=300).describe() == "max 300"


# A sample's run folder: the deck's log, the swing sweep and the clocked start

PERIOD = 10e-9
VDD = 1.08
PRINTED = {"vos_mv": -1.5, "total_current_ua": 281.0, "dc_gain_db": 67.4, "ugbw_mhz": 186.0, "pm_deg": 76.5,
           "cm_pm_deg": 61.0}


# what the deck prints about the files it writes, kept in run.log when write_log rewrites the figures
FILE_FIGURES = ("supply_v", "stop_s", "start_points", "sweep_low_v", "sweep_high_v", "sweep_points")


def log_lines(folder, names):
    log = folder / "run.log"
    lines = log.read_text().splitlines() if log.is_file() else []
    return [line for line in lines if line.split(" = ")[0] in names]


def write_log(folder, balance=1, **changes):
    figures = dict(PRINTED, **changes) if balance else {}
    lines = [f"balance_found = {balance}", "vcm_ref_v = 0.58", "probe_crossover     =  1.4e+08"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += log_lines(folder, FILE_FIGURES) or [f"supply_v = {VDD}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def describe_file(folder, **figures):
    """Put the deck's lines about a file it wrote into run.log, in place of the earlier ones."""
    kept = [line for line in (folder / "run.log").read_text().splitlines() if line.split(" = ")[0] not in figures]
    kept += [f"{name} = {value!r}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(kept) + "\n")


def write_sweep(folder, peak_db=66.0, edge=0.35, points=1001):
    """A sweep whose gain in dB falls with the square of the output from peak_db to 60 dB at +-edge."""
    drop = peak_db - 60.0
    outputs = [-0.6 + 1.2 * k / (points - 1) for k in range(points)]
    inputs = [0.0]
    for low, high in zip(outputs, outputs[1:]):
        middle = (low + high) / 2
        inputs.append(inputs[-1] + (high - low) / 10 ** ((peak_db - drop * (middle / edge) ** 2) / 20))
    lines = [" v-sweep vod"] + [f"{x:.10e} {y:.10e}" for x, y in zip(inputs, outputs)]
    (folder / "swing_sweep.txt").write_text("\n".join(lines) + "\n")
    describe_file(folder, sweep_low_v=inputs[0], sweep_high_v=inputs[-1], sweep_points=points)


def write_start(folder, final=0.59, last_step=0.0, cycles=15, points=40):
    """A start that reaches final by its second-last cycle and then moves last_step in its last."""
    rows = ["time cm v(cmfb) v(phi2)"]
    for cycle in range(cycles):
        cm = final + (last_step if cycle == cycles - 1 else 0.0) + (0.4 if cycle == 0 else 0.0)
        for point in range(points):
            moment = cycle * PERIOD + point * PERIOD / points
            phi2 = VDD if point < points // 2 else 0.0
            rows.append(f"{moment:.10e} {cm:.10e} {0.73:.10e} {phi2:.10e}")
    (folder / "cmfb_zero.txt").write_text("\n".join(rows) + "\n")
    describe_file(folder, stop_s=float(rows[-1].split()[0]), start_points=len(rows) - 1)


@pytest.fixture
def run(tmp_path):
    write_log(tmp_path)
    write_sweep(tmp_path)
    write_start(tmp_path)
    return tmp_path


def test_a_good_run_gives_every_figure(run):
    figures = yield_rule.sample_figures(run)
    assert {name: figures[name] for name in PRINTED} == PRINTED
    assert figures["swing_vpp"] == pytest.approx(0.70, abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(10.0, abs=1e-6)
    assert yield_rule.sample_pass(figures, LIMITS) == 1


def test_a_common_mode_below_vcm_counts_by_its_size(run):
    write_start(run, final=0.57)
    assert yield_rule.sample_figures(run)["cm_error_mv"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("last_step_mv, settles", [(0.09, True), (0.11, False)])
def test_a_start_still_moving_at_its_end_is_a_miss(run, last_step_mv, settles):
    write_start(run, last_step=last_step_mv * 1e-3)
    figure = yield_rule.sample_figures(run)["cm_error_mv"]
    assert isinstance(figure, Missed) is not settles
    if not settles:
        assert "has not settled" in figure.reason


def test_a_sample_without_a_balance_fails_every_row(run):
    write_log(run, balance=0)
    figures = yield_rule.sample_figures(run)
    assert len(yield_rule.misses(figures, LIMITS)) == len(LIMITS)


def test_a_swing_too_small_fails_the_sample_on_its_row(run):
    write_sweep(run, edge=0.24)
    found = yield_rule.misses(yield_rule.sample_figures(run), LIMITS)
    assert len(found) == 1 and found[0].startswith("swing: swing_vpp is 0.48")


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "run.log").unlink(),
    lambda folder: write_log(folder, balance=2),
    lambda folder: (folder / "run.log").write_text("balance_found = 1\nvcm_ref_v = 0.58\npm_deg = 76.5\n"),
    lambda folder: write_log(folder, ugbw_mhz="nan"),
    lambda folder: (folder / "swing_sweep.txt").unlink(),
    lambda folder: (folder / "swing_sweep.txt").write_text("v-sweep vod\n0 1\n"),
    lambda folder: (folder / "cmfb_zero.txt").unlink(),
    lambda folder: (folder / "cmfb_zero.txt").write_text("time cm v(phi2)\n0 0.5 1.08\n1e-9 0.5 0\n2e-9 0.5 1.08\n"),
    lambda folder: write_start(folder, cycles=2),
])
def test_a_run_that_cannot_be_read_is_refused(run, damage):
    damage(run)
    with pytest.raises(YieldError):
        yield_rule.sample_figures(run)


def test_the_post_script_prints_pass_and_the_misses(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert yield_rule.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "pass = 1"

    write_log(run, total_current_ua=300.5)
    assert yield_rule.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["missed, current: total_current_ua is 300.5 against max 300", "pass = 0"]


def test_the_post_script_voids_a_run_that_cannot_be_read(run, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    (run / "cmfb_zero.txt").unlink()
    assert yield_rule.main() == 1
    captured = capsys.readouterr()
    assert "pass" not in captured.out and "clocked start cannot be read" in captured.err
