import numpy as np
import pytest

from scripts.waveform import (WaveformError, bitstream, clock_instants, peak_differential, read_wrdata,
                              sample, settling_time, transfer_error_pct)

PERIOD = 1 / 2.56e6


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def logic_wave(bits, vdd=1.8, first_edge=0.5 * PERIOD):
    """A DOUT waveform that changes a few ns after each clock edge."""
    time = [0.0]
    level = [0.0]
    for index, bit in enumerate(bits):
        edge = first_edge + index * PERIOD + 5e-9
        time += [edge, edge + 0.2e-9]
        level += [level[-1], vdd if bit > 0 else 0.0]
    time.append(first_edge + len(bits) * PERIOD + 0.2 * PERIOD)
    level.append(level[-1])
    return np.array(time), np.array(level)


def test_bitstream_reads_each_clock():
    pattern = [1, -1, -1, 1, 1, 1, -1, 1]
    time, level = logic_wave(pattern)
    bits = bitstream(time, level, 1.8, clock_instants(0.5 * PERIOD, PERIOD, len(pattern)))
    assert list(bits) == pattern


def test_bitstream_after_settling_clocks():
    pattern = [-1] * 4 + [1, 1, -1, 1]
    time, level = logic_wave(pattern)
    bits = bitstream(time, level, 1.8, clock_instants(4.5 * PERIOD, PERIOD, 4))
    assert list(bits) == [1, 1, -1, 1]


def test_undecided_level_fails():
    time = np.array([0.0, 1e-6])
    level = np.array([0.9, 0.9])
    with pytest.raises(WaveformError, match="neither 0 nor 1"):
        bitstream(time, level, 1.8, [0.5e-6])


def test_truncated_waveform_fails():
    time, level = logic_wave([1, -1, 1, 1])
    with pytest.raises(WaveformError, match="samples wanted"):
        bitstream(time, level, 1.8, clock_instants(0.5 * PERIOD, PERIOD, 5))


def test_transfer_error_known_values():
    bits = np.array([1, 1, 1, -1] * 64, dtype=float)
    assert transfer_error_pct(bits, 0.5) == pytest.approx(0.0)
    assert transfer_error_pct(bits, -0.5) == pytest.approx(100.0)
    one_count = bits.copy()
    one_count[3] = 1.0
    assert transfer_error_pct(one_count, 0.5) == pytest.approx(100 * 2 / 256)


def test_transfer_error_catches_scale_of_two():
    bits = np.array([1, 1, 1, -1] * 64, dtype=float)
    assert transfer_error_pct(bits, 0.25) == pytest.approx(25.0)


def test_transfer_rejects_non_bits():
    with pytest.raises(WaveformError, match="only"):
        transfer_error_pct(np.array([1.0, 0.0, -1.0]), 0.0)
    with pytest.raises(WaveformError, match="empty"):
        transfer_error_pct(np.array([]), 0.0)


@pytest.mark.parametrize("first, second", [(0.030, -0.050), (-0.050, 0.030), (0.050, -0.030), (-0.030, 0.050)])
def test_peak_differential_takes_the_larger_in_either_order(first, second):
    time = np.linspace(0, 10e-6, 1001)
    difference = np.zeros_like(time)
    difference[300] = first
    difference[700] = second
    positive = 0.9 + difference / 2
    negative = 0.9 - difference / 2
    assert peak_differential(time, positive, negative, 1e-6, 9e-6) == pytest.approx(0.050)


def test_peak_differential_ignores_outside_window():
    time = np.linspace(0, 10e-6, 1001)
    positive = np.full_like(time, 0.9)
    positive[50] = 1.2
    positive[500] = 0.91
    negative = np.full_like(time, 0.9)
    assert peak_differential(time, positive, negative, 1e-6, 9e-6) == pytest.approx(0.010)


def test_peak_differential_sign_of_each_side_matters():
    time = np.linspace(0, 10e-6, 11)
    positive = np.full_like(time, 0.92)
    negative = np.full_like(time, 0.92)
    assert peak_differential(time, positive, negative, 0, 10e-6) == pytest.approx(0.0)


def test_window_beyond_record_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(WaveformError, match="window"):
        peak_differential(time, time, time, 0, 20e-6)


def test_settling_time_of_exponential():
    time = np.linspace(0, 60e-6, 60001)
    tau = 2e-6
    values = 0.9 * (1 - np.exp(-time / tau))
    expected = tau * np.log(100)
    assert settling_time(time, values) == pytest.approx(expected, abs=0.01e-6)


def test_settling_time_with_overshoot_takes_last_exit():
    time = np.linspace(0, 60e-6, 60001)
    values = np.full_like(time, 0.9)
    values[time < 12e-6] = 0.0
    values[(time > 14e-6) & (time < 15e-6)] = 0.95
    assert settling_time(time, values) == pytest.approx(15e-6, abs=2e-9)


def test_unsettled_record_fails():
    time = np.linspace(0, 60e-6, 601)
    values = 0.9 + 0.1 * np.sin(2 * np.pi * time / 3e-6)
    with pytest.raises(WaveformError, match="not settled"):
        settling_time(time, values)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, ["time", "v(out1p)", "dout"], [[0.0, 1e-9], [0.1, 0.2], [1.8, 0.0]])
    columns = read_wrdata(path, ["dout", "out1p"])
    assert list(columns["dout"]) == [1.8, 0.0]
    assert list(columns["out1p"]) == [0.1, 0.2]
    assert list(columns["time"]) == [0.0, 1e-9]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.dat", ["dout"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, ["time", "vgp"], [[0.0, 1e-9], [0.9, 0.9]])
    with pytest.raises(WaveformError, match="no column vgn"):
        read_wrdata(path, ["vgp", "vgn"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time dout\n0.0 1.8\n1e-9 x.y\n")
    with pytest.raises(WaveformError, match="not numbers"):
        read_wrdata(path, ["dout"])
    path.write_text("time dout\n0.0 1.8\n1e-9\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["dout"])
    path.write_text("")
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(path, ["dout"])
    path.write_text("time dout\n")
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(path, ["dout"])


def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 0.0])
    assert list(sample(time, values, [0.5, 1.5])) == [1.0, 1.0]
