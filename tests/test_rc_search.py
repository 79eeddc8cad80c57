import shutil
import subprocess

import pytest

from scripts import rc_search_bench

FAULT = rc_search_bench.ROOT / "tests" / "faults" / "rc_search_keeps_on_one_vote.patch"
GOOD_OUTPUT = "cases = 54\nsteps = 280\nsplit_steps = 49\nfailures = 0\n"


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    return rc_search_bench.build(tmp_path_factory.mktemp("rc_search"))


# PRODUCT
def test_search_passes_every_case(images):
    figures = rc_search_bench.check(images)
    assert figures["failures"] == 0
    assert figures["cases"] >= 16
    assert figures["split_steps"] > 0


def test_reset_leaves_no_unknown_output(images):
    figures = rc_search_bench.check_reset(images)
    assert figures["unknown_outputs"] == 0
    assert figures["wrong_reset_values"] == 0


def test_bench_prints_figures(tmp_path, capsys):
    assert rc_search_bench.main(["--dir", str(tmp_path / "run")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["failures = 0", "wrong_reset_values = 0", "unknown_outputs = 0"]
    assert lines[3].startswith("cpu_s = ")


# PLANTED FAULT
def test_keep_rule_fault_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    tree = tmp_path / "tree"
    for part in ("rtl", "benches"):
        shutil.copytree(rc_search_bench.ROOT / part, tree / part)
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    images = rc_search_bench.build(tmp_path, tree)
    assert rc_search_bench.check(images)["failures"] > 0
    assert rc_search_bench.check_reset(images)["unknown_outputs"] == 0


# MUTATIONS
@pytest.mark.parametrize("old, new", [
    ("SEARCH_CHARGE = 6'd7", "SEARCH_CHARGE = 6'd6"),
    ("CHECK_CHARGE = 6'd14", "CHECK_CHARGE = 6'd7"),
    ("WAIT_CLOCKS = 64", "WAIT_CLOCKS = 63"),
    ("tuner_swap <= 1'b1", "tuner_swap <= 1'b0"),
    ("6'd0:\n", "6'd2:\n"),
    ("first <= state == CHECK ? agreed : passed", "first <= passed"),
], ids=["short_charge", "check_as_short_as_a_step", "short_wait", "no_swap", "reset_into_charge", "check_on_one_vote"])
def test_timing_and_rule_mutations_are_caught(tmp_path, old, new):
    tree = tmp_path / "tree"
    shutil.copytree(rc_search_bench.ROOT / "rtl", tree / "rtl")
    shutil.copytree(rc_search_bench.ROOT / "benches", tree / "benches")
    source = tree / "rtl" / "rc_search.sv"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    images = rc_search_bench.build(tmp_path, tree)
    assert rc_search_bench.check(images)["failures"] > 0


# PARSING
def test_parse_reads_figures():
    figures = rc_search_bench.parse("mismatch: case 3 found 2, expected 3\n" + GOOD_OUTPUT,
                                    rc_search_bench.CHECKER_FIGURES)
    assert figures == {"cases": 54, "steps": 280, "split_steps": 49, "failures": 0}


def test_parse_refuses_missing_failures_line():
    with pytest.raises(rc_search_bench.BenchError, match="no failures line"):
        rc_search_bench.parse("cases = 54\nsteps = 280\nsplit_steps = 49\n",
                              rc_search_bench.CHECKER_FIGURES)


@pytest.mark.parametrize("line", ["failures = none", "failures = 0 0", "failures: 0",
                                  "ERROR: rc_search_tb.sv:212: $sformatf does not support"])
def test_parse_refuses_garbled_line(line):
    with pytest.raises(rc_search_bench.BenchError, match="unparsed line"):
        rc_search_bench.parse(f"cases = 54\nsteps = 280\nsplit_steps = 49\n{line}\n",
                              rc_search_bench.CHECKER_FIGURES)


def test_parse_refuses_repeated_and_unknown_figures():
    with pytest.raises(rc_search_bench.BenchError, match="twice"):
        rc_search_bench.parse(GOOD_OUTPUT + "failures = 0\n", rc_search_bench.CHECKER_FIGURES)
    with pytest.raises(rc_search_bench.BenchError, match="unexpected figure"):
        rc_search_bench.parse(GOOD_OUTPUT + "clocks = 10\n", rc_search_bench.CHECKER_FIGURES)


def test_checker_without_split_steps_fails(monkeypatch, images):
    monkeypatch.setattr(rc_search_bench, "simulate",
                        lambda image: GOOD_OUTPUT.replace("split_steps = 49", "split_steps = 0"))
    with pytest.raises(rc_search_bench.BenchError, match="split decisions"):
        rc_search_bench.check(images)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rc_search_bench.BenchError, match="iverilog is not installed"):
        rc_search_bench.build(tmp_path)
