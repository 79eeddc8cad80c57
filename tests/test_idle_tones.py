import numpy as np
import pytest

from model import idle_tones
from model import run as model_run

LENGTH = 1 << 16
RATE = model_run.FCLK


def white(seed):
    return np.random.default_rng(seed).normal(size=LENGTH)


def planted(seed, over_median_db, tone_bin):
    """White noise with a sine whose peak bin stands over_median_db over the median noise bin."""
    noise = white(seed)
    window = idle_tones.blackman_harris(LENGTH)
    median = np.log(2) * 2 / LENGTH
    peak_per_power = np.sum(window) ** 2 / (np.sum(window ** 2) * LENGTH)
    amplitude = np.sqrt(2 * median * 10 ** (over_median_db / 10) / peak_per_power)
    return noise + amplitude * np.sin(2 * np.pi * tone_bin * np.arange(LENGTH) / LENGTH)


def test_planted_tone_is_found():
    for seed, tone_bin in ((1, 200), (2, 37), (3, 480)):
        result = idle_tones.figures(planted(seed, 25.0, tone_bin), RATE)
        assert result["spur_hz"] == pytest.approx(tone_bin * RATE / LENGTH, abs=RATE / LENGTH)
        assert result["over_median_db"] == pytest.approx(25.0, abs=2.0)
        assert result["over_floor_db"] == pytest.approx(25.0, abs=2.0)


def test_two_tones_are_both_found_largest_first():
    record = planted(4, 30.0, 150) + planted(5, 22.0, 300) - white(5)
    first, last = idle_tones.band(LENGTH, RATE)
    spurs = idle_tones.find_spurs(idle_tones.power_spectrum(record), first, last)
    assert [spur[0] for spur in spurs] == [150, 300]


def test_white_noise_shows_no_spur():
    for seed in range(10, 20):
        result = idle_tones.figures(white(seed), RATE)
        assert result["spur_hz"] is None
        assert 7 < result["largest_over_floor_db"] < idle_tones.SPUR_DB


def test_shaped_noise_shows_no_spur():
    """Second-order shaped noise rises 40 dB a decade, so the highest bins sit far above the
    median but not above their local floor."""
    for seed in range(20, 25):
        record = np.diff(white(seed), n=2, append=[0.0, 0.0])
        assert idle_tones.figures(record, RATE)["spur_hz"] is None


def test_alternating_record_has_an_empty_band():
    record = np.where(np.arange(LENGTH) % 2 == 0, 1.0, -1.0)
    result = idle_tones.figures(record, RATE)
    assert result["alternating"]
    assert result["spur_hz"] is None


def test_short_or_broken_record_is_refused():
    with pytest.raises(idle_tones.IdleError):
        idle_tones.figures(np.ones(10), RATE)
    with pytest.raises(idle_tones.IdleError):
        idle_tones.figures(np.full(LENGTH, np.nan), RATE)


def test_run_without_readable_params_fails(tmp_path):
    empty = tmp_path / "params"
    empty.mkdir()
    out = tmp_path / "result.md"
    arguments = ["--build", str(tmp_path / "build"), "--out", str(out), "--plot",
                 str(tmp_path / "plot.png")]
    assert idle_tones.main(["--params", str(empty), *arguments]) == 1
    for corner in ("tt", "ss_cold", "ff_hot"):
        (empty / f"{corner}.txt").write_text("trim_code 5\nugf_hz fast\n")
    assert idle_tones.main(["--params", str(empty), *arguments]) == 1
    assert not out.exists()
