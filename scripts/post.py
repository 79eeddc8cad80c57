"""Figures of the transient benches, read from the waveforms that each deck leaves in its run folder."""

import argparse
import os
import sys
from pathlib import Path

from scripts import spectrum, waveform

TONE_SETTLE = 64
TONE_CLOCKS = 4096
TONE_BIN = 3
DC_SETTLE = 32
DC_CLOCKS = 256
SWING_SETTLE = 32
SWING_CLOCKS = 128
FIRST_EDGE = 0.5  # periods; every deck's clock source rises first at Ts / 2


class BenchError(RuntimeError):
    pass


class PartialFigures(BenchError):
    """Some figures were read and others could not be; the run still fails."""

    def __init__(self, figures, message):
        super().__init__(message)
        self.figures = figures


def corner_value(name):
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        raise BenchError(f"{key} is not set")
    try:
        return float(text)
    except ValueError as error:
        raise BenchError(f"{key} is not a number: {text!r}") from error


def decisions(path, settle, clocks, fclk=None, vdd=None):
    """+1/-1 bitstream of DOUT over `clocks` clocks after `settle` clocks."""
    period = 1.0 / (fclk or corner_value("fclk"))
    vdd = vdd or corner_value("vdd")
    columns = waveform.read_wrdata(path, ["dout"])
    first_edge = (FIRST_EDGE + settle) * period
    instants = waveform.clock_instants(first_edge, period, clocks)
    return waveform.bitstream(columns["time"], columns["dout"], vdd, instants)


def tone(folder):
    bits = decisions(folder / "tone.dat", TONE_SETTLE, TONE_CLOCKS)
    rate = corner_value("fclk")
    return {"sndr_db": spectrum.sndr_db(bits, TONE_CLOCKS, rate, TONE_BIN),
            "hd3_dbc": spectrum.harmonic_dbc(bits, TONE_CLOCKS, TONE_BIN),
            "mean": float(bits.mean())}


def dc_transfer(folder):
    figures = {}
    for sign, ideal in (("plus", 0.5), ("minus", -0.5)):
        bits = decisions(folder / f"dc_{sign}.dat", DC_SETTLE, DC_CLOCKS)
        figures[f"error_{sign}_pct"] = waveform.transfer_error_pct(bits, ideal)
        figures[f"mean_{sign}"] = float(bits.mean())
    return figures


def vg_swing(folder):
    period = 1.0 / corner_value("fclk")
    columns = waveform.read_wrdata(folder / "vg.dat", ["vgp", "vgn"])
    start = (FIRST_EDGE + SWING_SETTLE) * period
    stop = start + SWING_CLOCKS * period
    peak = waveform.peak_differential(columns["time"], columns["vgp"], columns["vgn"], start, stop)
    return {"peak_mv": peak * 1e3}


def startup(folder):
    columns = waveform.read_wrdata(folder / "startup.dat", ["cm1", "cm2"])
    figures = {}
    failures = []
    for name, column in (("int1_settle_us", "cm1"), ("int2_settle_us", "cm2")):
        try:
            figures[name] = waveform.settling_time(columns["time"], columns[column]) * 1e6
        except waveform.WaveformError as error:
            failures.append(f"{column}: {error}")
    if failures:
        raise PartialFigures(figures, "; ".join(failures))
    return figures


BENCHES = {"tone": tone, "dc_transfer": dc_transfer, "vg_swing": vg_swing, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](Path(folder))
    except PartialFigures as error:
        for name, value in error.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    except (BenchError, waveform.WaveformError, spectrum.SpectrumError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
