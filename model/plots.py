"""Datasheet plots from the model at each corner's trim code: -6 dBFS spectra, SNDR against
level, and the first virtual ground with and without the assistant."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import run as model_run
from model.sweep import CORNERS
from scripts import spectrum, trim

DOC = model_run.ROOT / "doc"
TRACE_CLOCKS = 128
TRACE_SHOWN = 8


def spectra(binary, folder, png):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        code = trim.corner_code(corner)
        sndr, _, record = model_run.tone(binary, model_run.PARAMS / f"{corner}.txt", folder,
                                         code=code)
        power = spectrum.power_spectrum(record, model_run.TONE_CLOCKS)
        frequency = np.arange(power.size) * model_run.FCLK / model_run.TONE_CLOCKS
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-20), linewidth=0.5,
                      label=f"{corner}, code {code}, SNDR {sndr:.1f} dB")
    axes.axvline(20e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Model, -6 dBFS, {model_run.TONE_CLOCKS} clocks, Hann")
    figure.tight_layout()
    figure.savefig(png)


def read_sweep_table(path):
    """Level column and one SNDR column a corner from the committed sweep result."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == len(CORNERS) + 1 and re.fullmatch(r"-?\d+", cells[0]):
            rows[int(cells[0])] = [float(cell.rstrip("*")) for cell in cells[1:]]
    if not rows:
        raise ValueError(f"{path} holds no level table")
    levels = np.array(sorted(rows))
    return levels, np.array([rows[level] for level in levels])


def level_plot(table, png):
    levels, values = read_sweep_table(table)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        axes.plot(levels, values[:, index], marker=".", linewidth=0.8,
                  label=f"{corner}, code {trim.corner_code(corner)}")
    axes.axhline(72, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Model, SNDR against input level")
    figure.tight_layout()
    figure.savefig(png)


def ground_plot(binary, folder, png):
    """vg over a few clocks at +half scale, with the assistant and with it removed."""
    params = model_run.read_params(model_run.PARAMS / "tt.txt")
    without = {**params, "assist_error": -1.0, "assist_dac_error": -1.0}
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, values in (("with the assistant", params), ("without", without)):
        path = Path(folder) / f"ground_{name.split()[0]}.txt"
        model_run.write_params(path, values)
        trace = Path(folder) / f"trace_{name.split()[0]}.txt"
        model_run.run(binary, path, TRACE_CLOCKS, Path(folder) / "ground_bits.txt",
                      dc=model_run.FULL_SCALE / 2, trace=trace, code=trim.corner_code("tt"))
        time, _, ground, _, _ = np.loadtxt(trace, unpack=True)
        shown = time >= time[-1] - TRACE_SHOWN / model_run.FCLK
        peak = np.max(np.abs(ground[time > 32 / model_run.FCLK])) * 1e3
        axes.plot((time[shown] - time[shown][0]) * 1e6, ground[shown] * 1e3, linewidth=0.8,
                  label=f"{name}, peak {peak:.1f} mV")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vg, differential (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Model at tt, +half scale, last {TRACE_SHOWN} of {TRACE_CLOCKS} clocks")
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(model_run.ROOT / "build" / "model"))
    args = parser.parse_args(argv)
    binary = model_run.build(args.build)
    folder = Path(args.build) / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    spectra(binary, folder, DOC / "model_spectra.png")
    level_plot(model_run.ROOT / "model" / "sweep_result.md", DOC / "model_sndr_level.png")
    ground_plot(binary, folder, DOC / "model_virtual_ground.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
