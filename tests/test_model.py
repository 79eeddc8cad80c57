import numpy as np
import pytest

from model import run as model_run
from scripts import trim

IDEAL = {
    "fclk_hz": 2.56e6, "full_scale_v": 0.9, "t1_s": 2.025e-6, "dac_gain": 1.0, "tg_s": 48.6e-6,
    "t2_s": 3.12e-6, "trim_code": 4, "rz_ratio": 0.1875, "ugf_hz": 1e9, "a0_db": 120.0,
    "opamp_cubic": 0.0,
    "assist_error": 0.0, "assist_dac_error": 0.0, "assist_cubic": 0.0, "ota2_a0_db": 120.0,
    "ota2_ugf_hz": 1e9, "v1_range_v": 1.78, "v2_range_v": 1.74, "delay_s": 1.4e-9,
    "detector_v": 0.9, "reset_from": 0.5, "noise_v_rthz": 0.0, "offset_v": 0.0, "seed": 1,
}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def params(folder, **changes):
    path = folder / "params.txt"
    model_run.write_params(path, {**IDEAL, **changes}, note="test loop")
    return path


def test_dc_transfer_of_the_ideal_loop(binary, tmp_path):
    for level in (0.5, -0.5, 0.25):
        bits = model_run.run(binary, params(tmp_path), 288, tmp_path / "bits.txt",
                             dc=level * model_run.FULL_SCALE)
        assert abs(bits[32:].mean() - level) <= 2 / 256


def test_dac_gain_of_two_halves_the_transfer(binary, tmp_path):
    bits = model_run.run(binary, params(tmp_path, dac_gain=2.0), 288, tmp_path / "bits.txt",
                         dc=0.45)
    assert abs(bits[32:].mean() - 0.25) <= 2 / 256


def test_tone_of_the_ideal_loop(binary, tmp_path):
    sndr, hd3, record = model_run.tone(binary, params(tmp_path), tmp_path, clocks=1 << 14,
                                       tone_bin=7)
    assert 68 < sndr < 78
    assert hd3 < -75
    assert record.size == 1 << 14


def test_noise_lowers_the_sndr(binary, tmp_path):
    quiet = model_run.tone(binary, params(tmp_path), tmp_path, clocks=1 << 14, tone_bin=7)[0]
    noisy = model_run.tone(binary, params(tmp_path, noise_v_rthz=2e-6), tmp_path,
                           clocks=1 << 14, tone_bin=7)[0]
    # 2 uV/rtHz over 20 kHz is 283 uVrms, 61 dB under a -6 dBFS tone
    assert noisy == pytest.approx(61, abs=1.5)
    assert quiet > noisy + 5


def test_large_input_trips_the_detector(binary, tmp_path):
    bits, trips = model_run.run_counted(binary, params(tmp_path), 300, tmp_path / "bits.txt",
                                        dc=1.3 * model_run.FULL_SCALE)
    assert trips > 0
    bits, trips = model_run.run_counted(binary, params(tmp_path), 300, tmp_path / "bits.txt",
                                        dc=0.5 * model_run.FULL_SCALE)
    assert trips == 0


def test_missing_parameter_fails(binary, tmp_path):
    values = dict(IDEAL)
    del values["ugf_hz"]
    path = tmp_path / "short.txt"
    model_run.write_params(path, values)
    with pytest.raises(model_run.ModelError):
        model_run.run(binary, path, 10, tmp_path / "bits.txt")


def test_garbled_parameter_fails(binary, tmp_path):
    path = tmp_path / "garbled.txt"
    text = params(tmp_path).read_text()
    assert "ugf_hz 1e+09" in text
    path.write_text(text.replace("ugf_hz 1e+09", "ugf_hz fast"))
    with pytest.raises(model_run.ModelError):
        model_run.run(binary, path, 10, tmp_path / "bits.txt")


