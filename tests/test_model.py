import pytest

from model import run as model_run

IDEAL = {
    "fclk_hz": 2.56e6, "full_scale_v": 0.9, "t1_s": 2.025e-6, "dac_gain": 1.0, "tg_s": 48.6e-6,
    "t2_s": 3.12e-6, "rz_ratio": 0.1875, "ugf_hz": 1e9, "a0_db": 120.0, "opamp_cubic": 0.0,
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


def test_short_bitstream_fails(tmp_path):
    (tmp_path / "bits.txt").write_text("1\n0\n")
    with pytest.raises(model_run.ModelError):
        model_run.read_bits(tmp_path / "bits.txt", 3)
