import numpy as np
import pytest

from model import run as model_run
from scripts import decimated
from scripts.spectrum import SpectrumError

SEED = 4242
SAMPLES = decimated.OUTPUT_SAMPLES
TONE_BIN = model_run.TONE_BIN
AMPLITUDE = 0.5
SPURS = 40
RTL_FULL_SCALE = 32 ** 3  # sinc3 DC gain, one count above the largest code
SPUR_BINS = [bin_index for bin_index in range(6, 2044, 5) if abs(bin_index - TONE_BIN) > 3]


def sine(amplitude, bin_index, length, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(length) / length + phase)


def synthetic(sndr_db):
    """Decimated -6 dBFS sine with seeded in-band spurs whose summed power sets `sndr_db`, and a
    DC offset and out-of-band spurs that must not count."""
    generator = np.random.default_rng(SEED)
    bins = generator.choice(SPUR_BINS, SPURS, replace=False)
    weights = generator.uniform(0.2, 1.0, SPURS)
    noise_power = AMPLITUDE ** 2 / 2 * 10 ** (-sndr_db / 10)
    amplitudes = np.sqrt(2 * noise_power * weights / weights.sum())
    record = sine(AMPLITUDE, TONE_BIN, SAMPLES)
    for amplitude, bin_index in zip(amplitudes, bins):
        record += sine(amplitude, bin_index, SAMPLES, generator.uniform(0, 2 * np.pi))
    record += 0.01 + sine(0.01, 2600, SAMPLES) + sine(0.01, 3900, SAMPLES)
    return record


def write_trace(path, record, first=decimated.FIRST_SAMPLE):
    codes = np.round(record * RTL_FULL_SCALE).astype(int)
    rows = [f"{first + index} {code} {code} {code}" for index, code in enumerate(codes)]
    path.write_text("\n".join(rows) + "\n")


# DROOP
def test_droop_at_dc_is_zero():
    assert decimated.droop_db(0.0) == 0.0


def test_droop_at_band_edge():
    assert decimated.droop_db(20e3) == pytest.approx(2.7337, abs=1e-4)


@pytest.mark.parametrize("frequency", decimated.DROOP_HZ)
def test_droop_matches_the_rtl_taps(frequency):
    box = np.ones(decimated.RATIO)
    taps = np.convolve(np.convolve(box, box), box)
    phase = np.exp(-2j * np.pi * frequency * np.arange(taps.size) / model_run.FCLK)
    gain = abs(np.sum(taps * phase)) / taps.sum()
    assert decimated.droop_db(frequency) == pytest.approx(-20 * np.log10(gain), abs=1e-9)


def test_droop_grows_across_the_band():
    assert np.all(np.diff(decimated.droop_db(np.array(decimated.DROOP_HZ))) > 0)


# SNDR OF A KNOWN RECORD
@pytest.mark.parametrize("sndr_db", [60.0, 72.0])
def test_synthetic_sndr(sndr_db):
    assert decimated.decimated_sndr(synthetic(sndr_db)) == pytest.approx(sndr_db, abs=0.01)


def test_synthetic_sndr_through_a_trace(tmp_path):
    trace = tmp_path / "trace.txt"
    write_trace(trace, synthetic(72.0))
    assert decimated.decimated_sndr(decimated.read_trace(trace)) == pytest.approx(72.0, abs=0.05)


# LEVEL CHECK
def bitstream_tone():
    return sine(AMPLITUDE, TONE_BIN, model_run.TONE_CLOCKS)


def drooped_trace(path, factor=1.0):
    droop = decimated.droop_db(TONE_BIN * model_run.FCLK / model_run.TONE_CLOCKS)
    write_trace(path, synthetic(72.0) * 10 ** (-droop / 20) * factor)
    return droop


def test_level_check_passes_the_droop(tmp_path):
    droop = drooped_trace(tmp_path / "trace.txt")
    record = decimated.read_trace(tmp_path / "trace.txt")
    before, after = decimated.check_level(bitstream_tone(), record)
    assert before - after == pytest.approx(droop, abs=0.01)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_level_check_catches_a_factor_of_two(tmp_path, factor):
    drooped_trace(tmp_path / "trace.txt", factor)
    record = decimated.read_trace(tmp_path / "trace.txt")
    with pytest.raises(decimated.DecimatedError, match="dBFS expected"):
        decimated.check_level(bitstream_tone(), record)


# RECORD LENGTH
def test_truncated_record_is_refused():
    with pytest.raises(SpectrumError, match="expected 8192"):
        decimated.decimated_sndr(synthetic(72.0)[:-1])


def test_truncated_trace_is_refused(tmp_path):
    trace = tmp_path / "trace.txt"
    write_trace(trace, synthetic(72.0)[:-1])
    with pytest.raises(decimated.DecimatedError, match="1 of samples"):
        decimated.read_trace(trace)


def test_trace_of_every_other_sample_is_refused(tmp_path):
    trace = tmp_path / "trace.txt"
    codes = np.round(synthetic(72.0) * RTL_FULL_SCALE).astype(int)
    first = decimated.FIRST_SAMPLE
    trace.write_text("".join(f"{first + 2 * index} {code} {code} {code}\n"
                             for index, code in enumerate(codes)))
    with pytest.raises(decimated.DecimatedError, match="missing"):
        decimated.read_trace(trace)


# INPUT FILE
def test_missing_trace_fails(tmp_path):
    with pytest.raises(decimated.DecimatedError, match="cannot read"):
        decimated.read_trace(tmp_path / "absent.txt")


@pytest.mark.parametrize("row", ["35 10 10", "35 10 10 x", "35, 10, 10, 10", "35 10 10 10 10",
                                 "\x00\x01"])
def test_garbled_trace_fails(tmp_path, row):
    trace = tmp_path / "trace.txt"
    write_trace(trace, synthetic(72.0))
    trace.write_text(trace.read_text() + row + "\n")
    with pytest.raises(decimated.DecimatedError, match="four integers"):
        decimated.read_trace(trace)


def test_undecodable_trace_fails(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_bytes(b"\xff\xfe35 10 10 10\n")
    with pytest.raises(decimated.DecimatedError, match="cannot read"):
        decimated.read_trace(trace)


def test_repeated_sample_fails(tmp_path):
    trace = tmp_path / "trace.txt"
    write_trace(trace, synthetic(72.0))
    trace.write_text(trace.read_text() + f"{decimated.FIRST_SAMPLE} 0 0 0\n")
    with pytest.raises(decimated.DecimatedError, match="repeated"):
        decimated.read_trace(trace)


def test_rtl_against_fir_mismatch_fails(tmp_path):
    trace = tmp_path / "trace.txt"
    write_trace(trace, synthetic(72.0))
    trace.write_text(trace.read_text() + "3 100 100 101\n")
    with pytest.raises(decimated.DecimatedError, match="from the FIR"):
        decimated.read_trace(trace)
