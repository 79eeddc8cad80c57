"""Ideal continuous-time loop of Yermod with its first-cut element values.

State per clock, differential volts: v1 (first integrator) and x2 (charge of C2), with
v2 = x2 + (Rz / R2) v1 at the comparator.

    dv1/dt = (vin + vdac) / (R1 C1) - v2 / (Rg C1)
    dx2/dt = v1 / (R2 C2)

The comparator decides on sign(v2) at each clock edge and the NRZ DAC (+-0.9 V differential,
negative feedback) follows after the retiming delay. simulate_large adds the opamps' output
ranges, virtual-ground windup, the second OTA's current limit and the overload detector.
"""

import argparse
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from scripts.spectrum import sndr_db

FCLK = 2.56e6
FULL_SCALE = 0.9          # V peak differential, also the DAC level


@dataclass(frozen=True)
class LoopValues:
    r1: float = 150e3
    c1: float = 13.5e-12
    r2: float = 600e3
    c2: float = 5.2e-12
    rz: float = 112.5e3
    rg: float = 3.6e6
    delay: float = 1.4e-9   # clock edge to DAC edge, quantizer bench at tt
    rc_factor: float = 1.0  # res_high_po times cap_mim_m3_1 against nominal

    def matrices(self):
        t1 = self.r1 * self.c1 * self.rc_factor
        t2 = self.r2 * self.c2 * self.rc_factor
        tg = self.rg * self.c1 * self.rc_factor
        k = self.rz / self.r2
        a = np.array([[-k / tg, -1.0 / tg],
                      [1.0 / t2, 0.0]])
        b = np.array([1.0 / t1, 0.0])
        return a, b, k


def zero_hz(values):
    t2 = values.r2 * values.c2 * values.rc_factor
    tg = values.rg * values.c1 * values.rc_factor
    return 1.0 / (2 * np.pi * np.sqrt(tg * t2))


def _discrete(a, b, span):
    """Exact step of dx/dt = a x + b u over `span` with u held constant."""
    n = a.shape[0]
    block = np.zeros((n + 1, n + 1))
    block[:n, :n] = a * span
    block[:n, n] = b * span
    step = expm(block)
    return step[:n, :n], step[:n, n]


def simulate(values, clocks, amplitude, tone_hz, offset=0.0, substeps=16, start=None, start_bit=1,
             phase=0.0):
    """Bitstream (+1/-1) of the ideal loop for `offset` plus a sine of `amplitude`, V differential,
    starting at `phase` (rad)."""
    a, b, k = values.matrices()
    period = 1.0 / FCLK
    sub = period / substeps
    if not 0 <= values.delay < sub:
        raise ValueError("the retiming delay must lie inside the first substep")

    phi_delay, gam_delay = _discrete(a, b, values.delay)
    phi_rest, gam_rest = _discrete(a, b, sub - values.delay)
    phi_sub, gam_sub = _discrete(a, b, sub)

    state = np.zeros(2) if start is None else np.array(start, dtype=float)
    bit = start_bit
    bits = np.empty(clocks)
    times = (np.arange(clocks)[:, None] * substeps + np.arange(substeps)[None, :] + 0.5) * sub
    inputs = offset + amplitude * np.sin(2 * np.pi * tone_hz * times + phase)
    peak_v1 = 0.0
    for n in range(clocks):
        v2 = state[1] + k * state[0]
        new_bit = 1 if v2 >= 0 else -1
        old_dac = -FULL_SCALE * bit
        bit = new_bit
        dac = -FULL_SCALE * bit
        u = inputs[n]

        state = phi_delay @ state + gam_delay * (u[0] + old_dac)
        state = phi_rest @ state + gam_rest * (u[0] + dac)
        for m in range(1, substeps):
            state = phi_sub @ state + gam_sub * (u[m] + dac)
        peak_v1 = max(peak_v1, abs(state[0]))
        bits[n] = bit
    return bits, peak_v1


