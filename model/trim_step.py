"""Trim code stepped by one in the middle of a -6 dBFS tone at each corner: detector trips, and
the SNDR across and after the step against the same records without it."""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

from model import run as model_run
from model.sweep import CORNERS
from scripts import spectrum, trim

RECORD = 1 << 16
TONE_BIN = 27           # 1.055 kHz
LEVEL_DBFS = -6.0
AFTER = 256             # clocks from the step to the start of the record after it

# One record's SNDR moves by up to about 0.7 dB from one run of the loop to the next, so a stepped
# record is held to the worse steady one less 1 dB. The tone's own level moves far less.
TOLERANCE_DB = 1.0
LEVEL_TOLERANCE_DB = 0.05
WIDTH = 100


def neighbours(code):
    """The codes one step up and one step down that exist."""
    return [code + step for step in (1, -1) if 0 <= code + step < 2 ** trim.BITS]


def step_case(binary, params, folder, code, new_code, record=RECORD, tone_bin=TONE_BIN,
              after=AFTER):
    """The loop at `code` stepped to `new_code` with the step in the middle of the first record.

    The steady runs share the stepped run's noise sequence, so all three are identical up to the
    step and differ only by what the step leaves behind.
    """
    step_clock = model_run.TONE_SETTLE + record // 2
    clocks = step_clock + after + record
    amplitude = model_run.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    stimulus = {"amplitude": amplitude, "tone_hz": tone_bin * model_run.FCLK / record}
    folder = Path(folder)

    stepped, trips = model_run.run_counted(binary, params, clocks, folder / "stepped.txt",
                                           code=code, step=(new_code, step_clock), **stimulus)
    before, before_trips = model_run.run_counted(binary, params, clocks, folder / "before.txt",
                                                 code=code, **stimulus)
    settled, settled_trips = model_run.run_counted(binary, params, clocks, folder / "settled.txt",
                                                   code=new_code, **stimulus)

    def sndr(bits, start):
        return spectrum.sndr_db(bits[start:start + record], record, model_run.FCLK, tone_bin)

    def level(bits, start):
        power = spectrum.power_spectrum(bits[start:start + record], record)
        return 10 * np.log10(np.sum(power[tone_bin - spectrum.SIGNAL_HALF:
                                          tone_bin + spectrum.SIGNAL_HALF + 1]) / 0.5)

    across = step_clock - record // 2
    later = step_clock + after
    return {
        "code": code, "new_code": new_code, "step_clock": step_clock,
        "trips": trips, "steady_trips": before_trips + settled_trips,
        "identical_before_step": bool((stepped[:step_clock] == before[:step_clock]).all()),
        "across_db": sndr(stepped, across), "across_steady_db": sndr(before, across),
        "after_db": sndr(stepped, later), "after_steady_db": sndr(settled, later),
        "after_old_code_db": sndr(before, later),
        "level_change_db": level(stepped, later) - level(settled, later),
    }


def passed(case, tolerance=TOLERANCE_DB):
    return (case["trips"] == 0 and case["identical_before_step"]
            and case["across_db"] >= case["across_steady_db"] - tolerance
            and case["after_db"] >= min(case["after_steady_db"],
                                        case["after_old_code_db"]) - tolerance
            and abs(case["level_change_db"]) <= LEVEL_TOLERANCE_DB)


def report(results):
    lines = [
        "# Trim code stepped during a tone", "",
        textwrap.fill(
            "Made by `make model-trim-step` (model/trim_step.py) from the parameters in "
            "model/params. Each corner starts at its own trim code and steps by one, up and down, "
            f"in the middle of a {LEVEL_DBFS:g} dBFS tone on bin {TONE_BIN} of {RECORD} clocks "
            "(1.055 kHz). At the step an added C2 unit joins with no charge, a removed unit takes "
            "its charge with it, and Rg changes at once.", WIDTH), "",
        textwrap.fill(
            "The record across the step has the step in its middle and is compared with the same "
            f"record of the run without the step. The record after the step starts {AFTER} clocks "
            "later and is compared with the same record of runs that stayed at the new code and "
            "at the old code. All runs share one noise sequence, so they are identical up to the "
            "step. The tone level is that of the record after the step against the run at the "
            "new code.", WIDTH), "",
        "| corner | step | detector trips | SNDR across the step (dB) | without the step (dB) "
        "| SNDR after the step (dB) | at the new code (dB) | at the old code (dB) "
        "| tone level change (dB) | result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, case in results:
        lines.append(
            f"| {corner} | {case['code']} to {case['new_code']} | {case['trips']} "
            f"| {case['across_db']:.2f} | {case['across_steady_db']:.2f} | {case['after_db']:.2f} "
            f"| {case['after_steady_db']:.2f} | {case['after_old_code_db']:.2f} "
            f"| {abs(case['level_change_db']):.3f} | {'pass' if passed(case) else 'FAIL'} |")
    lines += ["", textwrap.fill(
        f"A step passes with no detector trip, each stepped record's SNDR at most {TOLERANCE_DB:g} "
        "dB below the worse of the runs that it is compared with, and a tone level within "
        f"{LEVEL_TOLERANCE_DB:g} dB. One record's SNDR moves by up to about 0.7 dB from one run of "
        "the loop to the next.", WIDTH)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(model_run.ROOT / "build" / "model"))
    parser.add_argument("--out", default=str(model_run.ROOT / "model" / "trim_step_result.md"))
    args = parser.parse_args(argv)
    try:
        binary = model_run.build(args.build)
        results = []
        for corner in CORNERS:
            code = trim.corner_code(corner)
            for new_code in neighbours(code):
                work = Path(args.build) / "trim_step" / f"{corner}_{code}_{new_code}"
                work.mkdir(parents=True, exist_ok=True)
                params = model_run.PARAMS / f"{corner}.txt"
                results.append((corner, step_case(binary, params, work, code, new_code)))
    except (model_run.ModelError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    text = report(results)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0 if all(passed(case) for _, case in results) else 1


if __name__ == "__main__":
    sys.exit(main())
