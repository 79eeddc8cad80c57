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


def test_overload_window_starts_after_the_wait(tmp_path, corner):
    overload = [1.0] * post.OVERLOAD_CLOCKS
    wait = [-1.0] * post.OVERLOAD_WAIT
    write_dout(tmp_path / "overload.dat", overload + wait + [1, 1, 1, -1] * 64 + [-1] * 8)
    figures = post.overload(tmp_path)
    assert figures["error_pct"] == pytest.approx(0.0)
    assert figures["mean"] == pytest.approx(0.5)


def test_overload_catches_half_gain_and_swapped_sign(tmp_path, corner):
    start = [1.0] * (post.OVERLOAD_CLOCKS + post.OVERLOAD_WAIT)
    write_dout(tmp_path / "overload.dat", start + [1, 1, 1, -1, 1, -1, 1, -1] * 32 + [1] * 8)
    assert post.overload(tmp_path)["error_pct"] == pytest.approx(25.0)
    write_dout(tmp_path / "overload.dat", start + [-1, -1, -1, 1] * 64 + [1] * 8)
    assert post.overload(tmp_path)["error_pct"] == pytest.approx(100.0)


def test_vg_swing_window(tmp_path, corner):
    time = np.linspace(0, (post.FIRST_EDGE + post.SWING_SETTLE + post.SWING_CLOCKS + 1) * PERIOD, 20001)
    difference = np.zeros_like(time)
    difference[np.argmin(np.abs(time - 10 * PERIOD))] = 0.100
    difference[np.argmin(np.abs(time - 80 * PERIOD))] = -0.020
    write_table(tmp_path / "vg.dat", ["time", "vgp", "vgn"], [time, 0.9 + difference / 2, 0.9 - difference / 2])
    assert post.vg_swing(tmp_path)["peak_mv"] == pytest.approx(20.0)


def write_startup(folder, timing, cm1, cm2):
    time = np.linspace(0, 60e-6, 60001)
    write_table(folder / f"startup_{timing}.dat", ["time", "cm1", "cm2"], [time, cm1(time), cm2(time)])


def rising(final, tau):
    return lambda time: final * (1 - np.exp(-time / tau))


def test_startup_takes_the_worse_timing(tmp_path, corner):
    write_startup(tmp_path, "running", rising(0.9, 2e-6), rising(0.9, 3e-6))
    write_startup(tmp_path, "late", rising(0.9, 1.5e-6), rising(0.9, 4e-6))
    figures = post.startup(tmp_path)
    assert figures["int1_settle_us"] == pytest.approx(2 * np.log(100), abs=0.01)
    assert figures["int2_settle_us"] == pytest.approx(4 * np.log(100), abs=0.01)
    assert figures["int1_cm_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["int2_cm_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_startup_final_common_mode_error(tmp_path, corner):
    write_startup(tmp_path, "running", rising(0.93, 2e-6), rising(0.9, 3e-6))
    write_startup(tmp_path, "late", rising(0.88, 2e-6), rising(0.84, 3e-6))
    figures = post.startup(tmp_path)
    assert figures["int1_cm_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["int2_cm_error_mv"] == pytest.approx(60.0, abs=0.01)


def test_startup_limit_cycle_reads_its_swing(tmp_path, corner):
    write_startup(tmp_path, "running", rising(0.9, 2e-6), rising(0.9, 3e-6))
    write_startup(tmp_path, "late", lambda time: 0.9 + 0.08 * np.sin(2 * np.pi * time / 18e-6), rising(0.9, 3e-6))
    with pytest.raises(post.PartialFigures) as failure:
        post.startup(tmp_path)
    assert failure.value.figures["int1_cm_error_mv"] == pytest.approx(80.0, abs=0.1)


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
    assert post.main(["dc_transfer"]) == 2


def test_startup_unsettled_side_fails_but_prints_the_other(tmp_path, corner, capsys):
    write_startup(tmp_path, "running", rising(0.9, 2e-6), rising(0.9, 3e-6))
    write_startup(tmp_path, "late", rising(0.9, 2e-6), lambda time: 0.9 + 0.05 * np.sin(2 * np.pi * time / 3e-6))
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "int1_settle_us = 9.21" in captured.out
    assert "int2_settle_us" not in captured.out
    assert "int2_cm_error_mv = " in captured.out
    assert "cm2, clock late: not settled" in captured.err


def test_startup_missing_timing_fails(tmp_path, corner, capsys):
    write_startup(tmp_path, "running", rising(0.9, 2e-6), rising(0.9, 3e-6))
    assert post.main(["startup", "--folder", str(tmp_path)]) == 1
    assert "startup_late.dat" in capsys.readouterr().err


def write_int1(path, vg_peak, v1_peak):
    time = np.linspace(0, (post.FIRST_EDGE + post.SWING_SETTLE + post.SWING_CLOCKS + 1) * PERIOD, 20001)
    vg = np.zeros_like(time)
    vg[np.argmin(np.abs(time - 5 * PERIOD))] = 0.200
    vg[np.argmin(np.abs(time - 90 * PERIOD))] = -vg_peak
    v1 = v1_peak * np.sin(2 * np.pi * time / (4 * PERIOD))
    write_table(path, ["time", "vgp", "vgn", "outp", "outn"], [time, 0.9 + vg / 2, 0.9 - vg / 2, 0.9 + v1 / 2, 0.9 - v1 / 2])


def test_int1_alone_reads_the_swing_window(tmp_path, corner):
    write_int1(tmp_path / "int1.dat", 0.012, 0.3)
    figures = post.int1_alone(tmp_path)
    assert figures["vg_peak_mv"] == pytest.approx(12.0)
    assert figures["v1_peak_v"] == pytest.approx(0.3, rel=1e-3)


def test_int1_alone_drifting_integrator_fails_but_prints(tmp_path, corner, capsys):
    write_int1(tmp_path / "int1.dat", 0.012, 0.9)
    assert post.main(["int1_alone", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "vg_peak_mv = 12" in captured.out
    assert "v1 reaches 0.900 V" in captured.err