# LARGE SIGNAL
@dataclass(frozen=True)
class Overload:
    """Opamp output ranges, current limits and the overload detector, all in V differential."""
    v1_range: float = 1.78       # first opamp output clips here
    v2_range: float = 1.74       # second OTA output clips here
    ota2_swing: float = 1.72     # v1 at which the second OTA's output branch runs out of current
    threshold: float = None      # detector trip level on |v1|; None leaves the detector out
    reset_clocks: float = 2


def _second_stage(values, limits, v1, x2):
    """v2 and the current through R2 (in volts across R2) of the second integrator.

    Beyond ota2_swing the OTA's 1.5 uA output branch cannot carry v1/R2, so its virtual ground
    follows v1 and appears at the output: v2 = x2 + k i - (v1 - i). The direct Rz path then turns
    over, which is what keeps the transistor loop in its limit cycle at ff_hot.
    """
    k = values.rz / values.r2
    current = np.clip(v1, -limits.ota2_swing, limits.ota2_swing)
    v2 = x2 + k * current - (v1 - current)
    if abs(v2) > limits.v2_range:
        v2 = np.sign(v2) * limits.v2_range
        ground = (k * v1 + x2 - v2) / (1 + k)
        current = np.clip(v1 - ground, -limits.ota2_swing, limits.ota2_swing)
    return v2, current


def simulate_large(values, limits, inputs, substeps=32, start=(0.0, 0.0), start_bit=1):
    """Bitstream of the loop with clipped opamps for one DC input a clock (V differential).

    Once the first opamp clips, its virtual ground is no longer held. The charge state w of C1
    keeps integrating, v1 = clip(w) and vg = w - v1, and vg cuts the current through R1, R1d and
    Rg. The detector compares |v1| with its threshold at each clock edge and holds both
    integrators at zero for reset_clocks clocks from the next falling edge.
    """
    t1 = values.r1 * values.c1 * values.rc_factor
    tg = values.rg * values.c1 * values.rc_factor
    t2 = values.r2 * values.c2 * values.rc_factor
    span = 1.0 / FCLK / substeps
    delay_steps = max(1, int(round(values.delay / span)))

    w, x2 = start
    bit = start_bit
    clocks = len(inputs)
    bits = np.empty(clocks)
    v1_peak = np.zeros(clocks)
    vg_peak = np.zeros(clocks)
    reset = np.zeros(clocks, dtype=bool)
    held = 0
    for n in range(clocks):
        v1 = np.clip(w, -limits.v1_range, limits.v1_range)
        v2, _ = _second_stage(values, limits, v1, x2)
        old_bit, bit = bit, (1 if v2 >= 0 else -1)
        tripped = limits.threshold is not None and abs(v1) > limits.threshold
        for m in range(substeps):
            if tripped and m == substeps // 2:
                held = int(round(limits.reset_clocks * substeps))
            if held:
                held -= 1
                w = x2 = 0.0
                reset[n] = True
                continue
            dac = -FULL_SCALE * (old_bit if m < delay_steps else bit)
            v1 = np.clip(w, -limits.v1_range, limits.v1_range)
            vg = w - v1
            v2, current = _second_stage(values, limits, v1, x2)
            w += span * ((inputs[n] + dac - 2 * vg) / t1 - (v2 + vg) / tg)
            x2 += span * current / t2
            v1_peak[n] = max(v1_peak[n], abs(v1))
            vg_peak[n] = max(vg_peak[n], abs(vg))
        bits[n] = bit
    return bits, v1_peak, vg_peak, reset


def tone_sqnr(values, length=32768, level_dbfs=-6.0, tone_bin=13, settle=256):
    tone_hz = tone_bin * FCLK / length
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    bits, peak_v1 = simulate(values, settle + length, amplitude, tone_hz)
    return sndr_db(bits[settle:], length, FCLK, tone_bin), peak_v1


