import numpy as np
import pytest

from scripts import post
from tests.test_waveform import PERIOD, logic_wave, write_table


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "2560000.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def write_dout(path, bits):
    time, level = logic_wave(bits)
    write_table(path, ["time", "dout"], [time, level])


def test_dc_transfer_reads_its_window(tmp_path, corner):
    settle = [-1.0] * post.DC_SETTLE
    write_dout(tmp_path / "dc_plus.dat", settle + [1, 1, 1, -1] * 64 + [-1] * 8)
    write_dout(tmp_path / "dc_minus.dat", settle + [-1, -1, -1, 1] * 64 + [1] * 8)
    figures = post.dc_transfer(tmp_path)
    assert figures["error_plus_pct"] == pytest.approx(0.0)
    assert figures["error_minus_pct"] == pytest.approx(0.0)


def test_dc_transfer_catches_swapped_polarity(tmp_path, corner):
    settle = [-1.0] * post.DC_SETTLE
    write_dout(tmp_path / "dc_plus.dat", settle + [-1, -1, -1, 1] * 64 + [-1] * 8)
    write_dout(tmp_path / "dc_minus.dat", settle + [1, 1, 1, -1] * 64 + [1] * 8)
    figures = post.dc_transfer(tmp_path)
    assert figures["error_plus_pct"] == pytest.approx(100.0)
    assert figures["error_minus_pct"] == pytest.approx(100.0)


def test_dc_transfer_truncated_record_fails(tmp_path, corner):
    write_dout(tmp_path / "dc_plus.dat", [1] * (post.DC_SETTLE + post.DC_CLOCKS - 1))
    write_dout(tmp_path / "dc_minus.dat", [1] * (post.DC_SETTLE + post.DC_CLOCKS + 4))
    with pytest.raises(post.waveform.WaveformError, match="samples wanted"):
        post.dc_transfer(tmp_path)


def test_tone_matches_spectrum_of_its_window(tmp_path, corner):
    length = post.TONE_CLOCKS
    n = np.arange(length)
    generator = np.random.default_rng(7)
    analog = 0.5 * np.sin(2 * np.pi * post.TONE_BIN * n / length) + generator.uniform(-1, 1, length)
    bits = np.where(analog >= 0, 1.0, -1.0)
    write_dout(tmp_path / "tone.dat", [1] * post.TONE_SETTLE + list(bits) + [1] * 4)
    figures = post.tone(tmp_path)
    expected = post.spectrum.sndr_db(bits, length, 2.56e6, post.TONE_BIN)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-9)


def test_vg_swing_window(tmp_path, corner):
    time = np.linspace(0, (post.FIRST_EDGE + post.SWING_SETTLE + post.SWING_CLOCKS + 1) * PERIOD, 20001)
    difference = np.zeros_like(time)
    difference[np.argmin(np.abs(time - 10 * PERIOD))] = 0.100
    difference[np.argmin(np.abs(time - 80 * PERIOD))] = -0.020
    write_table(tmp_path / "vg.dat", ["time", "vgp", "vgn"], [time, 0.9 + difference / 2, 0.9 - difference / 2])
    assert post.vg_swing(tmp_path)["peak_mv"] == pytest.approx(20.0)


def test_startup_settling(tmp_path, corner):
    time = np.linspace(0, 60e-6, 60001)
    cm1 = 0.9 * (1 - np.exp(-time / 2e-6))
    cm2 = 0.9 * (1 - np.exp(-time / 3e-6))
    write_table(tmp_path / "startup.dat", ["time", "cm1", "cm2"], [time, cm1, cm2])
    figures = post.startup(tmp_path)
    assert figures["int1_settle_us"] == pytest.approx(2 * np.log(100), abs=0.01)
    assert figures["int2_settle_us"] == pytest.approx(3 * np.log(100), abs=0.01)


def test_missing_waveform_fails_with_message(tmp_path, corner, capsys):
    assert post.main(["vg_swing", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["dc_transfer", "--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_FCLK is not set" in capsys.readouterr().err


def test_garbled_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_FCLK", "fast")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["dc_transfer", "--folder", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tone"]) == 2


def test_startup_unsettled_side_fails_but_prints_the_other(tmp_path, corner, capsys):
    time = np.linspace(0, 60e-6, 60001)
    cm1 = 0.9 * (1 - np.exp(-time / 2e-6))
    cm2 = 0.9 + 0.05 * np.sin(2 * np.pi * time / 3e-6)
    write_table(tmp_path / "startup.dat", ["time", "cm1", "cm2"], [time, cm1, cm2])
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "int1_settle_us = 9.21" in captured.out
    assert "int2_settle_us" not in captured.out
    assert "cm2: not settled" in captured.err
