"""Start-up of the whole modulator from rest with the RC tuner and its search state machine, with
the clock running through the supply ramp and with the clock from its end."""

import os
import shutil
import sys
from pathlib import Path

from scripts import decks, post, trim, trim_search, waveform

DECK = decks.BENCHES / "startup.sp"
RAMP = "10u"
CLOCK_STARTS = {"running": "0", "late": RAMP}
CODE_COLUMNS = tuple(f"trim{bit}" for bit in range(trim.BITS))
FOUND_COLUMNS = tuple(f"f{bit}" for bit in range(trim.BITS))


class StartupError(decks.DeckError):
    pass


def code_at_end(columns, names, supply):
    return sum(int(columns[name][-1] > supply / 2) << bit for bit, name in enumerate(names))


def search_end(columns):
    """Time at which the state machine ended its search, from its DONE output."""
    rises = trim_search.edges(columns["time"], columns["done"], 0.5, True)
    if len(rises) != 1 or columns["done"][-1] <= 0.5:
        raise StartupError(f"DONE rose {len(rises)} times and ends at {columns['done'][-1]:.2f}")
    return float(rises[0])


def codes(folder, timing, supply):
    """The code on the trim pins and the state machine's found code at the end of one record."""
    columns = waveform.read_wrdata(Path(folder) / f"startup_{timing}.dat",
                                   ("cm1", "cm2", *CODE_COLUMNS, *FOUND_COLUMNS, "done"))
    ended = search_end(columns)
    applied = code_at_end(columns, CODE_COLUMNS, supply)
    found = code_at_end(columns, FOUND_COLUMNS, 1.0)
    if applied != found:
        raise StartupError(f"clock {timing}: the trim pins hold code {applied}, the search found {found}")
    return found, ended


def figures(folder, corner, supply, is_nominal):
    result = post.startup(Path(folder))
    errors = []
    for timing in CLOCK_STARTS:
        code, ended = codes(folder, timing, supply)
        result[f"code_{timing}"] = code
        result[f"search_end_{timing}_us"] = ended * 1e6
        if is_nominal and corner in trim.CODES:
            errors.append(abs(code - trim.corner_code(corner)))
    if errors:
        result["code_error"] = max(errors)
    return result


def run(folder):
    folder = Path(folder)
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    runs = []
    for timing, start in CLOCK_STARTS.items():
        deck = decks.prepare(DECK, folder / timing, header, netlist, init,
                             {"clock_start": start, "ramp": RAMP})
        trim_search.compile_rtl(deck.parent)
        runs.append((timing, deck))
    decks.run_together([deck for _, deck in runs])
    for timing, deck in runs:
        shutil.copy(deck.parent / "startup.dat", folder / f"startup_{timing}.dat")
    is_nominal = trim_search.nominal(Path(header).read_text(), os.environ.get("SIGNOFF_SEED", ""))
    return figures(folder, os.environ.get("SIGNOFF_CORNER", ""), post.corner_value("vdd"), is_nominal)


def main(argv=None):
    return decks.bench_main(__doc__.splitlines()[0], run,
                            (KeyError, waveform.WaveformError, post.BenchError), argv)


if __name__ == "__main__":
    sys.exit(main())
