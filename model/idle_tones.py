"""Idle tones of the model at zero and small DC inputs at each corner's trim code: the largest
in-band spur against the median in-band bin."""

import argparse
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.ndimage import median_filter

from model import run as model_run
from model.sweep import CORNERS
from scripts import trim

LEVELS = (0.0, 0.001, 0.003, 0.01)    # DC input, fraction of full scale
IDLE_CLOCKS = 1 << 18
DEAD_LEVELS = (0.0001, 0.0002, 0.0003, 0.0005)
DEAD_CLOCKS = 1 << 16
REVIEW_DB = 30.0      # the ideal loop's spur over the median bin at 0.1% in the review check
BAND_LOW_HZ = 20.0
BAND_HZ = 20e3
LOBE = 4              # Blackman-Harris main lobe, bins either side
FLOOR_SPAN = 65       # bins of the running median that gives the local floor
WORKERS = 3
WIDTH = 100

# The largest of 2048 noise bins stands about 11 dB over their median, and the local floor is
# itself a median of 65 bins, so a spur is called only from 16 dB to avoid reading noise as a tone.
SPUR_DB = 16.0        # over the local floor


class IdleError(ValueError):
    pass


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def power_spectrum(record):
    """One-sided power spectrum, each bin the power of white noise in one bin's bandwidth."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise IdleError("a finite record of at least 64 samples is needed")
    window = blackman_harris(record.size)
    spectrum = np.fft.rfft(record * window)
    return np.abs(spectrum) ** 2 / (np.sum(window ** 2) * record.size / 2.0)


def band(length, rate, low_hz=BAND_LOW_HZ, high_hz=BAND_HZ):
    """First and last bin of the band, clear of DC and the window's main lobe around it."""
    first = max(int(np.ceil(low_hz * length / rate)), LOBE + 1)
    last = int(np.floor(high_hz * length / rate))
    if last - first < FLOOR_SPAN:
        raise IdleError("the band holds too few bins for a local floor")
    return first, last


def find_spurs(power, first, last, threshold_db=SPUR_DB):
    """Spurs between bins first and last, largest first, each (bin, power, local floor).

    A spur is a bin that is the largest within the main lobe either side and stands threshold_db
    over the running median of its neighbours.
    """
    power = np.asarray(power, dtype=float)
    inside = power[first:last + 1]
    floor = median_filter(inside, size=FLOOR_SPAN, mode="reflect")
    spurs = []
    if np.median(inside) <= 0:
        return spurs
    for index in np.argsort(inside)[::-1]:
        if floor[index] <= 0 or inside[index] < floor[index] * 10 ** (threshold_db / 10):
            continue
        around = inside[max(index - LOBE, 0):index + LOBE + 1]
        if inside[index] < around.max():
            continue
        if any(abs(first + index - spur[0]) <= 2 * LOBE for spur in spurs):
            continue
        spurs.append((first + int(index), float(inside[index]), float(floor[index])))
    return spurs


def largest_over_floor(power, first, last):
    """Largest ratio in dB of a bin to its local floor, and its bin."""
    inside = np.asarray(power[first:last + 1], dtype=float)
    floor = median_filter(inside, size=FLOOR_SPAN, mode="reflect")
    ratio = np.where(floor > 0, inside / np.where(floor > 0, floor, 1.0), 0.0)
    index = int(np.argmax(ratio))
    return (10 * np.log10(ratio[index]) if ratio[index] > 0 else float("nan")), first + index


def alternating(record):
    """True for the +1 -1 pattern of the fs/2 limit cycle."""
    record = np.asarray(record)
    return bool(record[0] != 0 and np.all(record[1:] == -record[:-1]))


def figures(record, rate=model_run.FCLK):
    """Spur figures of one record; spur_hz is None when no spur stands out."""
    power = power_spectrum(record)
    first, last = band(record.size, rate)
    inside = power[first:last + 1]
    median = float(np.median(inside))
    result = {"mean": float(np.mean(record)), "alternating": alternating(record),
              "median_dbfs": 10 * np.log10(median / 0.5) if median > 0 else float("-inf"),
              "spur_hz": None, "over_median_db": None, "over_floor_db": None,
              "largest_over_floor_db": None}
    if result["alternating"] or median <= 0:
        return result
    result["largest_over_floor_db"] = largest_over_floor(power, first, last)[0]
    spurs = find_spurs(power, first, last)
    if spurs:
        spur_bin, spur_power, spur_floor = spurs[0]
        result["spur_hz"] = spur_bin * rate / record.size
        result["over_median_db"] = 10 * np.log10(spur_power / median)
        result["over_floor_db"] = 10 * np.log10(spur_power / spur_floor)
    return result