def tone_spread(values, starts=200, seed=1, settle=64, level_dbfs=-6.0, tone_bin=3):
    """SQNR from start to start: one record of 4096 clocks, one of 2048, and the transistor tone
    bench's pair of 2048-clock records at tone phases 0 and 90 degrees with averaged spectra.

    Each start draws both integrator states within +-0.1 V, the first decision and the tone's
    phase; the pair shares the start and draws its phase once.
    """
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    rng = np.random.default_rng(seed)
    rows = {"one record of 4096": [], "one record of 2048": [], "two records of 2048, averaged": []}
    for _ in range(starts):
        start = rng.uniform(-0.1, 0.1, size=2)
        bit = int(rng.choice([-1, 1]))
        phase = rng.uniform(0, 2 * np.pi)

        def record(length, shift=0.0):
            bits, _ = simulate(values, settle + length, amplitude, tone_bin * FCLK / length,
                               start=start, start_bit=bit, phase=phase + shift)
            return bits[settle:]

        rows["one record of 4096"].append(sndr_db(record(4096), 4096, FCLK, tone_bin))
        pair = [record(2048), record(2048, np.pi / 2)]
        rows["one record of 2048"].append(sndr_db(pair[0], 2048, FCLK, tone_bin))
        rows["two records of 2048, averaged"].append(sndr_db(pair, 2048, FCLK, tone_bin))
    return {name: np.array(values) for name, values in rows.items()}


# Output ranges seen in the transistor loop (overload bench). The second OTA's current limit is
# 1.5 uA a side into R2, which the ff_hot run showed at |v1| = 1.5 V, scaled with R2 elsewhere.
CORNERS = {"ss_cold": (1.27, Overload(v1_range=1.60, v2_range=1.56, ota2_swing=1.95)),
           "tt": (1.0, Overload(v1_range=1.78, v2_range=1.74, ota2_swing=1.72)),
           "ff_hot": (0.754, Overload(v1_range=1.96, v2_range=1.91, ota2_swing=1.50))}
THRESHOLD = 0.9
RESET_CLOCKS = 0.5


def overload_recovery(values, limits, over=2.0, after=0.5, over_clocks=100, wait=64, window=256,
                      start=(0.0, 0.0)):
    """Bitstream error (% of full scale) over the window, and the clocks until |v1| stays below 0.6 V."""
    inputs = np.concatenate([np.full(over_clocks, over * FULL_SCALE),
                             np.full(wait + window, after * FULL_SCALE)])
    bits, v1_peak, _, reset = simulate_large(values, limits, inputs, start=start)
    error = abs(bits[over_clocks + wait:].mean() - after) * 100
    large = np.flatnonzero(v1_peak[over_clocks:] > 0.6)
    settle = int(large[-1]) + 1 if large.size else 0
    return error, settle, int(reset[over_clocks:].sum())


def trip_level(values, limits, clocks=2048, levels=np.arange(0.90, 1.101, 0.01)):
    """Lowest DC input (fraction of full scale) that trips the detector, and the peak v1 below it."""
    quiet_peak = 0.0
    for level in levels:
        bits, v1_peak, _, reset = simulate_large(values, limits, np.full(clocks, level * FULL_SCALE),
                                                 substeps=16)
        if reset[64:].any():
            return level, quiet_peak
        quiet_peak = max(quiet_peak, v1_peak[64:].max())
    return None, quiet_peak


def _recovery_rows(nominal, railed=False, **case):
    for name, (factor, limits) in CORNERS.items():
        values = replace(nominal, rc_factor=factor)
        start = (limits.v1_range + 0.5, limits.v2_range) if railed else (0.0, 0.0)
        for threshold in (None, THRESHOLD):
            cured = replace(limits, threshold=threshold, reset_clocks=RESET_CLOCKS)
            error, settle, resets = overload_recovery(values, cured, start=start, **case)
            print(f"| {name} | {factor:.3f} | {'on' if threshold else 'off'} | {error:.2f} | {settle} | {resets} |")


