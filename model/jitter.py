"""SNDR of the -6 dBFS tone at tt against rms jitter of the DAC edges, beside the NRZ jitter noise
of eq. 6.6 in "Analysis and Mitigation of Opamp Nonlinearities in Continuous-Time Oversampled
Converters" (Section 6.5.1)."""

import argparse
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import run as model_run

JITTERS_PS = (0, 10, 20, 50, 100, 200, 500)
SEEDS = (1, 2, 3)             # noise and jitter seed of a record
LEVEL_DBFS = -6.0
BAND_HZ = 20e3
DROP_DB = 0.5
WORKERS = 3
WIDTH = 100


def activity(record):
    """Fraction of clocks on which the decision changes."""
    return float(np.mean(record[1:] != record[:-1]))


def record(binary, params, folder, jitter_s, seed, tone_bin, code=None):
    """SNDR and activity of one -6 dBFS record with the given edge jitter and seeds."""
    name = f"{jitter_s * 1e12:g}ps_seed{seed}_bin{tone_bin}"
    path = Path(folder) / f"params_{name}.txt"
    model_run.write_params(path, {**params, "seed": seed, "jitter_s": jitter_s,
                                  "jitter_seed": seed})
    sndr, _, bits = model_run.tone(binary, path, folder, LEVEL_DBFS, tone_bin=tone_bin,
                                   out=Path(folder) / f"bits_{name}.txt", code=code)
    return sndr, activity(bits)


def sweep(binary, params_path, folder, jitters_ps=JITTERS_PS, seeds=SEEDS,
          bins=model_run.ROW_BINS, code=None, workers=WORKERS):
    """SNDR and activity of every record, as arrays of jitter by record."""
    params = model_run.read_params(params_path)
    code = model_run.params_code(params_path) if code is None else code
    jobs = [(jitter * 1e-12, seed, tone_bin)
            for jitter in jitters_ps for seed in seeds for tone_bin in bins]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: record(binary, params, folder, *job, code=code), jobs))
    shape = (len(jitters_ps), len(seeds) * len(bins))
    sndr = np.array([result[0] for result in results]).reshape(shape)
    activities = np.array([result[1] for result in results]).reshape(shape)
    return sndr, activities


def jitter_noise(jitter_s, activity_factor, reference_v, fclk=model_run.FCLK, band_hz=BAND_HZ):
    """In-band power (V^2) of the NRZ jitter error (v[n] - v[n-1]) dT / T of eq. 6.6 with white
    Gaussian edge errors of rms jitter_s, whose mean square replaces the FM tone's half peak
    squared."""
    osr = fclk / (2 * band_hz)
    return (2 * reference_v) ** 2 * activity_factor * (np.asarray(jitter_s) * fclk) ** 2 / osr


def predicted_sndr(jitters_ps, sndr_free, activity_factor, reference_v):
    """Jitter-free noise of the model plus the jitter noise of eq. 6.6, against the tone."""
    signal = (model_run.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)) ** 2 / 2
    floor = signal * 10 ** (-sndr_free / 10)
    noise = jitter_noise(np.asarray(jitters_ps) * 1e-12, activity_factor, reference_v)
    return 10 * np.log10(signal / (floor + noise))


def drop_point(jitters_ps, drops, limit=DROP_DB):
    """Jitter at which the drop reaches `limit`, interpolated between the two neighbouring points
    from which on every drop is at least `limit`, and those two points; None if there is none."""
    jitters_ps = np.asarray(jitters_ps, dtype=float)
    drops = np.asarray(drops, dtype=float)
    above = drops >= limit
    if not above[-1]:
        return None
    first = len(drops) - 1
    while first > 0 and above[first - 1]:
        first -= 1
    if first == 0:
        return None
    low, high = first - 1, first
    fraction = (limit - drops[low]) / (drops[high] - drops[low])
    value = jitters_ps[low] + fraction * (jitters_ps[high] - jitters_ps[low])
    return float(value), float(jitters_ps[low]), float(jitters_ps[high])


def predicted_drop_point(sndr_free, activity_factor, reference_v, limit=DROP_DB):
    signal = (model_run.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)) ** 2 / 2
    allowed = signal * 10 ** (-sndr_free / 10) * (10 ** (limit / 10) - 1)
    return float(np.sqrt(allowed / jitter_noise(1.0, activity_factor, reference_v)))


