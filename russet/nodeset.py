"""Node sets of the OTA's benches, read from the states that the block reaches from power-up.

Transients at tt start the op bench's circuit with every node at 0 V and run it until it has settled: at
1.08 V, 1.2 V and 1.32 V at 27 C, and at -40 C and 85 C at 1.2 V, once at balance and once with cmfb held
at each rail as at the start of a clocked run. Their last points give a .nodeset line for each net of the
block and each block port that no source drives, in the nets of the benches that instantiate the block or
its probe variant as Xota, as a plane in vdd and in the parameter nodeset_temp, which each deck sets to
its temperature before its first analysis; the parameter nodeset_start picks the state. The same net list
gives the power-up deck, which compares the operating point found from the node set with a power-up at any
corner. `python -m russet.nodeset` rewrites the two include files and the deck.
"""

import argparse
import re
import sys
from pathlib import Path

from . import netlist, spice
from .netlist import CMFB_GATE, CMFB_NETWORK, DESIGN_FILE, ota_netlist, read_design

ROOT = Path(__file__).resolve().parents[1]
BENCH_CIRCUIT = ROOT / "benches" / "ota_bench.inc"
OUTPUTS = {"block": ROOT / "benches" / "ota_nodeset.inc",
           "probe": ROOT / "benches" / "ota_probe_nodeset.inc",
           "power_up": ROOT / "tests" / "cases" / "ota_power_up.sp"}

# Ports that the benches drive from sources, which need no node set
DRIVEN = {"vdd", "vss", "vcm", "phi1", "phi1_b", "phi2", "phi2_b"}
NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27
# The ends of the supply and of the temperature range, which give each net's slope in vdd and in temperature
SUPPLY_ENDS = (1.08, 1.32)
TEMPERATURE_ENDS = (-40, 85)
CONDITIONS = ((NOMINAL_VDD, NOMINAL_TEMP), *((vdd, NOMINAL_TEMP) for vdd in SUPPLY_ENDS),
              *((NOMINAL_VDD, temp) for temp in TEMPERATURE_ENDS))
# The lines that set the node sets to a deck's own temperature, first in its control block
TEMPERATURE_LINES = ("alterparam nodeset_temp = $temp", "reset")
# The states of nodeset_start: balance, and the starts of the clocked runs with cmfb held at 0 V or at vdd,
# the helper cut off and the inputs on 1 kOhm, each as a fraction of vdd on cmfb
STARTS = {1: 0.0, 2: 1.0}
START_ALTERS = ("alter rhelp = 1e18", "alter rinp = 1k", "alter rinn = 1k")
SETTLE_S = 30e-6
STEP_S = 10e-9
# The last fifth of the power-up must move no net by more than this, or the state has not settled.
SETTLED_V = 1e-4
# Two solutions of one state differ by the solver's tolerance, at most a part in a thousand of a net's
# voltage at ngspice's default reltol, about 1.3 mV; a second state of the bias lies hundreds of millivolts away.
SAME_STATE_MV = 2.0
DIGITS = 4


def _subcircuit(text):
    """The port list and the inner nets of the one subcircuit in a netlist text."""
    ports, nets = None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].upper().startswith("X") and ports is not None:
            # a subcircuit call: the pins stand between the name and the model with its parameters
            pins = [word for word in words[1:] if "=" not in word][:-1]
            for net in pins:
                if net not in ports and net not in nets:
                    nets.append(net)
    if ports is None:
        raise ValueError("the netlist holds no .subckt line")
    return ports, nets


def block_nets(block_text):
    """The nets to set, as (bench net, net of the settled run), for the block as Xota in ota_bench.inc."""
    ports, inner = _subcircuit(block_text)
    pairs = [(port, port) for port in ports if port not in DRIVEN and port != "vss"]
    return pairs + [(f"xota.{net}", f"xota.{net}") for net in inner]


def probe_nets(block_text, probe_text, document):
    """The same for the probe variant as Xota, its cmfb network side on the bench net cmfb."""
    ports, inner = _subcircuit(probe_text)
    block_ports, _ = _subcircuit(block_text)
    joined = {CMFB_NETWORK: "cmfb", CMFB_GATE: "cmfb"}
    for (aux, gate), block_net in zip(netlist.probe_nets(document)[1:], netlist.joined_nets(document).values()):
        joined[aux] = joined[gate] = f"xota.{block_net}"
    pairs = []
    for port in ports:
        if port in DRIVEN or port == "vss":
            continue
        bench = "cmfb" if port == CMFB_NETWORK else port
        source = joined.get(port, port)
        if source not in block_ports and not source.startswith("xota."):
            raise ValueError(f"the probe variant's port {port} has no net in the block")
        pairs.append((bench, source))
    return pairs + [(f"xota.{net}", f"xota.{net}") for net in inner]


