from dataclasses import replace

import numpy as np
import pytest

from model.loop import (CORNERS, FULL_SCALE, RESET_CLOCKS, THRESHOLD, LoopValues, overload_recovery,
                        simulate, simulate_large, tone_sqnr, zero_hz)


def test_zero_sits_at_plan_frequency():
    assert zero_hz(LoopValues()) == pytest.approx(12.93e3, rel=0.01)
    assert zero_hz(LoopValues(rc_factor=1.27)) == pytest.approx(12.93e3 / 1.27, rel=0.01)


def test_mod2_equivalence_of_rz():
    values = LoopValues()
    assert values.rz / values.r2 * values.r2 * values.c2 * 2.56e6 == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("level", [0.5, -0.5, 0.25])
def test_dc_input_gives_its_mean(level):
    bits, _ = simulate(LoopValues(), 2048 + 64, 0.0, 0.0, offset=level * FULL_SCALE)
    assert np.mean(bits[64:]) == pytest.approx(level, abs=4 / 2048)


def test_noise_shaping_reaches_mod2_level():
    sqnr, peak_v1 = tone_sqnr(LoopValues(), length=8192, tone_bin=5)
    assert 66 < sqnr < 80
    assert peak_v1 / 2 < 0.3


def test_delay_beyond_substep_is_refused():
    with pytest.raises(ValueError, match="retiming delay"):
        simulate(replace(LoopValues(), delay=30e-9), 16, 0.1, 1e3)


def test_second_ota_current_limit_locks_the_fast_corner_without_detector():
    factor, limits = CORNERS["ff_hot"]
    error, settle, _ = overload_recovery(LoopValues(rc_factor=factor), limits)
    assert error > 2
    assert settle == 320


def test_detector_brings_every_corner_back():
    for factor, limits in CORNERS.values():
        cured = replace(limits, threshold=THRESHOLD, reset_clocks=RESET_CLOCKS)
        error, settle, _ = overload_recovery(LoopValues(rc_factor=factor), cured)
        assert error < 2
        assert settle < 20


def test_half_scale_never_trips_the_detector():
    factor, limits = CORNERS["ff_hot"]
    cured = replace(limits, threshold=THRESHOLD, reset_clocks=RESET_CLOCKS)
    _, v1_peak, _, reset = simulate_large(LoopValues(rc_factor=factor), cured,
                                          np.full(512, 0.5 * FULL_SCALE), substeps=16)
    assert not reset.any()
    assert v1_peak.max() < THRESHOLD
