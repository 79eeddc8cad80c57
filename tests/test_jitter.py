import hashlib

import numpy as np
import pytest

from model import jitter
from model import run as model_run

# tt, -6 dBFS at 1 kHz, 4096 clocks at code 5, from the model before it had jitter
UNJITTERED_SHA256 = "0ade23c3bdd77787653a1befefd967147b5ea7e5729af2fdf71b1bbbb1b960e3"
TT = model_run.PARAMS / "tt.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model-jitter"))


def params(folder, name="params.txt", **changes):
    path = folder / name
    model_run.write_params(path, {**model_run.read_params(TT), **changes})
    return path


def bits(binary, path, folder, clocks=4096):
    return model_run.run(binary, path, clocks, folder / "bits.txt", amplitude=0.45, tone_hz=1e3,
                         code=5)


def fingerprint(record):
    return hashlib.sha256("".join("1" if bit > 0 else "0" for bit in record).encode()).hexdigest()


def test_zero_jitter_leaves_the_bitstream_unchanged(binary, tmp_path):
    plain = bits(binary, TT, tmp_path)
    assert fingerprint(plain) == UNJITTERED_SHA256
    zero = bits(binary, params(tmp_path, jitter_s=0.0, jitter_seed=7), tmp_path)
    assert np.array_equal(plain, zero)
    jittered = bits(binary, params(tmp_path, jitter_s=100e-12, jitter_seed=7), tmp_path)
    assert not np.array_equal(plain, jittered)


def test_large_jitter_lowers_the_sndr_as_eq_6_6_says(binary, tmp_path):
    quiet, _, record = model_run.tone(binary, TT, tmp_path, clocks=1 << 14, tone_bin=7, code=5)
    noisy = model_run.tone(binary, params(tmp_path, jitter_s=1e-9, jitter_seed=3), tmp_path,
                           clocks=1 << 14, tone_bin=7, code=5)[0]
    assert noisy < quiet - 10
    expected = jitter.predicted_sndr([1000], quiet, jitter.activity(record), model_run.FULL_SCALE)
    assert noisy == pytest.approx(float(expected[0]), abs=1.5)


def test_same_seed_gives_the_same_record(binary, tmp_path):
    first = bits(binary, params(tmp_path, "a.txt", jitter_s=200e-12, jitter_seed=5), tmp_path)
    again = bits(binary, params(tmp_path, "b.txt", jitter_s=200e-12, jitter_seed=5), tmp_path)
    other = bits(binary, params(tmp_path, "c.txt", jitter_s=200e-12, jitter_seed=6), tmp_path)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_negative_or_garbled_jitter_fails(binary, tmp_path):
    with pytest.raises(model_run.ModelError):
        bits(binary, params(tmp_path, jitter_s=-1e-12), tmp_path, clocks=10)
    path = tmp_path / "garbled.txt"
    path.write_text(TT.read_text() + "jitter_s some\n")
    with pytest.raises(model_run.ModelError):
        bits(binary, path, tmp_path, clocks=10)


def test_run_without_readable_params_fails(tmp_path):
    missing = tmp_path / "missing.txt"
    out = tmp_path / "result.md"
    arguments = ["--build", str(tmp_path / "build"), "--out", str(out), "--plot",
                 str(tmp_path / "plot.png")]
    assert jitter.main(["--params", str(missing), *arguments]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(TT.read_text().replace("trim_code 5", "trim_code five"))
    assert jitter.main(["--params", str(garbled), *arguments]) == 1
    assert not out.exists()


def test_drop_point_interpolates_where_the_drop_stays_above():
    jitters = (0, 10, 20, 50, 100)
    assert jitter.drop_point(jitters, (0.0, 0.6, 0.1, 0.3, 0.7)) == pytest.approx((75, 50, 100))
    assert jitter.drop_point(jitters, (0.0, 0.1, 0.2, 0.3, 0.4)) is None


def test_eq_6_6_noise():
    # 1 ps at 2.56 MHz, 2 Vref = 1.8 V, every clock a transition, OSR 64
    assert jitter.jitter_noise(1e-12, 1.0, 0.9) == pytest.approx(1.8 ** 2 * 2.56e-6 ** 2 / 64)
