import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts import assistant, post
from tests.test_waveform import write_table

CASES = Path(__file__).parent / "cases"
GM = 1 / 150e3


def hd3_expected(a1, a3, amplitude):
    return 20 * np.log10(abs(a3) * amplitude**2 / abs(4 * a1 + 3 * a3 * amplitude**2))


def write_sweep(folder, stage1, output, low=-0.91, high=0.91, points=1821):
    swept = np.linspace(low, high, points)
    time = np.linspace(0, 18.2e-3, points)
    write_table(folder / "assist.dat", ["time", "vd", "stage1", "output"], [time, swept, stage1(swept), output(swept)])


def cubic(a1, a3, offset=0.0):
    return lambda v: offset + a1 * v + a3 * v**3


def test_cubic_reads_back_hd3_and_coefficient(tmp_path):
    write_sweep(tmp_path, cubic(-0.15 * GM, 0.15 * GM * 0.2, offset=0.44e-6), cubic(GM, -0.2 * GM, offset=-3e-6))
    figures = assistant.figures(tmp_path / "assist.dat")
    expected = hd3_expected(1.0, -0.2, 0.45)
    assert figures["hd3_stage1_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["hd3_output_dbc"] == pytest.approx(expected, abs=0.01)
    assert figures["cubic_stage1_per_v2"] == pytest.approx(-0.2, rel=1e-6)
    assert figures["cubic_output_per_v2"] == pytest.approx(-0.2, rel=1e-6)
    assert figures["gm_output_ua_per_v"] == pytest.approx(GM * 1e6, rel=1e-6)
    assert figures["gm_stage1_ua_per_v"] == pytest.approx(-0.15 * GM * 1e6, rel=1e-6)


def test_hd3_tells_expansion_from_compression():
    grid = np.linspace(-0.9, 0.9, 1801)
    compressive = assistant.harmonic_dbc(grid, cubic(GM, -0.2 * GM)(grid), 0.45)
    expansive = assistant.harmonic_dbc(grid, cubic(GM, 0.2 * GM)(grid), 0.45)
    assert compressive == pytest.approx(hd3_expected(1.0, -0.2, 0.45), abs=0.01)
    assert expansive == pytest.approx(hd3_expected(1.0, 0.2, 0.45), abs=0.01)
    assert abs(compressive - expansive) > 0.4


def test_factor_of_two_is_caught():
    grid = np.linspace(-0.9, 0.9, 1801)
    for ratio in (-0.1, -0.2):
        current = cubic(GM, ratio * GM)(grid)
        assert assistant.harmonic_dbc(grid, current, 0.45) == pytest.approx(hd3_expected(1.0, ratio, 0.45), abs=0.01)
        a1, a3, _ = assistant.odd_fit(grid, current)
        assert a3 / a1 == pytest.approx(ratio, rel=1e-6)
    assert abs(hd3_expected(1.0, -0.2, 0.45) - hd3_expected(1.0, -0.1, 0.45)) > 5
    assert abs(hd3_expected(1.0, -0.1, 0.9) - hd3_expected(1.0, -0.1, 0.45)) > 5


def test_deviation_from_the_line():
    grid = np.linspace(-0.9, 0.9, 1801)
    a1, a3 = GM, -0.2 * GM
    # The least-squares line of v**3 over +-L has slope 3/5 L**2, and its largest error, 2/5 L**3,
    # lies at the ends.
    line = a1 + 0.6 * a3 * 0.81
    expected = 100 * 0.4 * abs(a3) * 0.729 / abs(line * 0.9)
    assert assistant.deviation_pct(grid, cubic(a1, a3)(grid)) == pytest.approx(expected, rel=0.01)
    assert assistant.deviation_pct(grid, cubic(-a1, -a3, offset=1e-6)(grid)) == pytest.approx(expected, rel=0.01)


def test_slope_ratio_of_compression_and_cut_off():
    grid = np.linspace(-0.9, 0.9, 1801)
    assert assistant.slope_ratio(grid, cubic(GM, -0.2 * GM)(grid)) == pytest.approx(1 - 0.6 * 0.81, abs=1e-3)
    assert assistant.slope_ratio(grid, cubic(-GM, 0.2 * GM)(grid)) == pytest.approx(1 - 0.6 * 0.81, abs=1e-3)
    assert assistant.slope_ratio(grid, cubic(GM, 0.2 * GM)(grid)) == pytest.approx(1.0, abs=1e-3)
    clipped = GM * np.clip(grid, -0.7, 0.7)
    assert assistant.slope_ratio(grid, clipped) == pytest.approx(0.0, abs=1e-6)


def test_post_prints_every_figure(tmp_path, capsys):
    write_sweep(tmp_path, cubic(-0.15 * GM, 0.002 * GM), cubic(GM, 0.01 * GM))
    assert post.main(["assist_sweep", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("hd3_stage1_dbc", "hd3_output_dbc", "cubic_stage1_per_v2", "cubic_output_per_v2",
                 "deviation_stage1_pct", "deviation_output_pct", "min_slope_ratio"):
        assert f"{name} = " in printed


def test_missing_sweep_fails(tmp_path, capsys):
    assert post.main(["assist_sweep", "--folder", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_sweep_fails(tmp_path, capsys):
    shutil.copy(CASES / "assist_garbled.dat", tmp_path / "assist.dat")
    assert post.main(["assist_sweep", "--folder", str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_short_sweep_fails(tmp_path):
    write_sweep(tmp_path, cubic(-GM, 0), cubic(GM, 0), low=-0.91, high=0.5, points=1421)
    with pytest.raises(assistant.WaveformError, match="full scale"):
        assistant.figures(tmp_path / "assist.dat")


def test_falling_sweep_fails(tmp_path):
    write_sweep(tmp_path, cubic(-GM, 0), cubic(GM, 0), low=0.91, high=-0.91)
    with pytest.raises(assistant.WaveformError, match="monotonically"):
        assistant.figures(tmp_path / "assist.dat")
