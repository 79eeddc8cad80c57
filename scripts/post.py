"""Figures of the transient benches, read from the waveforms that each deck leaves in its run folder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from scripts import assistant, waveform

DC_SETTLE = 32
DC_CLOCKS = 256
SWING_SETTLE = 32
SWING_CLOCKS = 128
V1_RANGE = 0.6  # V differential, as the DC transfer bench holds v1
OVERLOAD_CLOCKS = 100
OVERLOAD_WAIT = 64
OVERLOAD_WINDOW = 256
FIRST_EDGE = 0.5  # periods; every deck's clock source rises first at Ts / 2
STARTUP_TIMINGS = ("running", "late")  # clock through the supply ramp, clock from its end
STARTUP_FINAL_SPAN = 5e-6  # s
OUTPUT_CM = 0.9  # V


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


def dc_transfer(folder):
    figures = {}
    for sign, ideal in (("plus", 0.5), ("minus", -0.5)):
        bits = decisions(folder / f"dc_{sign}.dat", DC_SETTLE, DC_CLOCKS)
        figures[f"error_{sign}_pct"] = waveform.transfer_error_pct(bits, ideal)
        figures[f"mean_{sign}"] = float(bits.mean())
    return figures


def swing_window():
    period = 1.0 / corner_value("fclk")
    start = (FIRST_EDGE + SWING_SETTLE) * period
    return start, start + SWING_CLOCKS * period


def vg_swing(folder):
    columns = waveform.read_wrdata(folder / "vg.dat", ["vgp", "vgn"])
    peak = waveform.peak_differential(columns["time"], columns["vgp"], columns["vgn"], *swing_window())
    return {"peak_mv": peak * 1e3}


def int1_alone(folder):
    columns = waveform.read_wrdata(folder / "int1.dat", ["vgp", "vgn", "outp", "outn"])
    window = swing_window()
    vg = waveform.peak_differential(columns["time"], columns["vgp"], columns["vgn"], *window)
    v1 = waveform.peak_differential(columns["time"], columns["outp"], columns["outn"], *window)
    figures = {"vg_peak_mv": vg * 1e3, "v1_peak_v": v1}
    if v1 > V1_RANGE:
        raise PartialFigures(figures, f"v1 reaches {v1:.3f} V, beyond its +-{V1_RANGE} V differential range")
    return figures


def overload(folder):
    bits = decisions(folder / "overload.dat", OVERLOAD_CLOCKS + OVERLOAD_WAIT, OVERLOAD_WINDOW)
    return {"error_pct": waveform.transfer_error_pct(bits, 0.5), "mean": float(bits.mean())}


def startup(folder):
    """Worse of the two clock timings for each integrator's output common mode."""
    settle = {}
    error = {}
    failures = []
    for timing in STARTUP_TIMINGS:
        columns = waveform.read_wrdata(folder / f"startup_{timing}.dat", ["cm1", "cm2"])
        time = columns["time"]
        for stage, column in (("int1", "cm1"), ("int2", "cm2")):
            values = columns[column]
            # The largest distance over the final span, not its mean, so that a loop locked in a
            # limit cycle about 0.9 V still reads as far off.
            final = values[time >= time[-1] - STARTUP_FINAL_SPAN]
            error.setdefault(stage, []).append(float(np.max(np.abs(final - OUTPUT_CM))) * 1e3)
            try:
                seconds = waveform.settling_time(time, values, final_span=STARTUP_FINAL_SPAN)
                settle.setdefault(stage, []).append(seconds * 1e6)
            except waveform.WaveformError as problem:
                failures.append(f"{column}, clock {timing}: {problem}")

    figures = {}
    for stage in ("int1", "int2"):
        if len(settle.get(stage, [])) == len(STARTUP_TIMINGS):
            figures[f"{stage}_settle_us"] = max(settle[stage])
    for stage in ("int1", "int2"):
        figures[f"{stage}_cm_error_mv"] = max(error[stage])
    if failures:
        raise PartialFigures(figures, "; ".join(failures))
    return figures


def assist_sweep(folder):
    return assistant.figures(folder / "assist.dat")


BENCHES = {"dc_transfer": dc_transfer, "vg_swing": vg_swing, "startup": startup,
           "overload": overload, "assist_sweep": assist_sweep,
           "int1_alone": int1_alone}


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
    except (BenchError, waveform.WaveformError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
