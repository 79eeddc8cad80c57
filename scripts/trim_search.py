"""The RC tuner's trim search at one corner and sample: the code that the search state machine's
own RTL finds on the transistor replica, and the replica's RC at that code."""

import os
import re
import shutil
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from scripts import decks, icarus, post, trim, waveform

DECK = decks.BENCHES / "trim_search.sp"
RTL = (decks.ROOT / "rtl" / "rc_search.sv", decks.ROOT / "rtl" / "reset_synchronizer.sv")
COSIM_TOP = decks.BENCHES / "rc_search_cosim.sv"
VVP = "rc_search.vvp"
COMPILE_TIMEOUT = 120  # s

# REPLICA
# RC at c = 1 is two resistor units against the 20 capacitor units of C2 at c = 1.
UNIT_OHMS = 180e3
UNIT_FARADS = 0.26e-12
RESISTOR_UNITS = 2
DESIGN_TAU = RESISTOR_UNITS * UNIT_OHMS * trim.UNITS_NOMINAL * UNIT_FARADS
SHAPE_TOLERANCE = 0.03  # the 63% time against twice the 39% time

# SEQUENCE
CHARGE_CLOCKS = 7         # a search step
CHECK_CHARGE_CLOCKS = 14  # the ready check, the only charge at code 0
CHARGE_TOLERANCE = 2e-9   # s, on the clocks of charge
RESET_TOLERANCE = 10e-3  # V, replica against VREFN when the charge starts
READ_BEFORE = 1e-9       # s, decision read this long before the strobe ends
STEPS = 1 + trim.BITS    # the ready check at code 0, then the search

SIMULATOR_ERROR = re.compile(r"^error\b.*$", re.MULTILINE | re.IGNORECASE)
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
COLUMNS = ("xtuner.x", "xtuner.chg_on", "rst", "dout", "tuner_clk", "swap", "t0", "t1", "t2", "t3",
           "f0", "f1", "f2", "f3", "done")

Step = namedtuple("Step", "trial passed_first passed_second tau_half tau_one")


class SearchError(decks.DeckError):
    pass


# WAVEFORM
def edges(time, signal, level, rising):
    """Interpolated times at which `signal` crosses `level` upwards, or downwards."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def bits_at(columns, prefix, instant, half):
    return sum(int(value_at(columns["time"], columns[f"{prefix}{bit}"], instant) > half) << bit
               for bit in range(trim.BITS))


def first_crossing(time, signal, level, start, end):
    """Time from `start` to the first upward crossing of `level` before `end`, or 0 if none."""
    crossings = [instant for instant in edges(time, signal, level, True) if start <= instant <= end]
    return crossings[0] - start if crossings else 0.0


def decision_reads(strobes, end, charge):
    """The instants, just before the end of the first two comparator strobes after a charge, at
    which its two decisions are read."""
    after = strobes[strobes > end]
    if len(after) < 2:
        raise SearchError(f"{charge} is followed by {len(after)} comparator strobes, two are needed")
    return after[:2] - READ_BEFORE


def passes(columns, reads, half):
    """Whether each decision says that the replica passed the tap: DOUT high with SWAP low, and
    DOUT low with SWAP high."""
    first, second = (value_at(columns["time"], columns["dout"], instant) > half for instant in reads)
    return first, not second


def trials(columns, tper, supply, top, bottom):
    """Every charge of the record as a Step, in order, and the code that the RTL set at its end,
    or None if DONE is still low there.

    A charge runs from the rising to the falling edge of the replica's gated CHG, for seven
    clocks in a search step and fourteen in the ready check at code 0. Its two decisions are
    DOUT just before the end of the first two comparator strobes after it, the first with SWAP
    low and the second with SWAP high.
    """
    time = columns["time"]
    half = supply / 2
    starts = edges(time, columns["xtuner.chg_on"], half, True)
    ends = edges(time, columns["xtuner.chg_on"], half, False)
    strobes = edges(time, columns["tuner_clk"], half, False)
    # A charge that the end of the record cuts short is no step.
    if len(starts) == len(ends) + 1:
        starts = starts[:-1]
    if len(starts) != len(ends) or np.any(ends < starts):
        raise SearchError(f"{len(starts)} charges start and {len(ends)} end")
    found = []
    for index, (start, end) in enumerate(zip(starts, ends), start=1):
        trial = bits_at(columns, "t", start, half)
        clocks = CHECK_CHARGE_CLOCKS if trial == 0 else CHARGE_CLOCKS
        if abs(end - start - clocks * tper) > CHARGE_TOLERANCE:
            raise SearchError(f"charge {index} at code {trial} lasts {(end - start) / tper:.4f} clocks, "
                              f"not {clocks}")
        # The replica floats for the clock between reset and charge and leaks 2 to 6 mV up,
        # so its time constant is timed from where the charge starts.
        x_start = value_at(time, columns["xtuner.x"], start)
        if abs(x_start - bottom) > RESET_TOLERANCE:
            raise SearchError(f"charge {index} starts at {x_start:.4f} V, not at VREFN ({bottom:.4f} V)")
        level_half = x_start + (1 - np.exp(-0.5)) * (top - x_start)
        level_one = x_start + (1 - np.exp(-1)) * (top - x_start)
        if value_at(time, columns["rst"], start) > half:
            raise SearchError(f"charge {index} starts while RST is high")
        reads = decision_reads(strobes, end, f"charge {index}")
        if index < len(starts) and reads[1] > starts[index]:
            raise SearchError(f"charge {index + 1} starts before the decisions of charge {index}")
        swaps = [value_at(time, columns["swap"], instant) > half for instant in reads]
        if swaps != [False, True]:
            raise SearchError(f"charge {index}: SWAP reads {swaps} at its two decisions")
        first, second = passes(columns, reads, half)
        found.append(Step(trial, first, second,
                          first_crossing(time, columns["xtuner.x"], level_half, start, end),
                          first_crossing(time, columns["xtuner.x"], level_one, start, end)))
    if not found:
        raise SearchError("the record holds no charge of the replica")
    last = time[-1]
    if value_at(time, columns["done"], last) <= half:
        return found, None
    return found, bits_at(columns, "f", last, half)


# SEARCH
def search(steps):
    """The code found, and the step that timed the replica at it.

    The first step is the ready check at code 0, which both decisions must pass. A bit is then
    dropped only when both decisions say that the replica fell short of the tap, so a step that
    the comparator's offset decided keeps its bit. Code 0 is timed by the ready check.
    """
    if len(steps) != STEPS:
        raise SearchError(f"the record holds {len(steps)} charges, {STEPS} are needed")
    check = steps[0]
    if check.trial != 0:
        raise SearchError(f"the ready check charged code {check.trial}, not 0")
    if not (check.passed_first and check.passed_second):
        raise SearchError("the ready check at code 0 did not pass with both decisions")
    code = 0
    timed = check
    for index, step in enumerate(steps[1:]):
        bit = 2 ** (trim.BITS - 1 - index)
        if step.trial != code + bit:
            raise SearchError(f"step {index + 1} tried code {step.trial}, not {code + bit}")
        if step.passed_first or step.passed_second:
            code = step.trial
            timed = step
    return code, timed


def offset_decided(steps):
    """Search steps whose two decisions disagree, so that the comparator's offset decided them."""
    return sum(1 for step in steps[1:] if step.passed_first != step.passed_second)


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


