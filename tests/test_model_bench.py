import math

import numpy as np
import pytest

from scripts import model_bench, trim
from scripts.model_bench import CharacterisationError
from scripts.waveform import WaveformError

T1 = 2.1e-6
UGF = 5.5e6
A0 = 10 ** (70 / 20)


def write_sweep(path, gm, cubic, offset=0.0):
    swept = np.linspace(-0.051, 0.051, 1021)
    current = offset + gm * (swept + cubic * swept**3)
    with open(path, "w") as handle:
        handle.write("time vd stage1\n")
        for index, (volts, amps) in enumerate(zip(swept, current)):
            handle.write(f"{index * 1e-5:.6e} {volts:.9e} {amps:.9e}\n")
    return path


def static_runs(t1=T1, gain=1.02, offset=1e-3, assist=-0.15, assist_dac=0.02, missed=2e-4,
                v1=(-0.17, -0.5, 0.5)):
    """Slopes and virtual grounds of the three static runs for known loop terms; `missed` is the
    part of vg that the model does not make itself."""
    wu = 2 * math.pi * UGF
    runs = {}
    for case, vin, dac, out in zip("abc", (0.45, -0.45, 0.45), (-0.9, -0.9, 0.9), v1):
        ground = out / A0 - (assist * vin + assist_dac * gain * dac) / (t1 * wu) + missed
        slope = (vin + offset + gain * dac - (1 + gain) * ground) / t1
        runs[f"slope_{case}"] = slope
        runs[f"slope_first_{case}"] = slope
        runs[f"slope_second_{case}"] = slope
        runs[f"vg_{case}"] = ground
        runs[f"v1_{case}"] = out
    return runs


# OPAMP SWEEP
def test_cubic_and_gm_read_back(tmp_path):
    path = write_sweep(tmp_path / "opamp.dat", 9.1e-5, -37.0, offset=2e-9)
    cubic, gm = model_bench.cubic_fit(path, 0.05)
    assert cubic == pytest.approx(-37.0, rel=1e-3)
    assert gm == pytest.approx(9.1e-5, rel=1e-4)


def test_cubic_factor_of_two_and_sign_seen(tmp_path):
    cubic, _ = model_bench.cubic_fit(write_sweep(tmp_path / "a.dat", 9.1e-5, -74.0), 0.05)
    assert cubic != pytest.approx(-37.0, rel=0.2)
    cubic, gm = model_bench.cubic_fit(write_sweep(tmp_path / "b.dat", -9.1e-5, -37.0), 0.05)
    assert gm < 0 and cubic == pytest.approx(-37.0, rel=1e-3)


def test_missing_and_garbled_sweep_fail(tmp_path):
    with pytest.raises((WaveformError, OSError)):
        model_bench.cubic_fit(tmp_path / "absent.dat", 0.05)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vd stage1\n0 0.01 nonsense\n")
    with pytest.raises((WaveformError, ValueError)):
        model_bench.cubic_fit(garbled, 0.05)


def test_sweep_too_narrow_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        model_bench.cubic_fit(write_sweep(tmp_path / "a.dat", 9.1e-5, -37.0), 1e-5)


# FIRST INTEGRATOR
def test_integrator_terms_read_back():
    terms = model_bench.integrator_terms(static_runs(), UGF, A0)
    assert terms["t1_s"] == pytest.approx(T1, rel=1e-9)
    assert terms["dac_gain"] == pytest.approx(1.02, rel=1e-9)
    assert terms["offset_v"] == pytest.approx(1e-3 - 4e-4, rel=1e-6)
    assert terms["assist_error"] == pytest.approx(-0.15, rel=1e-6)
    assert terms["assist_dac_error"] == pytest.approx(0.02, rel=1e-6)


def test_integrator_factor_of_two_seen():
    terms = model_bench.integrator_terms(static_runs(t1=2 * T1), UGF, A0)
    assert terms["t1_s"] == pytest.approx(2 * T1, rel=1e-9)
    doubled = model_bench.integrator_terms(static_runs(assist=-0.3), UGF, A0)
    assert doubled["assist_error"] == pytest.approx(-0.3, rel=1e-6)


def test_bent_ramp_fails():
    runs = static_runs()
    runs["slope_first_b"] *= 1.01
    with pytest.raises(CharacterisationError):
        model_bench.integrator_terms(runs, UGF, A0)


def test_integrator_swapped_sign_fails():
    runs = {name: -value if name.startswith("slope") else value
            for name, value in static_runs().items()}
    with pytest.raises(CharacterisationError):
        model_bench.integrator_terms(runs, UGF, A0)


