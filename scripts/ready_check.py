"""The RC trim search with RSTN high while the references ramp from zero: every charge of the
replica, the ready checks and the code that the state machine sets, on transistors."""

import os
import sys
from pathlib import Path

from scripts import decks, post, trim, trim_search, waveform

DECK = decks.BENCHES / "ready_check.sp"
COLUMNS = trim_search.COLUMNS + ("vrefp", "vrefn")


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


def run(folder):
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    deck = decks.prepare(DECK, Path(folder) / "ramp", header, netlist, init)
    trim_search.compile_rtl(deck.parent)
    decks.run_together([deck])
    text = (deck.parent / "ngspice.log").read_text()
    columns, levels, _ = trim_search.read_record(deck.parent, text, COLUMNS, DECK)
    supply = levels["supply_v"]
    steps = charges(columns, supply)
    if not steps:
        raise trim_search.SearchError("the record holds no charge of the replica")
    for start, code, first, second in steps:
        print(f"charge at {start * 1e6:.2f} us: code {code}, passed {int(first)} and {int(second)}, "
              f"VREFP {trim_search.value_at(columns['time'], columns['vrefp'], start):.3f} V")
    checks = [step for step in steps if step[1] == 0]
    result = {"charges": len(steps), "failed_checks": sum(1 for step in checks if not (step[2] and step[3])),
              "first_check_us": checks[0][0] * 1e6 if checks else 0.0}
    done = columns["done"][-1] > supply / 2
    result["done"] = int(done)
    if done:
        code = trim_search.bits_at(columns, "f", columns["time"][-1], supply / 2)
        result["code"] = code
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner in trim.CODES:
            result["code_error"] = code - trim.corner_code(corner)
    return result


def main(argv=None):
    return decks.bench_main(__doc__.splitlines()[0], run,
                            (KeyError, waveform.WaveformError, post.BenchError), argv)


if __name__ == "__main__":
    sys.exit(main())