def _bench_circuit(text):
    """The shared bench circuit without comments, for the power-up run and deck."""
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def settle_deck(block_text, bench_text, nets, vdd=NOMINAL_VDD, temp=NOMINAL_TEMP, start=None):
    """The power-up run at tt that gives the node sets: each net at the end and a fifth earlier.

    With start, a fraction of vdd, cmfb is held there with the helper cut off and the inputs on 1 kOhm, as
    at the start of a clocked run.
    """
    clamp = [] if start is None else [f"Vclamp cmfb 0 {start * vdd:g}"]
    alters = [] if start is None else list(START_ALTERS)
    lines = ["* power-up of the op bench's circuit for its node sets",
             ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".temp {temp:g}", f".param vdd={vdd:g}", *block_text.splitlines(), *_bench_circuit(bench_text),
             *clamp, ".control", "set num_threads=1", *alters, *_power_up()]
    for index, net in enumerate(nets):
        lines += [f"let end_{index} = v({net})[last]", f'echo "end_{index} = $&end_{index}"',
                  f"let late_{index} = v({net})[late]", f'echo "late_{index} = $&late_{index}"']
    return "\n".join(lines + [".endc", ".end", ""])


def _power_up():
    """Control lines of the power-up, which leave last and late as the indices of its end and of 0.8 of it.

    The step limit keeps the time points evenly spaced, so that an index fraction is a time fraction.
    """
    return [f"tran {STEP_S:g} {SETTLE_S:g} 0 {STEP_S:g} uic", "let last = length(time) - 1",
            "let late = floor(0.8 * last)"]


def read_settled(output, nets):
    """The end value of each net from the power-up run; a missing value or an unsettled net is refused."""
    found = dict(re.findall(r"^(end_\d+|late_\d+) = (\S+)$", output, re.MULTILINE))
    values = {}
    for index, net in enumerate(nets):
        try:
            end, late = float(found[f"end_{index}"]), float(found[f"late_{index}"])
        except (KeyError, ValueError):
            raise ValueError(f"the power-up run printed no end value of {net}") from None
        if abs(end - late) > SETTLED_V:
            raise ValueError(f"{net} moved {abs(end - late) * 1e3:.3f} mV in the last fifth of the power-up, "
                             f"more than {SETTLED_V * 1e3:g} mV")
        values[net] = end
    return values


def _slope(value):
    sign = "-" if value < 0 else "+"
    return sign, abs(value)


def _value(by_condition, net):
    """The node set of one net: its nominal value and its slopes in vdd (V/V) and in temperature (V/C)."""
    nominal = by_condition[(NOMINAL_VDD, NOMINAL_TEMP)][net]
    (low, high), (cold, hot) = SUPPLY_ENDS, TEMPERATURE_ENDS
    supply = (by_condition[(high, NOMINAL_TEMP)][net] - by_condition[(low, NOMINAL_TEMP)][net]) / (high - low)
    heat = (by_condition[(NOMINAL_VDD, hot)][net] - by_condition[(NOMINAL_VDD, cold)][net]) / (hot - cold)
    terms = [f"{nominal:.{DIGITS}f}"]
    if abs(supply) >= 10 ** -DIGITS:
        terms.append("{} {:.{}f} * (vdd - {:g})".format(*_slope(supply), DIGITS, NOMINAL_VDD))
    if abs(heat) >= 10 ** -(DIGITS + 2):
        terms.append("{} {:.{}f} * (nodeset_temp - {:g})".format(*_slope(heat), DIGITS + 2, NOMINAL_TEMP))
    return terms[0] if len(terms) == 1 else "{" + " ".join(terms) + "}"


def _state_value(by_state, net):
    """The node set of one net in every state, chosen by nodeset_start."""
    value = _value(by_state[0], net).strip("{}")
    for state in sorted(STARTS, reverse=True):
        value = f"nodeset_start == {state} ? {_value(by_state[state], net).strip('{}')} : ({value})"
    return "{" + value + "}"


def include_text(cell, pairs, by_state):
    lines = [f"* Node sets of {cell} as Xota, at the states it reaches from power-up at tt",
             "* Generated by russet.nodeset from the schematic and benches/ota_bench.inc; 'make nodesets' "
             "refreshes it.",
             "* A deck that includes it starts its control block with 'alterparam nodeset_temp = $temp' and "
             "'reset'. nodeset_start",
             "* picks the state: 0 for balance, 1 and 2 for the start of a clocked run with cmfb held at 0 V "
             "and at vdd.",
             f".param nodeset_temp = {NOMINAL_TEMP}", ".param nodeset_start = 0"]
    lines += [f".nodeset v({bench})={_state_value(by_state, source)}" for bench, source in pairs]
    return "\n".join(lines + [""])


