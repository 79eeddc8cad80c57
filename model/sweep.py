"""SNDR against input level and the -6 dBFS spectra of the model at each corner's parameters."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import run as model_run
from scripts.spectrum import SpectrumError, sndr_db

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS = tuple(range(-80, -10, 5)) + tuple(range(-10, 1))   # dBFS
SWEEP_CLOCKS = 1 << 16
SWEEP_BIN = 27                                              # 1.055 kHz
OVERLOAD_DROP = 6.0                                         # dB below the straight line


def sweep(binary, params, folder):
    """(level, SNDR, detector trips) for every level."""
    rows = []
    for level in LEVELS:
        amplitude = model_run.FULL_SCALE * 10 ** (level / 20)
        tone_hz = SWEEP_BIN * model_run.FCLK / SWEEP_CLOCKS
        out = Path(folder) / f"sweep_{level:+d}.txt"
        bits, trips = model_run.run_counted(binary, params, model_run.TONE_SETTLE + SWEEP_CLOCKS,
                                            out, amplitude=amplitude, tone_hz=tone_hz)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(model_run.ROOT / "build" / "model"))
    parser.add_argument("--out", default=str(model_run.ROOT / "model" / "sweep_result.md"))
    args = parser.parse_args(argv)
    binary = model_run.build(args.build)
    work = Path(args.build) / "runs"
    work.mkdir(parents=True, exist_ok=True)

    lines = ["# Model SNDR against level", "",
             "Made by `make model-sweep` (model/sweep.py) from the parameters in model/params,",
             f"a {SWEEP_CLOCKS}-clock record for each level of a tone on bin {SWEEP_BIN}, and the",
             f"mean of {len(model_run.ROW_BINS)} records of {model_run.TONE_CLOCKS} clocks near 1 kHz "
             "for the -6 dBFS columns, as the model bench takes it.", ""]
    table = ["| level (dBFS) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    results = {}
    for corner in CORNERS:
        params = model_run.PARAMS / f"{corner}.txt"
        results[corner] = sweep(binary, params, work)
        sndr, hd3, _ = model_run.tone_set(binary, params, work)
        results[corner + "_tone"] = (sndr, hd3)
    for index, level in enumerate(LEVELS):
        cells = [f"{results[corner][index][1]:.1f}" + ("*" if results[corner][index][2] else "")
                 for corner in CORNERS]
        table.append(f"| {level} | " + " | ".join(cells) + " |")
    lines += table + ["", "A star marks a level at which the overload detector tripped.", ""]
    lines += ["| corner | peak SNDR (dB) | at (dBFS) | dynamic range (dB) | overloads from (dBFS) "
              "| detector trips from (dBFS) | SNDR at -6 dBFS (dB) | HD3 at -6 dBFS (dBc) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = summary(results[corner])
        sndr, hd3 = results[corner + "_tone"]
        lines.append(f"| {corner} | {figures['peak_sndr_db']:.1f} | {figures['peak_level_dbfs']:.0f} "
                     f"| {figures['dynamic_range_db']:.1f} | {figures['overload_dbfs']} "
                     f"| {figures['trip_dbfs']} | {sndr:.2f} | {hd3:.1f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    np.savez(Path(args.build) / "sweep.npz",
             **{corner: np.array(results[corner]) for corner in CORNERS})
    return 0


if __name__ == "__main__":
    sys.exit(main())
