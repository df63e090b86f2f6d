# ============================================================================
# test_model_stateye.py    Known answers of the statistical eye
# ============================================================================

import math

import numpy as np
import pytest
from scipy.special import ndtr

from godar.model import stateye

SIGMA = 2e-3


def tail(x):
    return float(ndtr(-x))


def ideal_levels(main_cursor):
    return main_cursor * stateye.LEVELS


def test_one_cursor_gives_the_ideal_eye():
    main = 0.03
    levels = ideal_levels(main)
    thresholds = (levels[:-1] + levels[1:]) / 2
    rates = stateye.symbol_errors([0.0, main, 0.0], 1, thresholds, levels, SIGMA)
    expected = 0.5 * tail(main / 3 / SIGMA)
    assert rates == pytest.approx([expected] * 3, rel=0.02)


def test_known_isi_cursor_closes_by_its_size():
    main, post = 0.03, 0.004
    levels = ideal_levels(main)
    thresholds = (levels[:-1] + levels[1:]) / 2
    rates = stateye.symbol_errors([0.0, main, post], 1, thresholds, levels, SIGMA)
    half = main / 3
    expected = 0.5 * np.mean([tail((half - post * x) / SIGMA) for x in stateye.LEVELS])
    assert rates == pytest.approx([expected] * 3, rel=0.03)
    # a sign change of the cursor gives the same eye, a larger one a worse eye
    flipped = stateye.symbol_errors([0.0, main, -post], 1, thresholds, levels, SIGMA)
    larger = stateye.symbol_errors([0.0, main, 2 * post], 1, thresholds, levels, SIGMA)
    assert flipped == pytest.approx(rates, rel=0.03)
    assert np.all(larger > 10 * rates)


def test_shifted_threshold_hurts_one_eye_only():
    main = 0.03
    levels = ideal_levels(main)
    thresholds = (levels[:-1] + levels[1:]) / 2
    thresholds[2] += 0.003
    rates = stateye.symbol_errors([0.0, main, 0.0], 1, thresholds, levels, SIGMA)
    assert rates[2] > 100 * rates[0]
    assert rates[0] == pytest.approx(rates[1], rel=0.02)


def step_rates(width, step=1e-12):
    instants = np.arange(-300e-12, 300e-12 + step / 2, step)
    inside = np.abs(instants) <= width / 2
    rates = np.where(inside, 0.0, 1.0)
    return instants, np.stack([rates, rates, rates], axis=1)


def test_gaussian_jitter_of_known_sigma_narrows_by_14_sigma():
    instants, rates = step_rates(200e-12)
    width, _ = stateye.window(instants, rates)
    assert width * stateye.UI == pytest.approx(200e-12, abs=1.5e-12)
    jittered = stateye.with_jitter(instants, rates, 2e-12, 0.0)
    width, _ = stateye.window(instants, jittered)
    # 1e-12 is 7.03 sigma from each edge
    assert width * stateye.UI == pytest.approx(200e-12 - 2 * 7.03 * 2e-12, abs=2e-12)


def test_deterministic_jitter_adds_linearly():
    instants, rates = step_rates(200e-12)
    plain = stateye.window(instants, stateye.with_jitter(instants, rates, 2e-12, 0.0))[0]
    dirac = stateye.window(instants, stateye.with_jitter(instants, rates, 2e-12, 20e-12))[0]
    assert (plain - dirac) * stateye.UI == pytest.approx(20e-12, abs=2e-12)


def test_window_picks_the_worst_eye_in_either_order():
    instants, rates = step_rates(200e-12)
    narrow = step_rates(100e-12)[1][:, 0]
    for column in (0, 2):
        mixed = rates.copy()
        mixed[:, column] = narrow
        width, _ = stateye.window(instants, mixed)
        assert width * stateye.UI == pytest.approx(100e-12, abs=1.5e-12)


def test_closed_eye_and_garbled_rates():
    instants, rates = step_rates(200e-12)
    assert stateye.window(instants, np.ones_like(rates))[0] == 0.0
    rates[10, 1] = math.nan
    with pytest.raises(stateye.EyeError):
        stateye.window(instants, rates)
    with pytest.raises(stateye.EyeError):
        stateye.window(*step_rates(2e-9))


def test_isi_beyond_the_axis_fails():
    with pytest.raises(stateye.EyeError):
        stateye.isi_cdf(np.full(10, 0.05), SIGMA)
    with pytest.raises(stateye.EyeError):
        stateye.isi_cdf([0.01, math.nan], SIGMA)


def test_sequence_eye_of_one_cursor_and_of_a_known_cursor():
    symbols = np.resize([0, 1, 2, 3, 3, 0, 2, 1], 400)
    levels = ideal_levels(0.03)
    openings = stateye.sequence_eye(symbols, [0, 0.03, 0], [0, 0.03, 0], 1, levels, 10)
    assert openings == pytest.approx([0.02] * 3, abs=1e-4)
    openings = stateye.sequence_eye(symbols, [0, 0.03, 0.002], [0, 0.03, 0.002], 1, levels, 10)
    assert min(openings) == pytest.approx(0.02 - 2 * 0.002, abs=2e-4)
    with pytest.raises(stateye.EyeError):
        stateye.sequence_eye(np.append(symbols, 4), [0, 0.03, 0], [0, 0.03, 0], 1, levels, 10)


def test_wander_reaches_63_percent_after_one_time_constant():
    steps = int(round(stateye.COUPLING_TIME / stateye.UI))
    baseline = stateye.wander(np.ones(steps))
    assert baseline[-1] == pytest.approx(1 - math.exp(-1), rel=1e-3)
    assert stateye.wander(-np.ones(steps))[-1] == pytest.approx(-(1 - math.exp(-1)), rel=1e-3)


def test_worst_case_pattern_is_unbalanced_and_has_long_runs():
    pattern = stateye.worst_case_pattern()
    assert set(np.unique(pattern)) == {0, 1, 2, 3}
    run = max(len(segment) for segment in np.split(pattern, np.nonzero(np.diff(pattern))[0] + 1))
    assert run >= 256