def power_up_deck(pairs):
    """The deck that finds the op bench's point from its node set, then powers the block up and compares."""
    lines = ["* power_up: the op bench's operating point from its node set against a power-up from 0 V",
             "* Generated by russet.nodeset from the same nets as benches/ota_nodeset.inc; "
             "'make nodesets' refreshes it.",
             "* The transient starts every node at 0 V with the supply on and runs for "
             f"{SETTLE_S * 1e6:g} us. power_up_max_mv is the",
             "* largest difference over the nets of the node set, and power_up_late_mv the largest move over the",
             "* last fifth of the transient, which shows whether it settled.",
             "", ".include ../../benches/ota_bench.inc", ".include ../../benches/ota_nodeset.inc", "",
             ".control", "set num_threads=1", "", "* node sets at this run's temperature", *TEMPERATURE_LINES, "",
             "* operating point from the node set", "op",
             "set op_plot = $curplot"]
    lines += [f"let op_{index} = v({bench})" for index, (bench, _) in enumerate(pairs)]
    lines += ["", "* power-up from 0 V", *_power_up(), "let power_up_max = 0", "let power_up_late = 0"]
    for index, (bench, _) in enumerate(pairs):
        lines += [f"let power_up_max = max(power_up_max, abs(v({bench})[last] - {{$op_plot}}.op_{index}))",
                  f"let power_up_late = max(power_up_late, abs(v({bench})[last] - v({bench})[late]))"]
    lines += ["", "let power_up_max_mv = power_up_max * 1e3", "let power_up_late_mv = power_up_late * 1e3",
              f"let power_up_nets = {len(pairs)}",
              'echo "power_up_max_mv = $&power_up_max_mv"', 'echo "power_up_late_mv = $&power_up_late_mv"',
              'echo "power_up_nets = $&power_up_nets"', ".endc", ".end", ""]
    return "\n".join(lines)


def check_power_up(figures, nets):
    """Refuse a power-up run whose state differs from the node set's operating point, or that did not settle.

    figures holds what the power-up deck printed, and nets is the number of nets of the node set.
    """
    try:
        largest, late, counted = (float(figures[name]) for name in
                                  ("power_up_max_mv", "power_up_late_mv", "power_up_nets"))
    except (KeyError, TypeError, ValueError):
        raise ValueError("the power-up run lacks power_up_max_mv, power_up_late_mv or power_up_nets") from None
    if counted != nets:
        raise ValueError(f"the power-up run compared {counted:g} nets, not the {nets} of the node set")
    if not late <= SETTLED_V * 1e3:
        raise ValueError(f"the power-up moved {late:g} mV in its last fifth, more than {SETTLED_V * 1e3:g} mV")
    if not largest <= SAME_STATE_MV:
        raise ValueError(f"the operating point from the node set lies {largest:g} mV from the power-up state, "
                         f"more than {SAME_STATE_MV:g} mV")


def all_outputs(design_file=DESIGN_FILE, bench_circuit=BENCH_CIRCUIT, folder=None):
    """The two include files and the power-up deck, from the power-up runs of the schematic."""
    document = read_design(design_file)
    block_text = ota_netlist(document)
    probe_text = ota_netlist(document, "telescopic_ota_probe", probe=True)
    block = block_nets(block_text)
    probe = probe_nets(block_text, probe_text, document)
    nets = [source for _, source in block]
    bench_text = Path(bench_circuit).read_text()
    by_state = {}
    for state, start in [(0, None), *STARTS.items()]:
        by_state[state] = {}
        for vdd, temp in CONDITIONS:
            deck = settle_deck(block_text, bench_text, nets, vdd, temp, start)
            output = spice.run(folder or ROOT / "build" / "nodeset", deck,
                               f"power_up_{state}_{vdd:g}_{temp:g}.cir")
            by_state[state][(vdd, temp)] = read_settled(output, nets)
    return {"block": include_text("telescopic_ota", block, by_state),
            "probe": include_text("telescopic_ota_probe", probe, by_state),
            "power_up": power_up_deck(block)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m russet.nodeset", description="Write the benches' node sets.")
    parser.add_argument("--design", default=str(DESIGN_FILE), help="design file (default: design/telescopic_ota.yaml)")
    args = parser.parse_args(argv)
    try:
        outputs = all_outputs(args.design)
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2
    for name, text in outputs.items():
        OUTPUTS[name].write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