def test_trim_code_garbled_out_of_range_or_missing_fails(binary, tmp_path):
    text = params(tmp_path).read_text()
    assert "trim_code 4\n" in text
    for line in ("trim_code six\n", "trim_code 4.5\n", "trim_code 16\n", ""):
        path = tmp_path / "bad.txt"
        path.write_text(text.replace("trim_code 4\n", line))
        with pytest.raises(model_run.ModelError):
            model_run.run(binary, path, 10, tmp_path / "bits.txt")
    with pytest.raises(model_run.ModelError):
        model_run.params_code(path)


# TRIM
def trace(binary, folder, path, name, clocks=64, **options):
    out = folder / f"trace_{name}.txt"
    model_run.run(binary, path, clocks, folder / f"bits_{name}.txt", amplitude=0.45, tone_hz=20e3,
                  trace=out, **options)
    return np.loadtxt(out)


def test_model_factor_matches_the_trim_table(binary, tmp_path):
    """t2 and Rg C1 measured at code 4 and run at code 12 are the same loop as both measured at 12."""
    scale = trim.factor(12) / trim.factor(4)
    assert scale == pytest.approx(1.4)
    measured_at_4 = trace(binary, tmp_path, params(tmp_path), "at4", code=12)
    path = tmp_path / "at12.txt"
    model_run.write_params(path, {**IDEAL, "t2_s": IDEAL["t2_s"] * scale,
                                  "tg_s": IDEAL["tg_s"] * scale, "trim_code": 12})
    measured_at_12 = trace(binary, tmp_path, path, "at12")
    untrimmed = trace(binary, tmp_path, params(tmp_path), "untrimmed")
    assert np.allclose(measured_at_4, measured_at_12, rtol=1e-7, atol=1e-12)
    assert not np.allclose(untrimmed[:, 4], measured_at_4[:, 4], rtol=1e-3)


def test_second_integrator_slope_follows_the_code(binary, tmp_path):
    """x2 rises by v1 step / t2 while nothing clips, with t2 scaled by the code's factor."""
    step = 1 / (model_run.FCLK * 64)
    for code in (0, 4, 15):
        columns = trace(binary, tmp_path, params(tmp_path), f"slope{code}", clocks=8, code=code)
        v1, x2 = columns[1:, 1], columns[1:, 4]
        t2 = IDEAL["t2_s"] * trim.factor(code) / trim.factor(4)
        assert np.allclose(np.diff(x2), step * v1[1:] / t2, rtol=1e-5, atol=2e-10)


@pytest.mark.parametrize("start, end", [(6, 7), (7, 6), (7, 8), (8, 7), (1, 13), (13, 1)])
def test_code_step_shares_charge(binary, tmp_path, start, end):
    """Added units join empty and removed units take their charge, so x2 jumps by the units
    that stay over the units after the step."""
    clock = 40
    columns = trace(binary, tmp_path, params(tmp_path), "step", code=start, step=(end, clock))
    before, after = columns[clock * 64 + 31], columns[clock * 64 + 32]
    staying = trim.UNITS_FIXED + (start & end)
    t2 = IDEAL["t2_s"] * trim.factor(end) / trim.factor(4)
    step = 1 / (model_run.FCLK * 64)
    expected = before[4] * staying / (trim.UNITS_FIXED + end) + step * after[1] / t2
    assert abs(before[4]) > 0.01
    assert after[4] == pytest.approx(expected, rel=1e-6, abs=1e-12)
    steady = trace(binary, tmp_path, params(tmp_path), "steady", code=start)
    assert np.array_equal(columns[:clock * 64 + 32], steady[:clock * 64 + 32])


def test_trim_code_out_of_range_is_refused(binary, tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.run(binary, params(tmp_path), 10, tmp_path / "bits.txt", code=16)
    with pytest.raises(model_run.ModelError):
        model_run.run(binary, params(tmp_path), 10, tmp_path / "bits.txt", step=(-1, 5))


def test_short_bitstream_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("1\n0\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_bits(tmp_path / "bits.txt", 3)
