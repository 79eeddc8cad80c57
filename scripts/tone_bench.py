"""The whole modulator's -6 dBFS tone on transistors: two records run side by side, one spectrum.

benches/tone.sp holds one record, 64 clocks to settle and 2048 to keep, with the tone on bin 3.
This runs it twice at once, with the tone starting at 0 and at 90 degrees, each as its own ngspice
process, and averages the two records' Hann power spectra before it reads SNDR and HD3. Two
records of 2048 clocks take half the wall time of one of 4096; the spread of the figure against
one record of either length is in the Yermod design notes, section Simulation cost.
"""

import sys
from pathlib import Path

import numpy as np

from scripts import decks, post, spectrum, waveform

SETTLE = 64
CLOCKS = 2048
SIGNAL_BIN = 3
RECORDS = (("phase_0", 0), ("phase_90", 90))  # folder, tone_phase in degrees
DECK = decks.BENCHES / "tone.sp"


def figures(records, fclk, peaks):
    """SNDR, HD3 and mean of the averaged records, with the largest integrator peaks."""
    bits = np.array(records)
    result = {"sndr_db": spectrum.sndr_db(bits, CLOCKS, fclk, SIGNAL_BIN),
              "hd3_dbc": spectrum.harmonic_dbc(bits, CLOCKS, SIGNAL_BIN),
              "mean": float(bits.mean())}
    for name in ("v1_peak_v", "v2_peak_v"):
        result[name] = max(decks.need(peak, name, "tone") for peak in peaks)
    return result


def run(folder):
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    prepared = [decks.prepare(DECK, folder / name, header, netlist, init, {"tone_phase": phase})
                for name, phase in RECORDS]
    peaks = decks.run_together(prepared)
    fclk = post.corner_value("fclk")
    records = read_records(folder, fclk, post.corner_value("vdd"))
    return figures(records, fclk, peaks)


def read_records(folder, fclk, vdd):
    """The kept bitstreams of a finished run, for the datasheet's spectrum."""
    return [post.decisions(Path(folder) / name / "tone.dat", SETTLE, CLOCKS, fclk, vdd)
            for name, _ in RECORDS]


def main(argv=None):
    return decks.bench_main(__doc__.splitlines()[0], run, (post.BenchError, waveform.WaveformError,
                                                         spectrum.SpectrumError), argv)


if __name__ == "__main__":
    sys.exit(main())