# SECOND INTEGRATOR
def test_second_integrator_read_back():
    steps = {"slope_plus": 0.2 / 3.2e-6, "slope_minus": -0.2 / 3.2e-6,
             "jump_plus": 0.2 * 0.17, "jump_minus": -0.2 * 0.17}
    terms = model_bench.second_integrator_terms(steps)
    assert terms["t2_s"] == pytest.approx(3.2e-6, rel=1e-9)
    assert terms["rz_ratio"] == pytest.approx(0.17, rel=1e-9)


def test_second_integrator_swapped_sign_fails():
    steps = {"slope_plus": -0.2 / 3.2e-6, "slope_minus": 0.2 / 3.2e-6,
             "jump_plus": 0.2 * 0.17, "jump_minus": -0.2 * 0.17}
    with pytest.raises(CharacterisationError):
        model_bench.second_integrator_terms(steps)


def test_resonator_time_scales_with_the_trim_code():
    assert model_bench.resonator_time(1.0, 4) == pytest.approx(3.6e6 * 13.5e-12, rel=1e-12)
    assert model_bench.resonator_time(0.754, 13) == pytest.approx(
        3.6e6 * 13.5e-12 * 0.754 * 1.45, rel=1e-12)
    assert model_bench.resonator_time(1.27, 1) == pytest.approx(
        3.6e6 * 13.5e-12 * 1.27 * 0.85, rel=1e-12)


def test_applied_code_must_be_the_corners():
    code = trim.corner_code("ff_hot")
    assert model_bench.applied_code({"trim_code": float(code)}, "ff_hot") == code
    with pytest.raises(CharacterisationError):
        model_bench.applied_code({"trim_code": float(code - 1)}, "ff_hot")
    with pytest.raises(CharacterisationError):
        model_bench.applied_code({"trim_code": code + 0.4}, "ff_hot")
    with pytest.raises(CharacterisationError):
        model_bench.applied_code({}, "ff_hot")
    with pytest.raises(CharacterisationError):
        model_bench.applied_code({"trim_code": float(code)}, "ss_hot")


def test_int2_deck_prints_the_code_it_ran_at(tmp_path):
    out = tmp_path / "deck.sp"
    model_bench.assemble(model_bench.BENCHES / "model_int2.sp", "/h.spice", "/n.spice", out)
    text = out.read_text()
    assert "Btrim_code trim_code_v" in text
    assert "second_integrator\n" in text and "trim0 trim1 trim2 trim3" in text
    assert 'echo "trim_code = $&code_applied"' in text


# NOISE, GAIN AND GBW FROM THE DECKS' OUTPUT
def test_noise_density_read_back():
    density = 180e-9
    uvrms = density * math.sqrt(20e3 - 20) * 1e6
    assert model_bench.noise_density(uvrms) == pytest.approx(density, rel=1e-12)
    assert model_bench.noise_density(2 * uvrms) == pytest.approx(2 * density, rel=1e-12)


def test_gain_and_gbw_read_from_output():
    text = "Note: something\nphase_margin_deg = 65.6\ndc_gain_db = 70.8886\nugf_hz = 5.5476E+06\n"
    figures = model_bench.printed_figures(text, "loop_int1")
    assert model_bench.need(figures, "dc_gain_db", "loop_int1") == pytest.approx(70.8886)
    assert model_bench.need(figures, "ugf_hz", "loop_int1") == pytest.approx(5.5476e6)


def test_missing_and_garbled_output_fail():
    figures = model_bench.printed_figures("dc_gain_db = 70.9\nugf_hz = fast\n", "loop_int1")
    with pytest.raises(CharacterisationError):
        model_bench.need(figures, "ugf_hz", "loop_int1")
    with pytest.raises(CharacterisationError):
        model_bench.need(model_bench.printed_figures("", "noise"), "input_uvrms", "noise")
    with pytest.raises(CharacterisationError):
        model_bench.printed_figures("ERROR: loop_int1 operating point off 0.9 V\n", "loop_int1")


def test_assembled_deck_takes_cells_from_netlist(tmp_path):
    out = tmp_path / "deck.sp"
    model_bench.assemble(model_bench.BENCHES / "dc_transfer.sp", "/h.spice", "/n.spice", out)
    text = out.read_text().splitlines()
    assert text[0].startswith("Yermod DC transfer")
    assert text[1:3] == [".include /h.spice", ".include /n.spice"]
    includes = [line for line in text if line.lower().startswith(".include")]
    assert any(line.endswith("circuits/yermod.spice") for line in includes)
    assert not any("first_integrator.spice" in line for line in includes)
    assert not any(line.endswith(".inc") for line in includes)
