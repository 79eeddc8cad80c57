import numpy as np
import pytest

from scripts import decks, startup_bench, trim
from tests.test_waveform import write_table

SUPPLY = 1.8
END = 80e-6


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_FCLK", "2560000.0")
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))


def write_record(folder, timing, applied, found, done_at=60e-6):
    time = np.linspace(0, END, 8001)
    settled = 0.9 * (1 - np.exp(-time / 2e-6))
    columns = [time, settled, settled]
    for bit in range(trim.BITS):
        columns.append(np.where(time < done_at, SUPPLY * (bit == 3), SUPPLY * (applied >> bit & 1)))
    for bit in range(trim.BITS):
        columns.append(np.where(time < done_at, 0.0, float(found >> bit & 1)))
    columns.append(np.where(time < done_at, 0.0, 1.0))
    names = ["time", "cm1", "cm2", *startup_bench.CODE_COLUMNS, *startup_bench.FOUND_COLUMNS, "done"]
    write_table(folder / f"startup_{timing}.dat", names, columns)


def test_codes_and_their_error(tmp_path, corner):
    write_record(tmp_path, "running", 5, 5)
    write_record(tmp_path, "late", 6, 6, done_at=61e-6)
    figures = startup_bench.figures(tmp_path, "tt", SUPPLY, True)
    assert (figures["code_running"], figures["code_late"]) == (5, 6)
    assert figures["code_error"] == 6 - trim.CODES["tt"]
    assert figures["search_end_late_us"] == pytest.approx(61.0, abs=0.02)
    assert figures["int1_settle_us"] == pytest.approx(2 * np.log(100), abs=0.05)


def test_sample_or_unlisted_corner_has_no_code_error(tmp_path, corner):
    write_record(tmp_path, "running", 5, 5)
    write_record(tmp_path, "late", 5, 5)
    assert "code_error" not in startup_bench.figures(tmp_path, "tt", SUPPLY, False)
    assert "code_error" not in startup_bench.figures(tmp_path, "ff_rc_high", SUPPLY, True)


def test_pins_off_the_found_code_fail(tmp_path, corner):
    write_record(tmp_path, "running", 8, 5)
    write_record(tmp_path, "late", 5, 5)
    with pytest.raises(decks.DeckError, match="hold code 8"):
        startup_bench.figures(tmp_path, "tt", SUPPLY, True)


def test_search_not_ended_fails(tmp_path, corner):
    write_record(tmp_path, "running", 5, 5)
    write_record(tmp_path, "late", 5, 5, done_at=2 * END)
    with pytest.raises(decks.DeckError, match="DONE rose 0 times"):
        startup_bench.figures(tmp_path, "tt", SUPPLY, True)


def test_missing_record_fails(tmp_path, corner):
    write_record(tmp_path, "running", 5, 5)
    with pytest.raises(Exception):
        startup_bench.figures(tmp_path, "tt", SUPPLY, True)
