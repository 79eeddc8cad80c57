import numpy as np
import pytest

from scripts import decks, spectrum, tone_bench
from tests.test_post import write_dout

RATE = 2.56e6


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", str(RATE))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def bitstream(seed, phase):
    n = np.arange(tone_bench.CLOCKS)
    generator = np.random.default_rng(seed)
    analog = 0.5 * np.sin(2 * np.pi * tone_bench.SIGNAL_BIN * n / tone_bench.CLOCKS + phase)
    return np.where(analog + generator.uniform(-1, 1, n.size) >= 0, 1.0, -1.0)


def peaks(v1, v2):
    return {"v1_peak_v": v1, "v2_peak_v": v2}


def test_figures_average_both_records():
    first, second = bitstream(7, 0.0), bitstream(8, np.pi / 2)
    result = tone_bench.figures([first, second], RATE, [peaks(0.30, 0.08), peaks(0.25, 0.09)])
    power = (spectrum.power_spectrum(first, tone_bench.CLOCKS)
             + spectrum.power_spectrum(second, tone_bench.CLOCKS)) / 2
    last = spectrum.band_bins(tone_bench.CLOCKS, RATE, 20e3)
    signal = power[2:5].sum()
    noise = power[2:last + 1].sum() - signal
    assert result["sndr_db"] == pytest.approx(10 * np.log10(signal / noise), abs=1e-9)
    assert result["sndr_db"] != pytest.approx(
        spectrum.sndr_db(first, tone_bench.CLOCKS, RATE, tone_bench.SIGNAL_BIN), abs=0.05)
    assert result["mean"] == pytest.approx((first.mean() + second.mean()) / 2)
    assert (result["v1_peak_v"], result["v2_peak_v"]) == (0.30, 0.09)
    swapped = tone_bench.figures([second, first], RATE, [peaks(0.25, 0.09), peaks(0.30, 0.08)])
    assert swapped["sndr_db"] == pytest.approx(result["sndr_db"], abs=1e-9)
    assert (swapped["v1_peak_v"], swapped["v2_peak_v"]) == (0.30, 0.09)


def test_missing_peak_fails():
    records = [bitstream(1, 0.0), bitstream(2, 1.0)]
    with pytest.raises(decks.DeckError, match="v2_peak_v"):
        tone_bench.figures(records, RATE, [peaks(0.3, 0.1), {"v1_peak_v": 0.3}])


def test_records_read_from_both_folders(tmp_path, corner):
    settle = [1] * tone_bench.SETTLE
    for (name, _), seed in zip(tone_bench.RECORDS, (3, 4)):
        (tmp_path / name).mkdir()
        write_dout(tmp_path / name / "tone.dat", settle + list(bitstream(seed, 0.0)) + [1] * 4)
    records = tone_bench.read_records(tmp_path, RATE, 1.8)
    assert [list(record) for record in records] == [list(bitstream(3, 0.0)), list(bitstream(4, 0.0))]


def test_short_record_fails(tmp_path, corner):
    for name, _ in tone_bench.RECORDS:
        (tmp_path / name).mkdir()
        write_dout(tmp_path / name / "tone.dat", [1] * (tone_bench.SETTLE + tone_bench.CLOCKS - 1))
    with pytest.raises(tone_bench.waveform.WaveformError, match="samples wanted"):
        tone_bench.read_records(tmp_path, RATE, 1.8)


def test_run_needs_the_signoff_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert tone_bench.main(["--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone_bench.main([]) == 1


def test_deck_sets_the_tone_phase_once():
    lines = tone_bench.DECK.read_text().splitlines()
    assert sum(line.startswith(".param tone_phase=") for line in lines) == 1
    assert [phase for _, phase in tone_bench.RECORDS] == [0, 90]