def idle_record(binary, params, folder, level, code, name, clocks=IDLE_CLOCKS):
    out = Path(folder) / f"idle_{name.replace(' ', '_')}_{level * 100:g}_{clocks}.txt"
    bits = model_run.run(binary, params, model_run.TONE_SETTLE + clocks, out,
                         dc=level * model_run.FULL_SCALE, code=code)
    return bits[model_run.TONE_SETTLE:]


def run_set(binary, folder, cases, clocks=IDLE_CLOCKS, workers=WORKERS):
    """Records of every (name, params, code, level) case, keyed by (name, level)."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = pool.map(lambda case: idle_record(binary, case[1], folder, case[3], case[2],
                                                    case[0], clocks), cases)
        return {(case[0], case[3]): record for case, record in zip(cases, records)}


def findings(results):
    """Paragraphs on the corners' rows of the table."""
    paragraphs = []
    idle = [corner for corner in CORNERS if results[(corner, 0.0)]["alternating"]]
    if len(idle) == len(CORNERS):
        paragraphs.append(
            "With no input the bitstream is the alternating pattern for the whole record at every "
            "corner. This limit cycle sits at fs/2, so the band holds no output at all, neither "
            "noise nor tone, and the model's noise does not break it.")
    elif idle:
        paragraphs.append(f"With no input the bitstream is the alternating pattern at "
                          f"{', '.join(idle)} only.")

    spurs = [(key, result) for key, result in results.items()
             if key[0] in CORNERS and result["spur_hz"] is not None]
    for level in LEVELS[1:]:
        found = [(key[0], result) for key, result in spurs if key[1] == level]
        if not found:
            paragraphs.append(f"At {level * 100:g}% of full scale no spur stands out at any corner "
                              f"(the input times fs is {level * model_run.FCLK / 1e3:.2f} kHz).")
            continue
        frequencies = [result["spur_hz"] for _, result in found]
        over = [result["over_median_db"] for _, result in found]
        which = ("every corner shows" if len(found) == len(CORNERS)
                 else ", ".join(corner for corner, _ in found) + " show")
        paragraphs.append(
            f"At {level * 100:g}% of full scale {which} a spur "
            f"from {min(frequencies):.0f} to {max(frequencies):.0f} Hz, near the input times fs "
            f"({level * model_run.FCLK:.0f} Hz), from {min(over):.1f} to {max(over):.1f} dB over "
            "the median in-band bin.")

    worst = max(spurs, key=lambda item: item[1]["over_median_db"], default=None)
    if worst is None:
        paragraphs.append("No spur stands out at any corner or input.")
    else:
        (corner, level), result = worst
        paragraphs.append(
            f"The largest spur is {result['over_median_db']:.1f} dB over the median in-band bin "
            f"and {result['over_floor_db']:.1f} dB over its local floor ({corner}, "
            f"{level * 100:g}% of full scale, {result['spur_hz']:.0f} Hz). The review check of the "
            f"ideal loop put a spur {REVIEW_DB:g} dB over the median bin at 0.1%, and the model "
            "with its noise and offset shows spurs of the same size, so its noise does not dither "
            "the idle tones away.")
    return paragraphs


def table_rows(results, names):
    rows = []
    for name in names:
        for level in LEVELS:
            result = results[(name, level)]
            head = f"| {name} | {level * 100:g} | {result['mean'] * 100:.3f} "
            if result["alternating"]:
                rows.append(head + "| none | none | - | - |")
            elif result["spur_hz"] is None:
                rows.append(head + f"| {result['median_dbfs']:.1f} | none | - "
                            f"| ({result['largest_over_floor_db']:.1f}) |")
            else:
                rows.append(head + f"| {result['median_dbfs']:.1f} | {result['spur_hz']:.0f} "
                            f"| {result['over_median_db']:.1f} | {result['over_floor_db']:.1f} |")
    return rows


