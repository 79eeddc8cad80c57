"""The RC trim search with RSTN high while the references ramp from zero, and while they stay
too close together to resolve: every charge of the replica, the ready checks and the code that the
state machine sets, on transistors."""

import os
import sys
from pathlib import Path

from scripts import decks, post, trim, trim_search, waveform

DECK = decks.BENCHES / "ready_check.sp"
COLUMNS = trim_search.COLUMNS + ("vrefp", "vrefn")
# References held from the start: absent, and 60 mV apart near the bottom of their range.
HELD = {"absent": {"ref_ramp": "1n", "ref_top": "0", "ref_bottom": "0"},
        "close": {"ref_ramp": "1n", "ref_top": "0.50", "ref_bottom": "0.44"}}


def charges(columns, supply):
    """(start time, trial code, passed first, passed second) of every charge in the record."""
    time = columns["time"]
    half = supply / 2
    starts = trim_search.edges(time, columns["xtuner.chg_on"], half, True)
    ends = trim_search.edges(time, columns["xtuner.chg_on"], half, False)
    strobes = trim_search.edges(time, columns["tuner_clk"], half, False)
    found = []
    for start, end in zip(starts, ends):
        reads = trim_search.decision_reads(strobes, end, f"the charge at {start * 1e6:.2f} us")
        first, second = trim_search.passes(columns, reads, half)
        found.append((float(start), trim_search.bits_at(columns, "t", start, half), first, second))
    return found


def record(deck):
    """The charges and the end of one run, with a line for each charge on standard error."""
    text = (deck.parent / "ngspice.log").read_text()
    columns, levels, _ = trim_search.read_record(deck.parent, text, COLUMNS, DECK)
    supply = levels["supply_v"]
    steps = charges(columns, supply)
    if not steps:
        raise trim_search.SearchError(f"{deck.parent.name}: the record holds no charge of the replica")
    for start, code, first, second in steps:
        print(f"{deck.parent.name}: charge at {start * 1e6:.2f} us: code {code}, passed {int(first)} and "
              f"{int(second)}, VREFP {trim_search.value_at(columns['time'], columns['vrefp'], start):.3f} V",
              file=sys.stderr)
    checks = [step for step in steps if step[1] == 0]
    result = {"charges": len(steps), "failed_checks": sum(1 for step in checks if not (step[2] and step[3])),
              "first_check_us": checks[0][0] * 1e6 if checks else 0.0}
    done = columns["done"][-1] > supply / 2
    result["done"] = int(done)
    if done:
        result["code"] = trim_search.bits_at(columns, "f", columns["time"][-1], supply / 2)
    return result


def run(folder):
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    runs = {"ramp": decks.prepare(DECK, Path(folder) / "ramp", header, netlist, init)}
    for name, params in HELD.items():
        runs[name] = decks.prepare(DECK, Path(folder) / name, header, netlist, init, params)
    for deck in runs.values():
        trim_search.compile_rtl(deck.parent)
    decks.run_together(list(runs.values()))
    result = record(runs["ramp"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if result["done"] and corner in trim.CODES:
        result["code_error"] = result["code"] - trim.corner_code(corner)
    for name in HELD:
        held = record(runs[name])
        result[f"{name}_failed_checks"] = held["failed_checks"]
        result[f"{name}_done"] = held["done"]
    return result


def main(argv=None):
    return decks.bench_main(__doc__.splitlines()[0], run,
                            (KeyError, waveform.WaveformError, post.BenchError), argv)


if __name__ == "__main__":
    sys.exit(main())
