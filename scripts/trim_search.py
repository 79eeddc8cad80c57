"""The RC tuner's trim search at one corner and sample: the code that the successive approximation
finds on transistors, and the replica's RC at that code."""

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

from scripts import decks, trim

DECK = decks.BENCHES / "trim_search.sp"

# REPLICA
# RC at c = 1 is two resistor units against the 20 capacitor units of C2 at c = 1.
UNIT_OHMS = 180e3
UNIT_FARADS = 0.26e-12
RESISTOR_UNITS = 2
DESIGN_TAU = RESISTOR_UNITS * UNIT_OHMS * trim.UNITS_NOMINAL * UNIT_FARADS
SHAPE_TOLERANCE = 0.03  # the 63% time against twice the 39% time

STEP = re.compile(r"^trim_step\s+(.*)$", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"^error\b.*$", re.MULTILINE | re.IGNORECASE)
FOUND = re.compile(r"^trim_code\s*=\s*(\S+)\s*$", re.MULTILINE)
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)

Step = namedtuple("Step", "trial passed_first passed_second tau_half tau_one")


class SearchError(decks.DeckError):
    pass


# DECK OUTPUT
def steps(text):
    """The steps that the deck printed, in order. Any error from ngspice fails them, because a
    failed measure keeps the value of the step before."""
    errors = SIMULATOR_ERROR.findall(text)
    if errors:
        raise SearchError(f"ngspice: {errors[0].strip()}")
    found = []
    for index, line in enumerate(STEP.findall(text), start=1):
        fields = line.split()
        if len(fields) != 7:
            raise SearchError(f"trim step {index}: {len(fields)} fields, 7 are needed: {line!r}")
        try:
            number, trial, first, second, tau_half, tau_one, _ = (float(field) for field in fields)
        except ValueError as error:
            raise SearchError(f"trim step {index}: {line!r} is not all numbers") from error
        if number != index:
            raise SearchError(f"trim step {index} is numbered {fields[0]}")
        if first not in (0, 1) or second not in (0, 1):
            raise SearchError(f"trim step {index}: decisions {fields[2]} and {fields[3]} are not 0 or 1")
        found.append(Step(int(trial), bool(first), bool(second), tau_half, tau_one))
    if not found:
        raise SearchError("the deck printed no trim step")
    return found


def printed_code(text):
    matches = FOUND.findall(text)
    if len(matches) != 1:
        raise SearchError(f"the deck printed {len(matches)} trim codes, one is needed")
    try:
        return int(float(matches[0]))
    except ValueError as error:
        raise SearchError(f"trim code {matches[0]!r} is not a number") from error


# SEARCH
def search(trials):
    """The code found and the step that timed the replica at it.

    A bit is dropped only when both decisions say that the replica fell short of the tap, so a
    step that the comparator's offset decided keeps its bit. The deck charges code 0 in a fifth
    step when no bit was kept, since no trial timed it.
    """
    code = 0
    timed = None
    for index in range(trim.BITS):
        bit = 2 ** (trim.BITS - 1 - index)
        if index >= len(trials):
            raise SearchError(f"the search stopped after {len(trials)} steps")
        step = trials[index]
        if step.trial != code + bit:
            raise SearchError(f"step {index + 1} tried code {step.trial}, not {code + bit}")
        if step.passed_first or step.passed_second:
            code = step.trial
            timed = step
    extra = trials[trim.BITS:]
    if timed is None:
        if len(extra) != 1 or extra[0].trial != 0:
            raise SearchError("no bit was kept, and code 0 was not charged once more")
        timed = extra[0]
    elif extra:
        raise SearchError(f"{len(extra)} steps after the search")
    return code, timed


def offset_decided(trials):
    """Steps whose two decisions disagree, so that the comparator's offset decided them."""
    return sum(1 for step in trials[:trim.BITS] if step.passed_first != step.passed_second)


def rc(step):
    """RC at the step's code over its design value at c = 1, from the 63% time of the charge.

    The 39% point must come at half that time, as it does for a single RC.
    """
    if not step.tau_one > 0 or not step.tau_half > 0:
        raise SearchError(f"code {step.trial}: the charge did not reach 63% of the reference step")
    shape = step.tau_one / (2 * step.tau_half)
    if abs(shape - 1) > SHAPE_TOLERANCE:
        raise SearchError(f"code {step.trial}: the 63% time is {shape:.3f} times twice the 39% time")
    return step.tau_one / DESIGN_TAU


# RUN
def nominal(header, seed):
    """True for the run without mismatch, from the sign-off header and the sample's seed."""
    switches = MISMATCH_SWITCH.findall(header)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise SearchError("the header sets no single MC_MM_SWITCH of 0 or 1")
    without = switches[0] == "0"
    if without != (not seed):
        raise SearchError(f"MC_MM_SWITCH={switches[0]} disagrees with SIGNOFF_SEED={seed!r}")
    return without


def figures(text, corner, is_nominal):
    trials = steps(text)
    code, timed = search(trials)
    if printed_code(text) != code:
        raise SearchError(f"the deck found code {printed_code(text)}, its steps give {code}")
    result = {"code": code, "rc": rc(timed), "offset_decided": offset_decided(trials)}
    # The crossings outside CI have corners of their own, with no code in the table.
    if is_nominal and corner in trim.CODES:
        result["code_error"] = code - trim.corner_code(corner)
    return result


def run(folder):
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    deck = decks.prepare(DECK, Path(folder) / "search", header, netlist, init)
    decks.run_together([deck])
    text = (deck.parent / "ngspice.log").read_text()
    is_nominal = nominal(Path(header).read_text(), os.environ.get("SIGNOFF_SEED", ""))
    return figures(text, os.environ.get("SIGNOFF_CORNER", ""), is_nominal)


def main(argv=None):
    return decks.bench_main(__doc__.splitlines()[0], run, (KeyError,), argv)


if __name__ == "__main__":
    sys.exit(main())
