import pytest

from scripts import decks, trim, trim_search

TAU = trim_search.DESIGN_TAU


def step_line(number, trial, first, second, rc=None, margin=0.01):
    tau_one = 0 if rc is None else rc * TAU
    return f"trim_step {number} {trial} {first} {second} {tau_one / 2:.6e} {tau_one:.6e} {margin}"


def log(lines, code):
    return "\n".join(["Circuit: trim search", *lines, f"trim_code = {code}", ""])


# Code 6 at typical: 8 fails, 4 and 6 pass, 7 fails.
TYPICAL = log([step_line(1, 8, 0, 0, 1.22), step_line(2, 4, 1, 1, 1.02),
               step_line(3, 6, 1, 1, 1.12), step_line(4, 7, 0, 0, 1.17)], 6)
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"


def test_known_answer():
    result = trim_search.figures(TYPICAL, "tt", True)
    assert result["code"] == 6
    assert result["rc"] == pytest.approx(1.12, rel=1e-5)
    assert result["offset_decided"] == 0
    assert result["code_error"] == 6 - trim.CODES["tt"]


def test_code_error_against_table():
    result = trim_search.figures(TYPICAL, "ff_hot", True)
    assert result["code_error"] == 6 - trim.CODES["ff_hot"]
    assert result["code_error"] != 0


def test_sample_has_no_code_error():
    assert "code_error" not in trim_search.figures(TYPICAL, "tt", False)


def test_design_tau():
    assert TAU == pytest.approx(2 * 180e3 * 20 * 0.26e-12)


def test_disagreement_keeps_the_bit():
    text = log([step_line(1, 8, 0, 0), step_line(2, 4, 1, 1, 1.02),
                step_line(3, 6, 0, 0, 1.12), step_line(4, 5, 0, 1, 1.07)], 5)
    result = trim_search.figures(text, "tt", False)
    assert (result["code"], result["offset_decided"]) == (5, 1)
    assert result["rc"] == pytest.approx(1.07, rel=1e-5)
    text = log([step_line(1, 8, 0, 0), step_line(2, 4, 1, 0, 1.02),
                step_line(3, 6, 0, 0, 1.12), step_line(4, 5, 0, 0, 1.07)], 4)
    result = trim_search.figures(text, "tt", False)
    assert (result["code"], result["offset_decided"]) == (4, 1)
    assert result["rc"] == pytest.approx(1.02, rel=1e-5)


def test_code_zero_timed_in_fifth_step():
    text = log([step_line(1, 8, 0, 0), step_line(2, 4, 0, 0), step_line(3, 2, 0, 0),
                step_line(4, 1, 0, 0), step_line(5, 0, 0, 0, 1.01)], 0)
    result = trim_search.figures(text, "ss_cold", False)
    assert (result["code"], result["rc"]) == (0, pytest.approx(1.01, rel=1e-5))


def test_code_zero_without_fifth_step_fails():
    text = log([step_line(1, 8, 0, 0), step_line(2, 4, 0, 0), step_line(3, 2, 0, 0),
                step_line(4, 1, 0, 0)], 0)
    with pytest.raises(trim_search.SearchError, match="code 0"):
        trim_search.figures(text, "tt", False)


def test_factor_of_two_in_the_charge_is_caught():
    line = step_line(3, 6, 1, 1, 1.12).split()
    line[5] = f"{2 * float(line[5]):.6e}"
    text = TYPICAL.replace(step_line(3, 6, 1, 1, 1.12), " ".join(line))
    with pytest.raises(trim_search.SearchError, match="twice the 39% time"):
        trim_search.figures(text, "tt", True)


def test_charge_short_of_63_percent_fails():
    text = TYPICAL.replace(step_line(3, 6, 1, 1, 1.12), step_line(3, 6, 1, 1))
    with pytest.raises(trim_search.SearchError, match="63%"):
        trim_search.figures(text, "tt", True)


def test_wrong_order_fails():
    text = TYPICAL.replace(step_line(3, 6, 1, 1, 1.12), step_line(3, 5, 1, 1, 1.12))
    with pytest.raises(trim_search.SearchError, match="tried code 5, not 6"):
        trim_search.figures(text, "tt", True)


def test_printed_code_must_match_steps():
    with pytest.raises(trim_search.SearchError, match="found code 7"):
        trim_search.figures(TYPICAL.replace("trim_code = 6", "trim_code = 7"), "tt", True)


@pytest.mark.parametrize("text, message", [
    (TYPICAL.replace("trim_step 2 4 1 1", "trim_step 2 4 1"), "fields"),
    (TYPICAL.replace("trim_step 2 4 1 1", "trim_step 2 4 1 x"), "not all numbers"),
    (TYPICAL.replace("trim_step 2 4 1 1", "trim_step 2 4 1 0.5"), "not 0 or 1"),
    (TYPICAL.replace("trim_step 2 4", "trim_step 3 4"), "numbered"),
    (TYPICAL.replace("trim_code = 6\n", ""), "0 trim codes"),
    ("\n".join(TYPICAL.splitlines()[:3]) + "\ntrim_code = 4\n", "stopped after 2 steps"),
    ("Circuit: trim search\n", "no trim step"),
    (TYPICAL.replace("Circuit:", "Error: measure crossing_one : out of interval\nCircuit:"), "ngspice"),
])
def test_garbled_or_missing_output_fails(text, message):
    with pytest.raises(decks.DeckError, match=message):
        trim_search.figures(text, "tt", True)


def test_corner_outside_the_table_has_no_code_error():
    result = trim_search.figures(TYPICAL, "ff_rc_high", True)
    assert "code_error" not in result
    assert result["code"] == 6


def test_nominal_run_from_header_and_seed():
    assert trim_search.nominal(HEADER, "")
    assert not trim_search.nominal(HEADER.replace("SWITCH=0", "SWITCH=1"), "4")


@pytest.mark.parametrize("header, seed", [
    (HEADER, "4"),
    (HEADER.replace("SWITCH=0", "SWITCH=1"), ""),
    ("* tt\n", ""),
])
def test_nominal_run_disagreeing_or_missing_fails(header, seed):
    with pytest.raises(trim_search.SearchError):
        trim_search.nominal(header, seed)
