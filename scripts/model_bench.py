"""Characterise the blocks at one corner and its trim code, run the real-number model on their
figures, and compare it with the transistor DC transfer."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import run as model_run
from model.loop import CORNERS
from scripts import assistant, decks, post, trim, waveform

BENCHES = decks.BENCHES

# NOMINAL LOOP
# Rg C1 keeps its ratio to R1 C1 at every corner, as both are res_high_po and cap_mim_m3_1.
R1_C1 = 150e3 * 13.5e-12
RG_C1 = 3.6e6 * 13.5e-12      # at c = 1, trim code 4
INT2_STEP = 0.2     # V differential, second integrator's input step
HALF_SCALE = 0.45   # V differential
RAMP_TOLERANCE = 3e-3
DAC_LEVEL = 0.9
BAND = (20.0, 20e3)
NOISE_SEED = 1      # the model's noise sequence


CharacterisationError = decks.DeckError
assemble = decks.assemble
printed_figures = decks.printed_figures
need = decks.need


def simulate(name, folder, header, netlist, init):
    """Run one bench deck in its own folder; its printed figures, and the folder."""
    deck = decks.prepare(BENCHES / f"{name}.sp", Path(folder) / name, header, netlist, init)
    return decks.run_together([deck])[0], deck.parent


# PARAMETER EXTRACTION
def integrator_terms(runs, ugf_hz, a0):
    """t1, DAC gain, input offset and the assistant's residuals from the static runs.

    Runs a, b and c hold (vin, dac) at (+0.45, -0.9), (-0.45, -0.9) and (+0.45, +0.9) V. The
    slope of v1 is (vin + offset + g dac - (1 + g) vg) / t1, and the opamp holds vg at
    v1 / a0 - (eg vin + ed g dac) / (t1 wu) + c, where eg and ed are the assistant
    transconductor's and assistant DAC's errors against the currents that they stand in for. The
    model makes vg itself from eg, ed and a0, so the offset keeps only the part c that it misses.
    """
    for case in "abc":
        first, second = runs[f"slope_first_{case}"], runs[f"slope_second_{case}"]
        if abs(first - second) > RAMP_TOLERANCE * abs(runs[f"slope_{case}"]):
            raise CharacterisationError(
                f"model_int1: the v1 ramp of case {case} bends ({first:.6g} then {second:.6g} V/s)")
    k_in = (runs["slope_a"] - runs["slope_b"]) / (2 * HALF_SCALE)
    k_dac = (runs["slope_c"] - runs["slope_a"]) / (2 * DAC_LEVEL)
    if k_in <= 0 or k_dac <= 0:
        raise CharacterisationError(f"integrator slopes have the wrong sign: in {k_in}, dac {k_dac}")

    # the slopes without the current that vg takes from both resistors, (k_in + k_dac) vg
    for _ in range(4):
        slope = {case: runs[f"slope_{case}"] + (k_in + k_dac) * runs[f"vg_{case}"] for case in "abc"}
        k_in = (slope["a"] - slope["b"]) / (2 * HALF_SCALE)
        k_dac = (slope["c"] - slope["a"]) / (2 * DAC_LEVEL)
    t1 = 1.0 / k_in
    gain = k_dac / k_in
    wu = 2 * math.pi * ugf_hz

    ground_ab = (runs["vg_a"] - runs["vg_b"]) - (runs["v1_a"] - runs["v1_b"]) / a0
    ground_ac = (runs["vg_a"] - runs["vg_c"]) - (runs["v1_a"] - runs["v1_c"]) / a0
    assist_error = -ground_ab * t1 * wu / (2 * HALF_SCALE)
    assist_dac_error = ground_ac * t1 * wu / (2 * DAC_LEVEL * gain)
    modelled = (runs["v1_a"] / a0
                - (assist_error * HALF_SCALE - assist_dac_error * gain * DAC_LEVEL) / (t1 * wu))
    missed = runs["vg_a"] - modelled
    offset = (slope["a"] - k_in * HALF_SCALE + k_dac * DAC_LEVEL) / k_in - 2 * missed
    return {"t1_s": t1, "dac_gain": gain, "offset_v": offset, "assist_error": assist_error,
            "assist_dac_error": assist_dac_error}


def applied_code(steps, corner):
    """The trim code that model_int2 ran at, which must be the corner's own."""
    try:
        expected = trim.corner_code(corner)
    except KeyError as error:
        raise CharacterisationError(str(error)) from error
    printed = need(steps, "trim_code", "model_int2")
    code = round(printed)
    if abs(printed - code) > 0.01 or code != expected:
        raise CharacterisationError(
            f"model_int2 ran at trim code {printed:g}, and {corner} runs at {expected}")
    return code


