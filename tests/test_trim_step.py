import pytest

from model import run as model_run
from model import trim_step
from tests.test_model import IDEAL


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def test_neighbours_stay_inside_the_code_range():
    assert trim_step.neighbours(6) == [7, 5]
    assert trim_step.neighbours(0) == [1]
    assert trim_step.neighbours(15) == [14]


@pytest.mark.parametrize("code, new_code", [(4, 5), (8, 7)])
def test_step_on_the_ideal_loop_leaves_no_trace(binary, tmp_path, code, new_code):
    path = tmp_path / "params.txt"
    model_run.write_params(path, IDEAL)
    case = trim_step.step_case(binary, path, tmp_path, code, new_code, record=1 << 13, tone_bin=7,
                               after=64)
    assert case["step_clock"] == model_run.TONE_SETTLE + (1 << 12)
    assert case["identical_before_step"]
    assert case["trips"] == 0 and case["steady_trips"] == 0
    assert abs(case["level_change_db"]) < 0.05
    assert trim_step.passed(case, tolerance=3.0)


def test_a_trip_or_a_lasting_error_fails():
    case = {"trips": 0, "identical_before_step": True, "across_db": 72.0, "across_steady_db": 72.2,
            "after_db": 72.1, "after_steady_db": 72.4, "after_old_code_db": 72.0,
            "level_change_db": 0.001}
    assert trim_step.passed(case)
    assert not trim_step.passed({**case, "trips": 1})
    assert not trim_step.passed({**case, "after_db": 70.5})
    assert not trim_step.passed({**case, "across_db": 70.0})
    assert not trim_step.passed({**case, "level_change_db": 0.2})
    assert not trim_step.passed({**case, "identical_before_step": False})
