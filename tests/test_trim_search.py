import numpy as np
import pytest

from scripts import decks, trim, trim_search

TAU = trim_search.DESIGN_TAU
Step = trim_search.Step


def step(trial, first, second, rc=None):
    tau_one = 0.0 if rc is None else rc * TAU
    return Step(trial, bool(first), not second, tau_one / 2, tau_one)


READY = step(0, 1, 0, 0.85)
# Code 6 at typical: 8 fails, 4 and 6 pass, 7 fails.
TYPICAL = [READY, step(8, 0, 1, 1.22), step(4, 1, 0, 1.02), step(6, 1, 0, 1.12), step(7, 0, 1, 1.17)]
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"


def test_known_answer():
    result = trim_search.figures(TYPICAL, 6, "tt", True)
    assert result["code"] == 6
    assert result["rc"] == pytest.approx(1.12, rel=1e-5)
    assert result["offset_decided"] == 0
    assert result["code_error"] == 6 - trim.CODES["tt"]


def test_code_error_against_table():
    result = trim_search.figures(TYPICAL, 6, "ff_hot", True)
    assert result["code_error"] == 6 - trim.CODES["ff_hot"]
    assert result["code_error"] != 0


def test_sample_has_no_code_error():
    assert "code_error" not in trim_search.figures(TYPICAL, 6, "tt", False)


def test_design_tau():
    assert TAU == pytest.approx(2 * 180e3 * 20 * 0.26e-12)


def test_disagreement_keeps_the_bit():
    steps = [READY, step(8, 0, 1), step(4, 1, 0, 1.02), step(6, 0, 1, 1.12), step(5, 0, 0, 1.07)]
    result = trim_search.figures(steps, 5, "tt", False)
    assert (result["code"], result["offset_decided"]) == (5, 1)
    assert result["rc"] == pytest.approx(1.07, rel=1e-5)
    steps = [READY, step(8, 0, 1), step(4, 1, 1, 1.02), step(6, 0, 1, 1.12), step(5, 0, 1, 1.07)]
    result = trim_search.figures(steps, 4, "tt", False)
    assert (result["code"], result["offset_decided"]) == (4, 1)
    assert result["rc"] == pytest.approx(1.02, rel=1e-5)


def test_code_zero_timed_by_the_ready_check():
    steps = [step(0, 1, 0, 1.01), step(8, 0, 1), step(4, 0, 1), step(2, 0, 1), step(1, 0, 1)]
    result = trim_search.figures(steps, 0, "ss_cold", False)
    assert (result["code"], result["rc"]) == (0, pytest.approx(1.01, rel=1e-5))


@pytest.mark.parametrize("first, second", [(0, 0), (1, 1), (0, 1)])
def test_ready_check_needs_both_decisions(first, second):
    steps = [step(0, first, second, 0.85)] + TYPICAL[1:]
    with pytest.raises(trim_search.SearchError, match="ready check"):
        trim_search.figures(steps, 6, "tt", True)


def test_logic_code_must_match_decisions():
    with pytest.raises(trim_search.SearchError, match="set code 7"):
        trim_search.figures(TYPICAL, 7, "tt", True)


def test_factor_of_two_in_the_charge_is_caught():
    steps = list(TYPICAL)
    steps[3] = steps[3]._replace(tau_one=2 * steps[3].tau_one)
    with pytest.raises(trim_search.SearchError, match="twice the 39% time"):
        trim_search.figures(steps, 6, "tt", True)


def test_charge_short_of_63_percent_fails():
    steps = list(TYPICAL)
    steps[3] = step(6, 1, 0)
    with pytest.raises(trim_search.SearchError, match="63%"):
        trim_search.figures(steps, 6, "tt", True)


def test_wrong_order_fails():
    steps = list(TYPICAL)
    steps[3] = step(5, 1, 0, 1.12)
    with pytest.raises(trim_search.SearchError, match="tried code 5, not 6"):
        trim_search.figures(steps, 6, "tt", True)


@pytest.mark.parametrize("steps", [TYPICAL[:3], TYPICAL + [step(6, 1, 0, 1.12)], TYPICAL[1:]])
def test_wrong_number_of_charges_fails(steps):
    with pytest.raises(trim_search.SearchError, match="charges"):
        trim_search.figures(steps, 6, "tt", True)


def test_corner_outside_the_table_has_no_code_error():
    result = trim_search.figures(TYPICAL, 6, "ff_rc_high", True)
    assert "code_error" not in result
    assert result["code"] == 6


# RECORD
TPER = 1 / 2.56e6
SUPPLY, TOP, BOTTOM = 1.8, 1.35, 0.45