def resonator_time(rc, code):
    """Rg C1 at a trim code, with Rg scaled by the code's factor and both parts by rc."""
    return RG_C1 * rc * trim.factor(code)


def second_integrator_terms(steps):
    """t2 and the direct path's gain k from v2 = k v1 + v1 t / t2 after steps of both signs."""
    slope = (steps["slope_plus"] - steps["slope_minus"]) / (2 * INT2_STEP)
    jump = (steps["jump_plus"] - steps["jump_minus"]) / (2 * INT2_STEP)
    if slope <= 0 or jump <= 0:
        raise CharacterisationError(f"second integrator has the wrong sign: slope {slope}, k {jump}")
    return {"t2_s": 1.0 / slope, "rz_ratio": jump}


def cubic_fit(path, span):
    """a3 / a1 of the differential current against the swept input within +-span, with a fifth-
    order term in the fit so that it does not bend a3."""
    columns = waveform.read_wrdata(path, ["vd", "stage1"])
    inside = np.abs(columns["vd"]) <= span
    if np.count_nonzero(inside) < 20:
        raise CharacterisationError(f"{path}: too few points within +-{span} V")
    linear, cubic, _ = assistant.odd_fit(columns["vd"][inside], columns["stage1"][inside])
    if linear == 0:
        raise CharacterisationError(f"{path}: flat transfer")
    return cubic / linear, linear


def noise_density(input_uvrms):
    """White density with the same rms over the audio band; the model does not shape it."""
    return input_uvrms * 1e-6 / math.sqrt(BAND[1] - BAND[0])


def parameters(corner, code, fclk, vrefp, vcmi, int1, int2, loop1, loop2, opamp, assist, noise,
               quantizer):
    a0_db = need(loop1, "dc_gain_db", "loop_int1")
    ugf = need(loop1, "ugf_hz", "loop_int1")
    terms = integrator_terms(int1, ugf, 10 ** (a0_db / 20))
    second = second_integrator_terms(int2)
    rc = terms["t1_s"] / R1_C1
    if corner not in CORNERS:
        raise CharacterisationError(f"no output ranges recorded for corner {corner}")
    limits = CORNERS[corner][1]
    params = {
        "fclk_hz": fclk,
        "full_scale_v": DAC_LEVEL,
        "t1_s": terms["t1_s"],
        "dac_gain": terms["dac_gain"],
        "tg_s": resonator_time(rc, code),
        "t2_s": second["t2_s"],
        "trim_code": code,
        "rz_ratio": second["rz_ratio"],
        "ugf_hz": ugf,
        "a0_db": a0_db,
        "opamp_cubic": opamp,
        "assist_error": terms["assist_error"],
        "assist_dac_error": terms["assist_dac_error"],
        "assist_cubic": need(assist, "cubic_stage1_per_v2", "assist_sweep"),
        "ota2_a0_db": need(loop2, "dc_gain_db", "loop_int2"),
        "ota2_ugf_hz": need(loop2, "ugf_hz", "loop_int2"),
        "v1_range_v": limits.v1_range,
        "v2_range_v": limits.v2_range,
        "delay_s": need(quantizer, "dac_edge_ns", "quantizer") * 1e-9,
        "detector_v": 2 * (vrefp - vcmi),
        "reset_from": 0.5,
        "noise_v_rthz": noise_density(need(noise, "input_uvrms", "noise")),
        "offset_v": terms["offset_v"],
        "seed": NOISE_SEED,
    }
    return params


