"""Bench decks run by the project's own sign-off commands: each deck with the corner's header and
the sign-off netlist, in its own folder, one ngspice process a deck."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ("first_integrator", "second_integrator", "quantizer", "feedback_dac", "bias",
         "overload_detector", "rc_tuner")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def assemble(deck, header, netlist, out, params=None):
    """The deck with the corner's header and the sign-off netlist in place of the listed cells.

    `params` maps a .param name to a new value; each must stand on exactly one line of the deck
    as '.param NAME=VALUE'.
    """
    lines = Path(deck).read_text().splitlines()
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise DeckError(f"{deck}: {len(found)} lines set .param {name}, one is needed")
        lines[found[0]] = f".param {name}={value}"
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += _resolved(lines[1:], Path(deck).parent)
    Path(out).write_text("\n".join(body) + "\n")


def _resolved(lines, folder):
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            result.append(line)
            continue
        path = (folder / match.group(1)).resolve()
        if path.parent == ROOT / "circuits" and path.stem in CELLS:
            continue
        if path.suffix == ".inc":
            result += _resolved(path.read_text().splitlines(), path.parent)
        else:
            result.append(f".include {path}")
    return result


def signoff_netlist():
    """The corner's header and the sign-off netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


def spiceinit(folder):
    """The sign-off's own .spiceinit, which sits in the spice folder of its run."""
    for parent in Path(folder).resolve().parents:
        candidate = parent / "spice" / ".spiceinit"
        if candidate.exists():
            return candidate
    raise DeckError(f"no sign-off .spiceinit above {folder}")


def prepare(deck, work, header, netlist, init, params=None):
    """A run folder holding the assembled deck and the .spiceinit; the deck's path."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, work / ".spiceinit")
    out = work / Path(deck).name
    assemble(deck, header, netlist, out, params)
    return out


def run_together(decks):
    """Run prepared decks as one ngspice process each, all at once; their printed figures."""
    started = []
    for deck in decks:
        log = open(deck.parent / "ngspice.log", "w")
        started.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    codes = []
    for deck, log, process in started:
        codes.append(process.wait())
        log.close()
    figures = []
    for (deck, _, _), code in zip(started, codes):
        if code != 0:
            raise DeckError(f"{deck.parent.name}/{deck.name}: ngspice exited with {code}")
        figures.append(printed_figures((deck.parent / "ngspice.log").read_text(), deck.stem))
    return figures


def printed_figures(text, deck):
    """Every 'name = number' line of a deck's output; a line the deck marks as an error fails."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("ERROR"):
            raise DeckError(f"{deck}: {line}")
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise DeckError(f"{deck}: no figure {name}")
    return figures[name]


def cpu_seconds():
    """CPU time of this process and of every process that it has waited for, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_main(description, run, errors, argv=None):
    """A command bench's entry: run(folder) in SIGNOFF_DIR, print its figures and the CPU time,
    and exit 1 on a failed run or on any of `errors`."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("ERROR: a run folder is needed (SIGNOFF_DIR)")
        return 1
    try:
        result = run(Path(args.dir))
    except (DeckError, OSError, *errors) as error:
        print(f"ERROR: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0
