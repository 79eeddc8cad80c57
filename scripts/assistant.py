"""Linearity of the first integrator's assistant transconductor, read from its swept transfer."""

import numpy as np

from scripts.waveform import WaveformError, read_wrdata

FULL_SCALE = 0.9  # V peak differential
HALF_SCALE = 0.45
GRID_STEP = 1e-3  # V
SINE_POINTS = 1024
CURRENTS = ("stage1", "output")


def read_sweep(path):
    """Input grid from -FULL_SCALE to +FULL_SCALE and each current resampled onto it."""
    columns = read_wrdata(path, ["vd", *CURRENTS])
    swept = columns["vd"]
    if np.any(np.diff(swept) <= 0):
        raise WaveformError(f"{path}: the swept input does not rise monotonically")
    if swept[0] > -FULL_SCALE or swept[-1] < FULL_SCALE:
        raise WaveformError(
            f"{path}: sweep spans {swept[0]:.4g} to {swept[-1]:.4g} V, full scale is +-{FULL_SCALE} V")
    steps = int(round(2 * FULL_SCALE / GRID_STEP))
    grid = np.linspace(-FULL_SCALE, FULL_SCALE, steps + 1)
    return grid, {name: np.interp(grid, swept, columns[name]) for name in CURRENTS}


def harmonic_dbc(grid, current, amplitude, order=3):
    """Harmonic of the current for a sine of `amplitude` at the input, against its fundamental."""
    if amplitude > max(-grid[0], grid[-1]):
        raise WaveformError(f"a sine of {amplitude} V runs off the sweep")
    phase = 2 * np.pi * np.arange(SINE_POINTS) / SINE_POINTS
    spectrum = np.fft.rfft(np.interp(amplitude * np.sin(phase), grid, current))
    return 20 * np.log10(abs(spectrum[order]) / abs(spectrum[1]))


def odd_fit(grid, current):
    """a1, a3 and a5 of a least-squares fit; the constant term takes the offset."""
    basis = np.column_stack([np.ones_like(grid), grid, grid**3, grid**5])
    coefficients = np.linalg.lstsq(basis, current, rcond=None)[0]
    return coefficients[1:]


def deviation_pct(grid, current):
    """Largest distance from the straight-line fit, in % of the line's full-scale current."""
    slope, offset = np.polyfit(grid, current, 1)
    residual = current - (slope * grid + offset)
    return 100 * float(np.max(np.abs(residual))) / abs(slope * FULL_SCALE)


def slope_ratio(grid, current):
    """Smallest incremental slope over the sweep, against the slope at zero input."""
    slope = np.gradient(current, grid)
    at_zero = np.interp(0.0, grid, slope)
    if at_zero == 0:
        raise WaveformError("the transfer is flat at zero input")
    return float(np.min(slope / at_zero))


def figures(path):
    grid, currents = read_sweep(path)
    result = {}
    for name, current in currents.items():
        a1, a3, _ = odd_fit(grid, current)
        result[f"hd3_{name}_dbc"] = harmonic_dbc(grid, current, HALF_SCALE)
        result[f"cubic_{name}_per_v2"] = a3 / a1
        result[f"deviation_{name}_pct"] = deviation_pct(grid, current)
        result[f"gm_{name}_ua_per_v"] = a1 * 1e6
    result["min_slope_ratio"] = min(slope_ratio(grid, current) for current in currents.values())
    return result