def quiet(params):
    """The same loop without noise, as the transistor transient has none."""
    return {**params, "noise_v_rthz": 0.0}


# MAIN
def characterise(folder, corner):
    header, netlist = decks.signoff_netlist()
    init = decks.spiceinit(folder)
    fclk = post.corner_value("fclk")
    vrefp = post.corner_value("vrefp")
    vcmi = post.corner_value("vcmi")

    def deck(name):
        return simulate(name, folder, header, netlist, init)

    int1, _ = deck("model_int1")
    for case in "abc":
        for name in ("slope", "slope_first", "slope_second", "vg", "v1"):
            need(int1, f"{name}_{case}", "model_int1")
    int2, _ = deck("model_int2")
    for name in ("slope_plus", "slope_minus", "jump_plus", "jump_minus"):
        need(int2, name, "model_int2")
    code = applied_code(int2, corner)
    loop1, _ = deck("loop_int1")
    loop2, _ = deck("loop_int2")
    _, work = deck("opamp_sweep")
    opamp, gm1 = cubic_fit(work / "opamp.dat", 0.05)
    _, work = deck("assist_sweep")
    assist = assistant.figures(work / "assist.dat")
    noise, _ = deck("noise")
    quantizer, _ = deck("quantizer")
    if need(quantizer, "errors", "quantizer") != 0 or need(quantizer, "dac_edge_ns", "quantizer") <= 0:
        raise CharacterisationError("quantizer: wrong decisions or no DAC edge")
    params = parameters(corner, code, fclk, vrefp, vcmi, int1, int2, loop1, loop2, opamp, assist,
                        noise, quantizer)
    _, work = deck("dc_transfer")
    transistor = {sign: post.decisions(work / f"dc_{sign}.dat", post.DC_SETTLE, post.DC_CLOCKS,
                                       fclk=fclk, vdd=post.corner_value("vdd"))
                  for sign in ("plus", "minus")}
    return params, transistor, gm1


def compare(binary, params_path, folder, transistor):
    """Model against transistors on the DC transfer's window, in % of full scale."""
    figures = {}
    for sign, level in (("plus", HALF_SCALE), ("minus", -HALF_SCALE)):
        clocks = post.DC_SETTLE + post.DC_CLOCKS
        bits = model_run.run(binary, params_path, clocks, Path(folder) / f"model_dc_{sign}.txt",
                             dc=level)
        model_mean = bits[post.DC_SETTLE:].mean()
        figures[f"agreement_{sign}_pct"] = 100 * abs(model_mean - transistor[sign].mean())
        figures[f"model_mean_{sign}"] = model_mean
        figures[f"transistor_mean_{sign}"] = transistor[sign].mean()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    args = parser.parse_args(argv)
    if not args.dir or not args.corner:
        print("ERROR: a run folder and a corner are needed (SIGNOFF_DIR, SIGNOFF_CORNER)")
        return 1
    folder = Path(args.dir)
    try:
        params, transistor, gm1 = characterise(folder, args.corner)
        params_path = folder / "params.txt"
        model_run.write_params(params_path, params)
        quiet_path = folder / "params_quiet.txt"
        model_run.write_params(quiet_path, quiet(params))
        binary = model_run.build(folder / "model")
        figures = compare(binary, quiet_path, folder, transistor)
        sndr, hd3, each = model_run.tone_set(binary, params_path, folder)
    except (CharacterisationError, model_run.ModelError, post.BenchError, waveform.WaveformError,
            OSError) as error:
        print(f"ERROR: {error}")
        return 1

    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    print(f"opamp_gm1_ua_per_v = {gm1 * 1e6:.4g}")
    print(f"trim_code = {params['trim_code']}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for tone_bin, value in zip(model_run.ROW_BINS, each):
        print(f"sndr_bin{tone_bin}_db = {value:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"cpu_s = {decks.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
