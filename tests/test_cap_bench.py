"""The cap bench: its unit value against a hand calculation, its counts, and its worst ratio error."""

import json
import re
import tomllib
from pathlib import Path

import pytest

from russet import cells, spice
from russet.measure.benchread import FigureError, read_figures
from russet.checks import readback

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_27c_1v20"
PREFIX = {"cap_small": "small", "cap_ota": "ota"}
FIGURES = [f"{PREFIX[cell]}_{cap}_ff" for cell in PREFIX for cap in cells.CAPS[cell]["caps"]] + \
          [f"{prefix}_{figure}" for prefix in PREFIX.values() for figure in ("unit_ff", "ratio_err_pct")]

# The kit's cmim model: 40 aF per um of perimeter beside the area density.
PERIMETER_AF_PER_UM = 40


def kit_density_ff_per_um2():
    """cmim_caspec of the kit's technology file, given in F/m2 with an SI prefix."""
    path = spice.kit_folder() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    assert path.is_file(), f"no technology file of the kit at {path}"
    text = json.loads(path.read_text())["pcells"]["cmim_caspec"]
    match = re.fullmatch(r"([0-9.]+)(m|u)?", text)
    assert match, f"cmim_caspec {text!r} is not a number with an SI prefix"
    farads_per_m2 = float(match[1]) * {"m": 1e-3, "u": 1e-6, None: 1}[match[2]]
    return farads_per_m2 * 1e15 / 1e12


@pytest.fixture(scope="module")
def schematic(bench_figures):
    return bench_figures("signoff/primitives.toml", "cap", CORNER, FIGURES, "--schematic")


@pytest.mark.parametrize("cell", sorted(PREFIX))
def test_unit_value_is_the_kit_density_times_the_drawn_area_within_10_percent(project, schematic, cell):
    units = readback.mim_units(*readback.load(project / "build/gds" / f"{cell}.gds"))
    sizes = {(unit.width, unit.height) for unit in units}
    assert len(sizes) == 1, f"units of {cell} differ in size: {sizes}"
    width, height = sizes.pop()
    expected_ff = kit_density_ff_per_um2() * width * height
    assert schematic[f"{PREFIX[cell]}_unit_ff"] == pytest.approx(expected_ff, rel=0.10)


@pytest.mark.parametrize("cell", sorted(PREFIX))
def test_unit_rows_are_10_percent_about_the_density_times_the_unit_area(cell):
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    nominal = kit_density_ff_per_um2() * cells.CAPS[cell]["unit"] ** 2
    assert rows[f"{cell}_unit_min"]["min"] == pytest.approx(0.9 * nominal, abs=1e-9)
    assert rows[f"{cell}_unit_max"]["max"] == pytest.approx(1.1 * nominal, abs=1e-9)
    assert rows[f"{cell}_ratio_err"]["max"] == 0.5


def test_the_deck_counts_the_catalogues_units():
    deck = (ROOT / "benches/cap.sp").read_text()
    counted = {}
    for prefix, cap, count in re.findall(r"^let (small|ota)_(\w+)_units = (\d+)$", deck, re.M):
        counted.setdefault(prefix, {})[cap] = int(count)
    assert counted == {PREFIX[cell]: cells.CAPS[cell]["caps"] for cell in PREFIX}


# The bench's arithmetic on stand-ins of both cells made of cap_cmim units, one capacitor's units larger
def stand_in(cell, larger, side_um):
    caps = cells.CAPS[cell]["caps"]
    ports = [f"{cap}_{plate}" for cap in caps for plate in ("top", "bot")] + ["vss"]
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for cap, count in caps.items():
        size = side_um[cap] if cap == larger else cells.CAPS[cell]["unit"]
        lines += [f"XC_{cap}_{unit} {cap}_top {cap}_bot cap_cmim w={size}u l={size}u" for unit in range(count)]
    return "\n".join(lines + [f".ends {cell}"])


def unit_ff(side):
    return 1.5 * side * side + PERIMETER_AF_PER_UM * 4 * side / 1000


def run_stand_in(tmp_path, larger):
    sides = {cap: cells.CAPS[cell]["unit"] * 1.01 for cell in PREFIX for cap in cells.CAPS[cell]["caps"]}
    parts = ["cap bench on stand-ins", ".lib cornerCAP.lib cap_typ"]
    parts += [stand_in(cell, larger, sides) for cell in PREFIX]
    deck = "\n".join(parts) + "\n" + (ROOT / "benches/cap.sp").read_text()
    return spice.run(tmp_path, deck, "deck.sp"), sides


@pytest.mark.parametrize("cell, larger, worst", [
    ("cap_small", "ca", "ca"), ("cap_small", "cb", "ca"), ("cap_ota", "cc_p", "cc_p"), ("cap_ota", "cs_n", "cs_n"),
])
def test_the_ratio_error_is_the_worst_capacitors(tmp_path, cell, larger, worst):
    log, sides = run_stand_in(tmp_path, larger)
    figures = read_figures(log, FIGURES)
    prefix, caps = PREFIX[cell], cells.CAPS[cell]["caps"]

    # values from the model by a hand calculation
    values = {cap: count * unit_ff(sides[cap] if cap == larger else cells.CAPS[cell]["unit"])
              for cap, count in caps.items()}
    for cap, value in values.items():
        assert figures[f"{prefix}_{cap}_ff"] == pytest.approx(value, rel=1e-3)

    # with one unit against two, the single unit always strays twice as far from the mean
    mean = sum(values.values()) / sum(caps.values())
    errors = {cap: abs(value / caps[cap] / mean - 1) * 100 for cap, value in values.items()}
    assert max(errors, key=errors.get) == worst
    assert figures[f"{prefix}_ratio_err_pct"] == pytest.approx(errors[worst], rel=1e-3)
    assert figures[f"{prefix}_ratio_err_pct"] > 0.5

    other = "ota" if prefix == "small" else "small"
    assert figures[f"{other}_ratio_err_pct"] == pytest.approx(0, abs=1e-9)


@pytest.fixture(scope="module")
def stand_in_log(tmp_path_factory):
    return run_stand_in(tmp_path_factory.mktemp("cap_stand_in"), "ca")[0]


@pytest.mark.parametrize("figure", ["small_ratio_err_pct", "ota_unit_ff"])
def test_a_missing_figure_fails(stand_in_log, figure):
    text = "\n".join(line for line in stand_in_log.splitlines() if not line.startswith(figure))
    with pytest.raises(FigureError, match=figure):
        read_figures(text, FIGURES)


@pytest.mark.parametrize("garbled", ["= nan", "= ", "= 0.2 %", "0.2"])
def test_a_garbled_figure_fails(stand_in_log, garbled):
    text = re.sub(r"^(ota_ratio_err_pct) = .*$", rf"\1 {garbled}", stand_in_log, flags=re.M)
    with pytest.raises(FigureError, match="ota_ratio_err_pct"):
        read_figures(text, FIGURES)
