"""Figures read from ngspice waveforms: bitstream, swing and settling."""

import numpy as np


class WaveformError(ValueError):
    pass


def _plain(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header:
        raise WaveformError(f"{path} has no header line")
    if not rows:
        raise WaveformError(f"{path} has no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path} rows do not match its {len(header)} header names")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")

    lowered = [_plain(name) for name in header]
    columns = {}
    for name in ("time",) + tuple(names):
        if _plain(name) not in lowered:
            raise WaveformError(f"{path} has no column {name}")
        columns[name] = table[:, lowered.index(_plain(name))]
    if np.any(np.diff(columns["time"]) < 0):
        raise WaveformError(f"{path} time column is not in order")
    return columns


def clock_instants(first_edge, period, clocks, phase=0.5):
    return first_edge + (np.arange(clocks) + phase) * period


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise WaveformError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise WaveformError(
            f"record spans {time[0]:.4g} to {time[-1]:.4g} s, samples wanted to {instants[-1]:.4g} s")
    return np.interp(instants, time, values)


def bitstream(time, logic, vdd, instants):
    """+1/-1 decisions of a logic waveform at `instants`; a level near vdd/2 is an error."""
    levels = sample(time, logic, instants)
    undecided = np.abs(levels - vdd / 2) < 0.4 * vdd
    if np.any(undecided):
        first = int(np.argmax(undecided))
        raise WaveformError(f"logic level {levels[first]:.3f} V at sample {first} is neither 0 nor 1")
    return np.where(levels > vdd / 2, 1.0, -1.0)


def transfer_error_pct(bits, ideal):
    """Distance of the bitstream mean from `ideal` (+-1 is full scale), in % of full scale."""
    bits = np.asarray(bits, dtype=float)
    if bits.size == 0:
        raise WaveformError("empty bitstream")
    if not np.all(np.isin(bits, (-1.0, 1.0))):
        raise WaveformError("a bitstream holds only +1 and -1")
    return abs(float(np.mean(bits)) - ideal) * 100.0


def window(time, start, stop):
    if stop <= start:
        raise WaveformError("window stop must follow its start")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, window wants {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("window holds fewer than two points")
    return inside


def peak_differential(time, positive, negative, start, stop):
    """Largest |positive - negative| inside the window."""
    inside = window(time, start, stop)
    return float(np.max(np.abs(positive[inside] - negative[inside])))


def settling_time(time, values, tolerance=0.01, final_span=5e-6):
    """Time after which `values` stays within `tolerance` of its final value.

    The final value is the mean over the last `final_span` seconds. A record that is still outside
    the band at its end, or whose band is never entered, is an error.
    """
    if time[-1] - time[0] <= 2 * final_span:
        raise WaveformError("record too short to find a final value")
    tail = time >= time[-1] - final_span
    final = float(np.mean(values[tail]))
    band = tolerance * abs(final)
    outside = np.abs(values - final) > band
    if np.any(outside[tail]):
        raise WaveformError(f"not settled within {tolerance:.1%} of {final:.4f} at the end of the record")
    if not np.any(outside):
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[last + 1])