def record(codes_and_passes, found, charge_clocks=7, check_clocks=14, swapped=False, done=True,
           cut=0):
    """A synthetic record of the replica: per step one clock of reset, a gap, the charge (longer at
    code 0, the ready check), and two strobes, with the replica's time constant at each code. A
    cut ends the record that many clocks into the last step's charge."""
    charges = [check_clocks if code == 0 else charge_clocks for code, _, _ in codes_and_passes]
    # a step is its charge and five clocks: reset, the gap, two decisions and the last clock
    begins = np.concatenate(([2], 2 + np.cumsum([clocks + 5 for clocks in charges])))
    points = 400
    total = begins[-1] + 4 if not cut else begins[-2] + 2 + cut
    time = np.arange(total * points) * TPER / points
    names = trim_search.COLUMNS
    columns = {name: np.zeros_like(time) for name in names}
    columns["time"] = time
    columns["xtuner.x"][:] = BOTTOM
    for index, (code, passed, rc) in enumerate(codes_and_passes):
        begin = begins[index] * TPER
        step_end = begins[index + 1] * TPER
        reset = (time >= begin) & (time < begin + TPER)
        charge_start = begin + 2 * TPER
        charge_end = charge_start + charges[index] * TPER
        charging = (time >= charge_start) & (time < charge_end)
        held = time >= charge_end
        columns["rst"][reset] = SUPPLY
        columns["xtuner.chg_on"][charging] = SUPPLY
        for bit in range(4):
            if code >> bit & 1:
                columns[f"t{bit}"][(time >= begin) & (time < step_end)] = SUPPLY
        tau = rc * TAU
        span = (time >= charge_start) & (time < step_end)
        x = BOTTOM + (TOP - BOTTOM) * (1 - np.exp(-(np.minimum(time, charge_end) - charge_start) / tau))
        columns["xtuner.x"][span] = x[span]
        for strobe in (0, 1):
            rise = charge_end + (strobe + 0.5) * TPER
            high = (time >= rise) & (time < rise + 0.5 * TPER)
            columns["tuner_clk"][high] = SUPPLY
            swap_high = strobe == 1
            if swapped:
                swap_high = not swap_high
            if swap_high:
                columns["swap"][high] = SUPPLY
            decision = passed if strobe == 0 else not passed
            after = (time >= rise + 0.1 * TPER) & (time < rise + TPER)
            columns["dout"][after & held] = SUPPLY if decision else 0.0
    if done:
        columns["done"][-points:] = SUPPLY
        for bit in range(4):
            if found >> bit & 1:
                columns[f"f{bit}"][-points:] = SUPPLY
    return columns


SEARCH_FIVE = [(0, True, 0.85), (8, False, 1.28), (4, True, 1.07), (6, False, 1.17), (5, True, 1.12)]


def test_record_gives_the_steps():
    steps, logic_code = trim_search.trials(record(SEARCH_FIVE, 5), TPER, SUPPLY, TOP, BOTTOM)
    assert [step.trial for step in steps] == [0, 8, 4, 6, 5]
    assert [step.passed_first for step in steps] == [True, False, True, False, True]
    assert [step.passed_second for step in steps] == [True, False, True, False, True]
    assert logic_code == 5
    result = trim_search.figures(steps, logic_code, "tt", True)
    assert result["code"] == 5
    assert result["rc"] == pytest.approx(1.12, rel=2e-3)


def test_record_with_a_short_charge_fails():
    with pytest.raises(trim_search.SearchError, match="clocks, not 7"):
        trim_search.trials(record(SEARCH_FIVE, 5, charge_clocks=6), TPER, SUPPLY, TOP, BOTTOM)


def test_record_with_a_ready_check_of_seven_clocks_fails():
    with pytest.raises(trim_search.SearchError, match="code 0 lasts 7.0000 clocks, not 14"):
        trim_search.trials(record(SEARCH_FIVE, 5, check_clocks=7), TPER, SUPPLY, TOP, BOTTOM)


def test_record_with_swap_reversed_fails():
    with pytest.raises(trim_search.SearchError, match="SWAP"):
        trim_search.trials(record(SEARCH_FIVE, 5, swapped=True), TPER, SUPPLY, TOP, BOTTOM)


def test_record_without_an_ended_search_has_no_code():
    steps, logic_code = trim_search.trials(record(SEARCH_FIVE, 5, done=False), TPER, SUPPLY, TOP, BOTTOM)
    assert logic_code is None
    assert len(steps) == 5


def test_failed_checks_with_a_charge_cut_by_the_record_end():
    """Code 0 short of the tap twice, the second check cut three clocks into its charge."""
    checks = [(0, False, 1.12), (0, False, 1.12)]
    steps, logic_code = trim_search.trials(record(checks, 0, done=False, cut=3), TPER, SUPPLY, TOP, BOTTOM)
    assert logic_code is None
    assert [(step.trial, step.passed_first, step.passed_second) for step in steps] == [(0, False, False)]
    assert trim_search.rc(steps[0]) == pytest.approx(1.12, rel=2e-3)


def test_record_where_the_logic_disagrees_fails():
    steps, logic_code = trim_search.trials(record(SEARCH_FIVE, 4), TPER, SUPPLY, TOP, BOTTOM)
    with pytest.raises(trim_search.SearchError, match="set code 4"):
        trim_search.figures(steps, logic_code, "tt", True)


def test_record_without_charges_fails():
    empty = record([], 0)
    with pytest.raises(trim_search.SearchError, match="no charge"):
        trim_search.trials(empty, TPER, SUPPLY, TOP, BOTTOM)


def test_simulator_error_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="ngspice"):
        trim_search.read_record(tmp_path, "Error: measure crossing_one : out of interval\n")


def test_missing_levels_fail(tmp_path):
    with pytest.raises(decks.DeckError, match="supply_v"):
        trim_search.read_record(tmp_path, "top_v = 1.35\nbottom_v = 0.45\n")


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
