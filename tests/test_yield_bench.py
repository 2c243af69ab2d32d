"""The yield deck against the benches whose circuits and measures it gathers, in text and in a run without mismatch."""

import subprocess
from pathlib import Path

import pytest

from russet.measure import clocked

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/telescopic_ota.toml"
CORNER = "tt_27c_1v08"


def lines(path):
    return (ROOT / path).read_text().splitlines()


def test_the_yield_deck_carries_the_bench_circuit_of_op_and_ac():
    shared = [line for line in lines("benches/ota_bench.inc")
              if line and not line.startswith("*") and not line.startswith("Xota") and not line.startswith("Vphi")]
    deck = lines("benches/yield.sp")
    assert [line for line in shared if line not in deck] == []


def test_the_yield_deck_runs_the_clocks_and_the_start_of_the_cmfb_bench():
    cmfb = lines("benches/cmfb.sp")
    clocks = [line for line in cmfb if line.startswith(("Vphi", ".param edge_s", ".param gap_s", ".param flat_s"))]
    start = ["alter rhelp = 1e18", "alter rinp = 1k", "alter rinn = 1k", "tran 0.5n $&stop_s",
             "let cm = (v(outp) + v(outn)) / 2", ".param cycles = 15", ".ic v(cmfb) = 0"]
    assert len(clocks) == 7 and all(line in cmfb for line in start if not line.startswith(".ic"))
    deck = [line.strip() for line in lines("benches/yield.sp")]
    assert [line for line in clocks + start if line not in deck] == []
    assert "wrdata cmfb_zero.txt cm v(cmfb) v(phi2)" in deck


def test_the_yield_deck_bridges_every_jumper_but_the_probed_cmfb():
    deck = lines("benches/yield.sp")
    for bridge in ("Vjumpnp vgn_gate_p vgn_aux_p 0", "Vjumpnn vgn_gate_n vgn_aux_n 0",
                   "Vjumppp vgp_gate_p vgp_aux_p 0", "Vjumppn vgp_gate_n vgp_aux_n 0",
                   "Xprobecm cmfb cmfb_gate loop_probe"):
        assert bridge in deck
    assert sum(line.startswith("X") for line in deck) == 4


def test_the_yield_deck_measures_the_loops_with_the_loop_benchs_include():
    deck = [line.strip() for line in lines("benches/yield.sp")]
    assert deck.count(".include loop_probe_measure.inc") == 3
    assert ".include offset_search.inc" in deck and ".include swing_sweep.inc" in deck


# The yield deck without mismatch against each bench at one corner

# Absolute tolerances; the yield deck's instance is the bridged probe variant at the balance of its own search.
TOLERANCES = {"total_current_ua": 0.1, "dc_gain_db": 0.05, "ugbw_mhz": 0.5, "pm_deg": 0.2, "cm_pm_deg": 0.2,
              "swing_vpp": 0.005}
SOURCES = {"op": ["total_current_ua"], "ac": ["dc_gain_db", "ugbw_mhz"], "loop": ["pm_deg", "cm_pm_deg"],
           "swing": ["swing_vpp"]}
NOMINAL = """include = "signoff/telescopic_ota.limits.toml"
name = "yield_nominal"

{cells}
[[bench]]
name = "yield"
deck = "benches/yield.sp"
post = "python3 -m russet.measure.yield_rule"

[[spec]]
name = "yield_nominal"
figure = "yield.pass"
min = 0
about = "the yield deck at one corner without mismatch, for the comparison with the other benches"
"""


@pytest.fixture(scope="module")
def nominal(project, bench_figures):
    """The yield deck's figures without mismatch, and those of the op, ac, loop and swing benches."""
    text = (project / CONFIG).read_text()
    config = project / "tests" / "cases" / "yield_nominal.toml"
    config.write_text(NOMINAL.format(cells=text[text.index("[[cell]]"):text.index("[[bench]]")]))
    names = [name for group in SOURCES.values() for name in group]
    found = bench_figures(str(config.relative_to(project)), "yield", CORNER, names, "--schematic", "--samples", "0")
    benches = {}
    for bench, wanted in SOURCES.items():
        benches.update(bench_figures(CONFIG, bench, CORNER, wanted, "--schematic"))
    return found, benches


@pytest.mark.parametrize("name", list(TOLERANCES))
def test_the_yield_deck_reads_each_figure_as_its_own_bench_does(nominal, name):
    found, benches = nominal
    assert found[name] == pytest.approx(benches[name], abs=TOLERANCES[name])


def test_the_clocked_start_follows_the_cmfb_benchs_start_from_0_v(project, nominal):
    # neither start settles on today's circuit, so the two runs are compared cycle by cycle
    run = subprocess.run(["signoff", "sim", CONFIG, "cmfb", "--corner", CORNER, "--schematic"], cwd=project,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode in (0, 1), run.stdout + run.stderr
    starts = {}
    for name, pattern in (("cmfb", f"build/signoff/*/spec/cmfb/{CORNER}/cmfb_zero.txt"),
                          ("yield", f"build/signoff/*/spec/yield/{CORNER}/cmfb_zero.txt")):
        paths = sorted(project.glob(pattern))
        assert len(paths) == 1, paths
        table = clocked.read_table(paths[0])
        starts[name] = clocked.phase_two_ends(table["time"], table["cm"], table["v(phi2)"])
    assert len(starts["yield"]) == len(starts["cmfb"]) == 15
    assert starts["yield"] == pytest.approx(starts["cmfb"], abs=2e-3)