def figures(steps, logic_code, corner, is_nominal):
    code, timed = search(steps)
    if logic_code != code:
        raise SearchError(f"the state machine set code {logic_code}, its decisions give {code}")
    result = {"code": code, "rc": rc(timed), "offset_decided": offset_decided(steps)}
    # The crossing corners of passives against transistors have no code in the table.
    if is_nominal and corner in trim.CODES:
        result["code_error"] = code - trim.corner_code(corner)
    return result


def compile_rtl(folder):
    if shutil.which("iverilog") is None:
        raise SearchError("iverilog is not on PATH")
    try:
        icarus.compile_sources(Path(folder) / VVP, [COSIM_TOP, *RTL], timeout=COMPILE_TIMEOUT)
    except icarus.BenchError as error:
        raise SearchError(str(error)) from error


def read_record(folder, text, names=COLUMNS, deck=DECK):
    """The record's columns, and the supply and reference levels that the deck printed."""
    errors = SIMULATOR_ERROR.findall(text)
    if errors:
        raise SearchError(f"ngspice: {errors[0].strip()}")
    printed = decks.printed_figures(text, deck.stem)
    levels = {name: decks.need(printed, name, deck.stem) for name in ("supply_v", "top_v", "bottom_v")}
    return waveform.read_wrdata(Path(folder) / "search.dat", names), levels, printed


def search_currents(printed):
    """Mean supply and reference currents while the search runs, in uA."""
    return {name: decks.need(printed, name, DECK.stem)
            for name in ("search_vdd_ua", "search_vrefp_ua", "search_vrefn_ua")}


def run(folder):
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    deck = decks.prepare(DECK, Path(folder) / "search", header, netlist, init)
    compile_rtl(deck.parent)
    decks.run_together([deck])
    text = (deck.parent / "ngspice.log").read_text()
    columns, levels, printed = read_record(deck.parent, text)
    tper = 1.0 / post.corner_value("fclk")
    steps, logic_code = trials(columns, tper, levels["supply_v"], levels["top_v"], levels["bottom_v"])
    # A search that has not ended has no code and no RC, so their rows fail on the missing figure.
    if logic_code is None:
        checks = [step for step in steps if step.trial == 0]
        if checks:
            print(f"DONE still low at the end of the record, after {len(checks)} ready checks; "
                  f"r c at code 0 {rc(checks[0]):.4f}", file=sys.stderr)
        return {"done": 0, "ready_checks": len(checks), **search_currents(printed)}
    is_nominal = nominal(Path(header).read_text(), os.environ.get("SIGNOFF_SEED", ""))
    result = figures(steps, logic_code, os.environ.get("SIGNOFF_CORNER", ""), is_nominal)
    return {"done": 1, **result, **search_currents(printed)}


def main(argv=None):
    return decks.bench_main(__doc__.splitlines()[0], run, (KeyError, waveform.WaveformError, post.BenchError), argv)


if __name__ == "__main__":
    sys.exit(main())