def plot(jitters_ps, sndr, predicted, point, png, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    jitters_ps = np.asarray(jitters_ps, dtype=float)
    shown = jitters_ps > 0
    smooth = np.geomspace(jitters_ps[shown][0], jitters_ps[-1], 100)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.axhline(sndr.mean(axis=1)[0], color="grey", linestyle="--", linewidth=0.7,
                 label=f"no jitter, {sndr.mean(axis=1)[0]:.1f} dB")
    axes.errorbar(jitters_ps[shown], sndr.mean(axis=1)[shown], yerr=sndr.std(axis=1)[shown],
                  marker="o", markersize=4, linewidth=0.8, capsize=2,
                  label=f"model, mean and spread of {sndr.shape[1]} records")
    axes.semilogx(smooth, predicted(smooth), color="black", linewidth=0.8,
                  label="model without jitter plus eq. 6.6")
    if point is not None:
        axes.axvline(point[0], color="tab:red", linestyle=":", linewidth=0.8,
                     label=f"{DROP_DB} dB lower at {point[0]:.0f} ps")
    axes.set_xlabel("rms jitter of the DAC edges (ps)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(model_run.PARAMS / "tt.txt"))
    parser.add_argument("--build", default=str(model_run.ROOT / "build" / "model-jitter"))
    parser.add_argument("--out", default=str(model_run.ROOT / "model" / "jitter_result.md"))
    parser.add_argument("--plot", default=str(model_run.ROOT / "doc" / "model_jitter.png"))
    args = parser.parse_args(argv)

    try:
        params = model_run.read_params(args.params)
        code = model_run.params_code(args.params)
        binary = model_run.build(args.build)
        work = Path(args.build) / "runs"
        work.mkdir(parents=True, exist_ok=True)
        sndr, activities = sweep(binary, args.params, work, code=code)
    except (model_run.ModelError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    corner = Path(args.params).stem
    reference_v = model_run.FULL_SCALE * params["dac_gain"]
    mean = sndr.mean(axis=1)
    drops = mean[0] - mean
    activity_factor = float(activities[0].mean())
    predicted = predicted_sndr(JITTERS_PS, mean[0], activity_factor, reference_v)
    point = drop_point(JITTERS_PS, drops)
    expected = predicted_drop_point(mean[0], activity_factor, reference_v) * 1e12
    records = sndr.shape[1]
    signoff_records = sndr[0, :len(model_run.ROW_BINS)].mean()

    lines = ["# Model SNDR against clock jitter", "", textwrap.fill(
        f"Made by `make model-jitter` (model/jitter.py) from model/params/{corner}.txt at its trim "
        f"code {code}. Every DAC edge that follows a changed decision is moved by a Gaussian time "
        "error of the given rms (jitter_s), and a decision that repeats the last one has no edge. "
        f"Each jitter is {records} records of {model_run.TONE_CLOCKS} clocks, a {LEVEL_DBFS:g} dBFS "
        f"tone on bins {', '.join(map(str, model_run.ROW_BINS))} (0.99 to 1.06 kHz) with the noise "
        f"and jitter seeds {', '.join(map(str, SEEDS))}. The SNDR is the mean of the records in dB, "
        "and the spread is their standard deviation.", WIDTH), "",
        "| rms jitter (ps) | SNDR (dB) | spread (dB) | drop (dB) | eq. 6.6 (dB) | activity |",
        "|---|---|---|---|---|---|"]
    for index, jitter in enumerate(JITTERS_PS):
        lines.append(f"| {jitter} | {mean[index]:.2f} | {sndr[index].std():.2f} "
                     f"| {drops[index]:.2f} | {predicted[index]:.2f} "
                     f"| {activities[index].mean():.3f} |")

    lines += ["", "## Comparison with eq. 6.6", "", textwrap.fill(
        "Eq. 6.6 in \"Analysis and Mitigation of Opamp Nonlinearities in Continuous-Time "
        "Oversampled Converters\" (Section 6.5.1) gives the in-band power of the NRZ jitter error "
        "(v[n] - v[n-1]) dT/T as white noise, with a transition of 2 Vref on a fraction of the "
        "clocks (the activity factor). For a sinusoidal FM clock the thesis takes the mean square "
        "of dT/T as half the square of its peak. With Gaussian edges it is (jitter fclk)^2, so the "
        "noise is (2 Vref)^2 activity (jitter fclk)^2 / OSR with OSR = 64. We take Vref as "
        f"full_scale_v dac_gain = {reference_v:.4f} V. The eq. 6.6 column adds this noise to the "
        "model's own jitter-free noise.", WIDTH), "", textwrap.fill(
        f"The activity factor is the one the model's jitter-free bitstream shows, {activity_factor:.3f} "
        f"at {LEVEL_DBFS:g} dBFS (mean of its {records} records), against the 0.75 that the thesis "
        "measured on its own modulator with no input.", WIDTH), ""]
    if point is None:
        lines.append(textwrap.fill(
            f"The SNDR does not stay {DROP_DB} dB below its jitter-free value over the jitters "
            "run, so no jitter is given for that drop.", WIDTH))
    else:
        lines.append(textwrap.fill(
            f"The SNDR falls by {DROP_DB} dB from its jitter-free {mean[0]:.2f} dB at "
            f"{point[0]:.0f} ps rms, interpolated linearly in jitter between the {point[1]:g} ps "
            f"({drops[JITTERS_PS.index(int(point[1]))]:.2f} dB) and {point[2]:g} ps "
            f"({drops[JITTERS_PS.index(int(point[2]))]:.2f} dB) points, {records} records each. "
            f"Eq. 6.6 puts the same drop at {expected:.0f} ps.", WIDTH))
    lines += ["", textwrap.fill(
        f"Without jitter the four seed-1 records are the model's own -6 dBFS row, and their mean "
        f"is {signoff_records:.2f} dB.", WIDTH)]
    Path(args.out).write_text("\n".join(lines) + "\n")

    Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
    plot(JITTERS_PS, sndr,
         lambda jitters: predicted_sndr(jitters, mean[0], activity_factor, reference_v),
         point, args.plot,
         f"Model at {corner}, {LEVEL_DBFS:g} dBFS near 1 kHz, activity {activity_factor:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
