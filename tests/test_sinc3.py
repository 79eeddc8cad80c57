import shutil
import subprocess

import numpy as np
import pytest

from scripts import sinc3_bench

RATIO = 32
FAULT = sinc3_bench.ROOT / "tests" / "faults" / "sinc3_integrator_short.patch"
IMPULSE_SPACING = 160  # longer than the 94 taps and one decimation period
GOOD_OUTPUT = "clocks = 1024\nsamples = 29\nfailures = 0\n"


def sinc3_taps():
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    return sinc3_bench.build(tmp_path_factory.mktemp("sinc3"))


def check(images, folder, bits):
    """Checker figures and its trace rows (sample, raw sum, expected, dout) for one bitstream."""
    stimulus = folder / "stimulus.bits"
    trace = folder / "trace.txt"
    sinc3_bench.write_bits(stimulus, bits)
    text = sinc3_bench.simulate(images["checker"], f"+bits={stimulus}", f"+trace={trace}")
    figures = sinc3_bench.parse(text, sinc3_bench.CHECKER_FIGURES)
    rows = np.loadtxt(trace, dtype=np.int64, ndmin=2)
    return figures, rows


# REFERENCE ARITHMETIC
def test_taps_of_the_closed_form():
    taps = sinc3_taps()
    assert len(taps) == 94
    assert taps.sum() == 32768
    assert list(taps[:3]) == [1, 3, 6]
    assert (taps == taps[::-1]).all()


def test_all_ones_saturate_to_largest_code(images, tmp_path):
    figures, rows = check(images, tmp_path, [1] * 1024)
    assert figures["failures"] == 0
    assert figures["samples"] == 1024 // RATIO - 3
    assert (rows[:, 1] == 32768).all()
    assert (rows[:, 2] == 32767).all()


def test_all_zeros_reach_most_negative_code(images, tmp_path):
    figures, rows = check(images, tmp_path, [0] * 1024)
    assert figures["failures"] == 0
    assert (rows[:, 1] == -32768).all()
    assert (rows[:, 2] == -32768).all()


def test_impulses_at_every_phase_trace_the_taps(images, tmp_path):
    taps = sinc3_taps()
    start = 4 * RATIO
    positions = [start + phase * (IMPULSE_SPACING + 1) for phase in range(RATIO)]
    bits = [0] * (positions[-1] + IMPULSE_SPACING)
    for position in positions:
        bits[position] = 1
    figures, rows = check(images, tmp_path, bits)
    assert figures["failures"] == 0

    # A lone 1 among 0s lifts each output by twice its tap.
    lifts = (rows[:, 1] + 32768) // 2
    assert lifts.sum() == taps.sum()
    for sample, lift in zip(rows[:, 0], lifts):
        newest = RATIO * sample + RATIO - 4
        want = sum(taps[newest - position] for position in positions
                   if 0 <= newest - position < len(taps))
        assert lift == want


def test_short_record_counts_as_failure(images, tmp_path):
    stimulus = tmp_path / "short.bits"
    sinc3_bench.write_bits(stimulus, [1] * 100)
    text = sinc3_bench.simulate(images["checker"], f"+bits={stimulus}")
    assert sinc3_bench.parse(text, sinc3_bench.CHECKER_FIGURES)["failures"] > 0


def test_reset_leaves_no_unknown_output(images):
    text = sinc3_bench.simulate(images["reset"])
    figures = sinc3_bench.parse(text, sinc3_bench.RESET_FIGURES)
    assert figures["unknown_outputs"] == 0
    assert figures["valid_pulses"] > 0


def test_integrator_fault_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    tree = tmp_path / "tree"
    for part in ("rtl", "benches"):
        shutil.copytree(sinc3_bench.ROOT / part, tree / part)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    image = tmp_path / "fault.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tree / "rtl" / "sinc3.sv"),
                             str(tree / "benches" / "sinc3_tb.sv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    stimulus = tmp_path / "ones.bits"
    sinc3_bench.write_bits(stimulus, [1] * 1024)
    text = sinc3_bench.simulate(image, f"+bits={stimulus}")
    assert sinc3_bench.parse(text, sinc3_bench.CHECKER_FIGURES)["failures"] > 0


# PARSING
def test_parse_reads_figures():
    figures = sinc3_bench.parse("mismatch: sample 3 dout 1 expected 2\n" + GOOD_OUTPUT,
                                sinc3_bench.CHECKER_FIGURES)
    assert figures == {"clocks": 1024, "samples": 29, "failures": 0}


def test_parse_refuses_missing_failures_line():
    with pytest.raises(sinc3_bench.BenchError, match="no failures line"):
        sinc3_bench.parse("clocks = 1024\nsamples = 29\n", sinc3_bench.CHECKER_FIGURES)


@pytest.mark.parametrize("line", ["failures = none", "failures = 0 0", "failures: 0",
                                  "FATAL: sinc3_tb.sv:80: line 3 is neither 0 nor 1"])
def test_parse_refuses_garbled_line(line):
    with pytest.raises(sinc3_bench.BenchError, match="unparsed line"):
        sinc3_bench.parse(f"clocks = 1024\nsamples = 29\n{line}\n", sinc3_bench.CHECKER_FIGURES)


def test_parse_refuses_repeated_figure():
    with pytest.raises(sinc3_bench.BenchError, match="twice"):
        sinc3_bench.parse(GOOD_OUTPUT + "failures = 0\n", sinc3_bench.CHECKER_FIGURES)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sinc3_bench.BenchError, match="iverilog is not installed"):
        sinc3_bench.build(tmp_path)