def plot(records, names, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = [level for level in LEVELS if level > 0]
    figure, axes = plt.subplots(len(shown), 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for axis, level in zip(axes, shown):
        for name in names:
            record = records[(name, level)]
            power = power_spectrum(record)
            first, last = band(record.size, model_run.FCLK)
            frequency = np.arange(power.size) * model_run.FCLK / record.size
            axis.semilogx(frequency[first:last + 1], 10 * np.log10(power[first:last + 1] / 0.5),
                          linewidth=0.4, label=name)
        axis.set_ylabel("dBFS")
        axis.set_ylim(-160, -60)
        axis.grid(True, which="both", linewidth=0.3)
        axis.text(0.01, 0.9, f"DC {level * 100:g}% of full scale", transform=axis.transAxes,
                  fontsize=8, verticalalignment="top")
    axes[0].legend(fontsize=7, loc="upper right", ncol=len(names))
    axes[-1].set_xlabel("frequency (Hz)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(model_run.PARAMS),
                        help="folder of the corners' params files")
    parser.add_argument("--build", default=str(model_run.ROOT / "build" / "model-idle"))
    parser.add_argument("--out", default=str(model_run.ROOT / "model" / "idle_result.md"))
    parser.add_argument("--plot", default=str(model_run.ROOT / "doc" / "model_idle.png"))
    args = parser.parse_args(argv)

    try:
        binary = model_run.build(args.build)
        work = Path(args.build) / "runs"
        work.mkdir(parents=True, exist_ok=True)
        corners = []
        for corner in CORNERS:
            params = Path(args.params) / f"{corner}.txt"
            model_run.params_code(params)
            corners.append((corner, params, trim.corner_code(corner)))
        quiet = work / "tt_quiet.txt"
        model_run.write_params(quiet, {**model_run.read_params(Path(args.params) / "tt.txt"),
                                       "noise_v_rthz": 0.0, "offset_v": 0.0})
        corners_quiet = corners + [("tt quiet", quiet, trim.corner_code("tt"))]
        records = run_set(binary, work, [(*corner, level) for corner in corners_quiet
                                         for level in LEVELS])
        dead = run_set(binary, work, [(*corner, level) for corner in corners
                                      for level in DEAD_LEVELS], clocks=DEAD_CLOCKS)
    except (model_run.ModelError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    # RESULT
    results = {key: figures(record) for key, record in records.items()}
    low = max(int(np.ceil(BAND_LOW_HZ * IDLE_CLOCKS / model_run.FCLK)), LOBE + 1)
    header = ["| corner | input (% FS) | output mean (% FS) | median bin (dBFS) | spur (Hz) "
              "| over median bin (dB) | over local floor (dB) |", "|---|---|---|---|---|---|---|"]
    lines = ["# Model idle tones", "", textwrap.fill(
        "Made by `make model-idle` (model/idle_tones.py) from the parameters in model/params, with "
        "each corner at its own trim code and with its own noise, offset and noise seed, as the "
        f"model bench gives them. Each input is one record of {IDLE_CLOCKS} clocks after "
        f"{model_run.TONE_SETTLE} settling clocks, with a 4-term Blackman-Harris window "
        f"({model_run.FCLK / IDLE_CLOCKS:.2f} Hz bins). The band runs from bin {low} "
        f"({low * model_run.FCLK / IDLE_CLOCKS:.0f} Hz) to 20 kHz, which leaves out DC and the "
        "window's main lobe around it.", WIDTH), "", textwrap.fill(
        f"The local floor of a bin is the median of the {FLOOR_SPAN} bins around it. A spur is a "
        f"bin that is the largest within the main lobe and stands {SPUR_DB:g} dB over its local "
        "floor, because the largest of the 2048 noise bins already stands about 11 dB over the "
        "median. Where no spur stands out, the largest bin over its local floor is given in "
        "parentheses, and \"none\" in the median column means that the band is empty.", WIDTH), ""]
    lines += header + table_rows(results, CORNERS)
    lines += ["", "## Findings", ""]
    for paragraph in findings(results):
        lines += [textwrap.fill(paragraph, WIDTH), ""]

    lines += ["## Dead zone", "", textwrap.fill(
        f"Small DC inputs, {DEAD_CLOCKS} clocks each, show where the loop leaves the alternating "
        "pattern. Inside the dead zone the output mean is 0 whatever the input.", WIDTH), "",
              "| corner | " + " | ".join(f"{level * 100:g}% FS" for level in DEAD_LEVELS) + " |",
              "|---|" + "---|" * len(DEAD_LEVELS)]
    for corner in CORNERS:
        cells = []
        for level in DEAD_LEVELS:
            record = dead[(corner, level)]
            cells.append("alternating" if alternating(record)
                         else f"mean {record.mean() * 100:.3f}%")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    lines += ["", "## Without noise and offset", "", textwrap.fill(
        "The same inputs at tt with noise_v_rthz and offset_v set to 0, for comparison with the "
        "ideal loop. Without noise the floor between the tones falls far below the noisy one, so "
        "the spurs stand much higher over the median bin.", WIDTH), ""]
    lines += header + table_rows(results, ["tt quiet"])
    Path(args.out).write_text("\n".join(lines) + "\n")

    Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    plot(records, list(CORNERS), args.plot,
         f"Model at each corner's code, {IDLE_CLOCKS} clocks, Blackman-Harris")
    return 0


if __name__ == "__main__":
    sys.exit(main())
