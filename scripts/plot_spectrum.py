"""Spectrum of a tone-bench bitstream, as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scripts import spectrum, tone_bench


def plot_record(bits, clocks, fclk, png, title, signal_bin=None, averaged=1):
    power = spectrum.power_spectrum(bits, clocks)
    frequency = np.arange(power.size) * fclk / clocks
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    full_scale = 0.5  # power of a sine of amplitude 1
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), linewidth=0.7)
    axes.axvline(20e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-160 if clocks > 8192 else -140, 0)
    axes.grid(True, which="both", linewidth=0.3)
    records = f"{averaged} records of {clocks} clocks averaged" if averaged > 1 else f"{clocks} clocks"
    axes.set_title(f"{title}, {records}, Hann", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the tone bench's run folder, holding one folder a record")
    parser.add_argument("png")
    parser.add_argument("--fclk", type=float, default=2.56e6)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    records = tone_bench.read_records(Path(args.folder), args.fclk, args.vdd)
    sndr = spectrum.sndr_db(records, tone_bench.CLOCKS, args.fclk, tone_bench.SIGNAL_BIN)
    plot_record(records, tone_bench.CLOCKS, args.fclk, args.png,
                f"{args.title} SNDR {sndr:.1f} dB in 20 kHz".strip(), averaged=len(records))
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