def overload_report(nominal):
    print("Generated by `make overload` (python3 -m model.loop --overload). Do not edit.\n")
    print(f"loop with clipped opamps and virtual-ground windup, detector at |v1| > {THRESHOLD} V"
          f" differential, reset {RESET_CLOCKS} clocks\n")
    print("2 x full scale for 100 clocks, then +half scale; error of the 256-clock mean from clock 164\n")
    print("| corner | RC factor | detector | error (% FS) | clocks to settle | resets after overload |")
    print("|---|---|---|---|---|---|")
    _recovery_rows(nominal)
    print("\nlate clock: both integrators railed at the first edge, input at zero; error from clock 164\n")
    print("| corner | RC factor | detector | error (% FS) | clocks to settle | resets |")
    print("|---|---|---|---|---|---|")
    _recovery_rows(nominal, railed=True, over=0.0, after=0.0, over_clocks=0, wait=164)
    print("\nlegal inputs: lowest DC level that trips the detector (2048 clocks each), and the peak v1"
          " and trips of 0 dBFS sines (8192 clocks each)\n")
    print("| corner | trip level (FS) | peak v1 below it (V) | 1 kHz | 5 kHz | 10 kHz | 20 kHz |")
    print("|---|---|---|---|---|---|---|")
    times = (np.arange(8192) + 0.5) / FCLK
    for name, (factor, limits) in CORNERS.items():
        values = replace(nominal, rc_factor=factor)
        cured = replace(limits, threshold=THRESHOLD, reset_clocks=RESET_CLOCKS)
        level, quiet = trip_level(values, cured)
        cells = []
        for tone_hz in (1e3, 5e3, 10e3, 20e3):
            inputs = FULL_SCALE * np.sin(2 * np.pi * tone_hz * times)
            bits, v1_peak, _, reset = simulate_large(values, cured, inputs, substeps=16)
            cells.append(f"{v1_peak[64:].max():.2f} V, {int(reset[64:].sum())} trips")
        text = f"{level:.2f}" if level is not None else "above 1.10"
        print(f"| {name} | {text} | {quiet:.2f} | " + " | ".join(cells) + " |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--length", type=int, default=32768)
    parser.add_argument("--delay-ns", type=float, default=1.4)
    parser.add_argument("--tones", type=int, default=10, help="tones from bin 9 up, averaged")
    parser.add_argument("--overload", action="store_true", help="recovery and trip level of the detector")
    parser.add_argument("--tone-spread", action="store_true",
                        help="SQNR spread of the transistor tone bench's records from start to start")
    args = parser.parse_args(argv)

    if args.tone_spread:
        values = LoopValues(delay=args.delay_ns * 1e-9)
        print("Generated by `make tone-spread` (python3 -m model.loop --tone-spread). Do not edit.\n")
        print("ideal loop, -6 dBFS on bin 3 of each record, Hann, 64 clocks to settle, 200 starts"
              " (seed 1)")
        print("| record | SQNR mean | standard deviation | lowest | 2.5% point |")
        print("|---|---|---|---|---|")
        for name, sqnr in tone_spread(values).items():
            print(f"| {name} | {sqnr.mean():.2f} dB | {sqnr.std():.2f} dB | {sqnr.min():.2f} dB |"
                  f" {np.percentile(sqnr, 2.5):.2f} dB |")
        return 0

    if args.overload:
        overload_report(LoopValues(delay=args.delay_ns * 1e-9))
        return 0

    nominal = LoopValues(delay=args.delay_ns * 1e-9)
    tone_bins = range(9, 9 + args.tones)
    low = tone_bins[0] * FCLK / args.length
    high = tone_bins[-1] * FCLK / args.length
    print("Generated by `make loop` (python3 -m model.loop). Do not edit.\n")
    print(f"ideal loop, -6 dBFS, {args.tones} tones from {low:.0f} to {high:.0f} Hz, {args.length} clocks each,"
          f" Hann, retiming delay {args.delay_ns:g} ns")
    print("| RC factor | NTF zero | SQNR mean | SQNR range | peak v1 per side |")
    print("|---|---|---|---|---|")
    for factor in (1.27, 1.0, 0.754):
        values = replace(nominal, rc_factor=factor)
        runs = [tone_sqnr(values, args.length, tone_bin=tone_bin) for tone_bin in tone_bins]
        sqnr = np.array([run[0] for run in runs])
        peak_v1 = max(run[1] for run in runs)
        print(f"| {factor:.3f} | {zero_hz(values) / 1e3:.1f} kHz | {sqnr.mean():.1f} dB |"
              f" {sqnr.min():.1f} to {sqnr.max():.1f} dB | {peak_v1 / 2:.3f} V |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
