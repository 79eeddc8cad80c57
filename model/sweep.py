"""SNDR against input level at each corner's trim code, and the -6 dBFS figures before and after
the trim."""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

from model import run as model_run
from model.loop import CORNERS as LOOP_CORNERS
from scripts import trim
from scripts.spectrum import SpectrumError, sndr_db

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = tuple(range(-80, -10, 5)) + tuple(range(-10, 1))   # dBFS
SWEEP_CLOCKS = 1 << 16
SWEEP_BIN = 27                                              # 1.055 kHz
OVERLOAD_DROP = 6.0                                         # dB below the straight line
UNTRIMMED_CODE = 4                                          # c = 1.00, the loop before the trim
WIDTH = 100


def sweep(binary, params, folder, code=None):
    """(level, SNDR, detector trips) for every level."""
    rows = []
    for level in LEVELS:
        amplitude = model_run.FULL_SCALE * 10 ** (level / 20)
        tone_hz = SWEEP_BIN * model_run.FCLK / SWEEP_CLOCKS
        out = Path(folder) / f"sweep_{level:+d}.txt"
        bits, trips = model_run.run_counted(binary, params, model_run.TONE_SETTLE + SWEEP_CLOCKS,
                                            out, amplitude=amplitude, tone_hz=tone_hz, code=code)
        try:
            value = sndr_db(bits[model_run.TONE_SETTLE:], SWEEP_CLOCKS, model_run.FCLK, SWEEP_BIN)
        except SpectrumError:
            value = float("nan")
        rows.append((level, value, trips))
    return rows


def summary(rows):
    """Peak SNDR and its level, dynamic range, the level where the loop overloads, first trip."""
    levels = np.array([row[0] for row in rows], dtype=float)
    values = np.array([row[1] for row in rows])
    # SNDR rises dB for dB between -50 and -20 dBFS, so the line through those points gives the
    # range; further down, idle tones of the single-bit loop set the floor
    linear = (levels >= -50) & (levels <= -20)
    intercept = float(np.mean(values[linear] - levels[linear]))
    peak = int(np.nanargmax(values))
    overload = next((level for level, value in zip(levels, values)
                     if level > levels[peak] and not value > intercept + level - OVERLOAD_DROP
                     and not value > values[peak] - OVERLOAD_DROP), None)
    tripped = next((row[0] for row in rows if row[2] > 0), None)
    return {"peak_sndr_db": float(values[peak]), "peak_level_dbfs": float(levels[peak]),
            "dynamic_range_db": intercept, "overload_dbfs": overload, "trip_dbfs": tripped}


def level_text(level):
    return "never" if level is None else f"{level}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(model_run.ROOT / "build" / "model"))
    parser.add_argument("--out", default=str(model_run.ROOT / "model" / "sweep_result.md"))
    args = parser.parse_args(argv)
    binary = model_run.build(args.build)
    work = Path(args.build) / "runs"
    work.mkdir(parents=True, exist_ok=True)

    results = {}
    for corner in CORNERS:
        params = model_run.PARAMS / f"{corner}.txt"
        code = trim.corner_code(corner)
        results[corner] = sweep(binary, params, work, code=code)
        results[corner + "_before"] = model_run.tone_set(binary, params, work, code=UNTRIMMED_CODE)
        results[corner + "_after"] = model_run.tone_set(binary, params, work, code=code)

    lines = ["# Model SNDR against level", "", textwrap.fill(
        "Made by `make model-sweep` (model/sweep.py) from the parameters in model/params, with "
        "each corner at its own trim code from scripts/trim.py. Each level is one "
        f"{SWEEP_CLOCKS}-clock record of a tone on bin {SWEEP_BIN} (1.055 kHz). The -6 dBFS "
        f"figures are the mean of {len(model_run.ROW_BINS)} records of {model_run.TONE_CLOCKS} "
        "clocks near 1 kHz, as the model bench takes them.", WIDTH), ""]
    lines += ["| level (dBFS) | " + " | ".join(f"{corner}, code {trim.corner_code(corner)}"
                                               for corner in CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for index, level in enumerate(LEVELS):
        cells = [f"{results[corner][index][1]:.1f}" + ("*" if results[corner][index][2] else "")
                 for corner in CORNERS]
        lines.append(f"| {level} | " + " | ".join(cells) + " |")
    lines += ["", "A star marks a level at which the overload detector tripped.", ""]

    lines += ["| corner | peak SNDR (dB) | at (dBFS) | dynamic range (dB) | overloads from (dBFS) "
              "| detector trips from (dBFS) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = summary(results[corner])
        lines.append(f"| {corner} | {figures['peak_sndr_db']:.1f} | {figures['peak_level_dbfs']:.0f} "
                     f"| {figures['dynamic_range_db']:.1f} | {level_text(figures['overload_dbfs'])} "
                     f"| {level_text(figures['trip_dbfs'])} |")

    lines += ["", "## Before and after the trim", "", textwrap.fill(
        f"Before is code {UNTRIMMED_CODE} (c = {trim.factor(UNTRIMMED_CODE):.2f}), which stands for "
        "the untrimmed C2 and Rg, and after is the corner's own code. Both run on the same "
        "parameters, measured at the corner's code, with t2 and Rg C1 scaled by the code's factor. "
        "The RC factor r of each corner is the one in model/loop.py.", WIDTH), "",
              "| corner | r | code | c | r c | SNDR before (dB) | HD3 before (dBc) "
              "| SNDR after (dB) | HD3 after (dBc) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        code = trim.corner_code(corner)
        r = LOOP_CORNERS[corner][0]
        before, after = results[corner + "_before"], results[corner + "_after"]
        lines.append(f"| {corner} | {r:.3f} | {code} | {trim.factor(code):.2f} "
                     f"| {r * trim.factor(code):.3f} | {before[0]:.2f} | {before[1]:.1f} "
                     f"| {after[0]:.2f} | {after[1]:.1f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    np.savez(Path(args.build) / "sweep.npz",
             **{corner: np.array(results[corner]) for corner in CORNERS})
    return 0


if __name__ == "__main__":
    sys.exit(main())
