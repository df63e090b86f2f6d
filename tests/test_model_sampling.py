# ============================================================================
# test_model_sampling.py    Slicer sampling function: flips, fit, taps
# ============================================================================

import numpy as np
import pytest

from godar.model import blocks, sampling
from godar.model.sampling import Flip, SamplingError

SHARES = np.array([1 / 6, 1 / 4, 1 / 2, 3 / 4, 5 / 6])


def rectangle(start, width):
    """Flip times of a rectangular weighting from start to start + width:
    the weight after t is (start + width - t) / width."""
    return start + width * (1 - SHARES)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_rectangle_known_answer():
    weighting = sampling.fit(rectangle(20e-12, 240e-12), SHARES)
    assert weighting.delay == pytest.approx(140e-12, abs=1e-15)
    assert weighting.aperture == pytest.approx(160e-12, abs=1e-15)
    assert weighting.times[0] == pytest.approx(20e-12, abs=1e-15)
    assert weighting.times[-1] == pytest.approx(260e-12, abs=1e-15)


def test_width_doubles_and_delay_moves():
    narrow = sampling.fit(rectangle(0.0, 100e-12), SHARES)
    wide = sampling.fit(rectangle(0.0, 200e-12), SHARES)
    late = sampling.fit(rectangle(100e-12, 100e-12), SHARES)
    assert wide.aperture == pytest.approx(2 * narrow.aperture)
    assert late.delay - narrow.delay == pytest.approx(100e-12)
    assert late.aperture == pytest.approx(narrow.aperture)


def test_skewed_weighting_median_differs_from_middle():
    # most weight early: the median lies before the middle of the span
    times = np.array([0, 10, 30, 90, 150]) * 1e-12
    weighting = sampling.fit(times, 1 - np.array([1 / 6, 1 / 4, 1 / 2, 3 / 4, 5 / 6]))
    assert weighting.delay == pytest.approx(30e-12)
    assert weighting.delay < (weighting.times[0] + weighting.times[-1]) / 2


def test_shares_are_weight_after_the_flip():
    times = rectangle(0.0, 120e-12)
    assert sampling.fit(times, SHARES).cumulative(30e-12) == pytest.approx(0.25)
    # shares taken as the weight before the flip put late flips first
    with pytest.raises(SamplingError, match="rise"):
        sampling.fit(times, 1 - SHARES)


def test_points_of_one_share_averaged_both_orders():
    times = np.concatenate([rectangle(0.0, 120e-12), rectangle(20e-12, 120e-12)])
    shares = np.concatenate([SHARES, SHARES])
    one = sampling.fit(times, shares)
    other = sampling.fit(times[::-1], shares[::-1])
    assert one.delay == pytest.approx(70e-12)
    assert other.delay == pytest.approx(one.delay)


def test_crossed_points_pooled():
    weighting = sampling.fit(np.array([0, 50, 40, 100]) * 1e-12, 1 - np.array([0.2, 0.4, 0.6, 0.8]))
    assert np.all(np.diff(weighting.times) > 0)
    assert weighting.quantile(0.4) == pytest.approx(45e-12, abs=1e-14)
    assert weighting.quantile(0.6) == pytest.approx(45e-12, abs=1e-14)


def test_taps_sum_to_one_and_centre_on_the_delay():
    weighting = sampling.fit(rectangle(40e-12, 160e-12), SHARES)
    times, taps = weighting.taps()
    assert taps.sum() == pytest.approx(1.0)
    assert np.sum(times * taps) == pytest.approx(120e-12, abs=1e-12)
    assert np.all(taps >= 0)


@pytest.mark.parametrize("times, shares", [
    (np.array([0.0, 1e-12]), np.array([0.25, 0.75])),
    (np.array([0.0, 1e-12, 2e-12]), np.array([0.5, 0.5, 0.5])),
    (np.array([0.0, np.nan, 2e-12]), np.array([0.25, 0.5, 0.75])),
    (np.array([0.0, 1e-12, 2e-12]), np.array([0.25, 1.0, 0.75])),
    (np.array([0.0, 1e-12, 2e-12]), np.array([0.25, 0.5])),
])
def test_fit_refuses_bad_points(times, shares):
    with pytest.raises(SamplingError):
        sampling.fit(times, shares)


def test_flip_share():
    # rising from -0.2 to 0.2 V over a 0.1 V threshold: three quarters of
    # the weight must come after the flip to reach it
    assert Flip(1, -0.2, 0.2, 100e-12, 0.1).share == pytest.approx(0.75)
    assert Flip(1, 0.2, -0.2, 100e-12, 0.1).share == pytest.approx(0.25)


def test_weightings_of_each_threshold():
    flips = []
    for threshold, start in ((0, 0.0), (1, 20e-12), (2, 40e-12)):
        for share, time in zip(SHARES, rectangle(start, 120e-12)):
            flips.append(Flip(threshold, 0.0, 1.0, time, share))
    fitted = sampling.weightings(flips)
    assert fitted[0].delay == pytest.approx(60e-12)
    assert fitted[2].delay == pytest.approx(100e-12)
    assert fitted["all"].delay == pytest.approx(80e-12)


# ----------------------------------------------------------------------------
# Flip time from the latch imbalance
# ----------------------------------------------------------------------------

def imbalance(times, flip, gain=2e10, delays=20):
    """Imbalance that grows over the delays in proportion to t - flip,
    clipped at the rails."""
    growth = np.outer(np.asarray(times) - flip, gain * np.exp(np.linspace(0, 4, delays)))
    return np.clip(growth, -1.7, 1.7)


def test_flip_known_answer():
    times = np.arange(7) * 20e-12
    assert sampling.flip_time(times, imbalance(times, 53e-12)) == pytest.approx(53e-12, abs=1e-13)


def test_flip_order_of_periods_does_not_matter():
    times = np.arange(7) * 20e-12
    growth = imbalance(times, 71e-12)
    assert sampling.flip_time(times[::-1], growth[::-1]) == pytest.approx(71e-12, abs=1e-13)


def test_flip_outside_the_sweep_fails():
    times = np.arange(7) * 20e-12
    with pytest.raises(SamplingError, match="does not flip"):
        sampling.flip_time(times, imbalance(times, 300e-12))


def test_falling_decisions_fail():
    times = np.arange(7) * 20e-12
    with pytest.raises(SamplingError, match="rise"):
        sampling.flip_time(times, -imbalance(times, 53e-12))


@pytest.mark.parametrize("times, growth", [
    (np.zeros(1), np.zeros((1, 5))),
    (np.arange(3.0), np.zeros((2, 5))),
    (np.array([0.0, np.inf, 2.0]), np.zeros((3, 5))),
    (np.array([0.0, 0.0, 2.0]), np.zeros((3, 5))),
])
def test_flip_garbled_input_fails(times, growth):
    with pytest.raises(SamplingError):
        sampling.flip_time(times, growth)


# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

def test_every_transition_dealt_once_in_both_directions():
    plan = sampling.assignment()
    for threshold, pairs in sampling.TRANSITIONS.items():
        dealt = [pair for j, own in plan.items() for pair in own if sampling.THRESHOLD_OF[j] == threshold]
        assert sorted(dealt) == sorted(pairs)
        for first, second in pairs:
            assert (second, first) in pairs
            assert min(first, second) <= threshold < max(first, second)


def point(found=None):
    levels = (-0.18, -0.06, 0.06, 0.18)
    return sampling.Point(index=1, common_mode=1.5, arrival=(0.25e-9, 0.75e-9),
                          references=(-0.12, 0.0, 0.0, 0.12, -0.12, 0.0, 0.0, 0.12), levels=levels, found=found)


def test_levels_centred_on_the_found_threshold():
    found = (-0.11, 0.004, 0.0, 0.12, -0.12, 0.0, 0.0, 0.12)
    levels = sampling.levels_about(point(found), 0)
    assert (levels[0] + levels[1]) / 2 == pytest.approx(-0.11)
    assert levels[3] - levels[0] == pytest.approx(0.36)
    rows = sampling.schedule(point(found), 1)
    first, second = rows[0][1], rows[0][2]
    assert (found[1] - first) / (second - first) in (pytest.approx(0.25), pytest.approx(0.75),
                                                     pytest.approx(0.5))


def test_dc_schedule_about_the_reference():
    rows = sampling.schedule(point(), 3)
    assert [row[0] for row in rows] == ["dc"] * len(sampling.DC_STEPS)
    assert [row[1] for row in rows] == pytest.approx(list(0.12 + sampling.DC_STEPS))


def test_drive_steps_at_the_offsets():
    found = (-0.12, 0.0, 0.0, 0.12, -0.12, 0.0, 0.0, 0.12)
    wave = sampling.drive(point(found), 2)
    rows = sampling.schedule(point(found), 2)
    edge = sampling.first_edge(point(found), 0)
    middles = [(a[0] + b[0]) / 2 for a, b in zip(wave[1::2], wave[2::2]) if a[1] != b[1]]
    expected = edge + rows[0][3]
    assert min(abs(np.array(middles) - expected)) < 1e-15


def test_deck_has_both_points_and_no_kit_library():
    found = (-0.12, 0.0, 0.0, 0.12, -0.12, 0.0, 0.0, 0.12)
    text = sampling.deck("header.spice", "cells.spice", 1.8, [point(found)], "sampling_step")
    assert "set num_threads=1" in text
    assert ".lib" not in text
    assert sum(line.startswith("xslicer") for line in text.splitlines()) == sampling.SLICERS
    assert "wrdata sampling_step_1.txt" in text
    assert sum(line.endswith("rx_clkbuf") for line in text.splitlines()) == 2


def test_codes_for_midpoints():
    volts = (np.arange(128) - 63.5) * 4e-3
    codes = sampling.codes_for((-0.18, -0.06, 0.06, 0.18), volts)
    assert codes[0] == 33 or codes[0] == 34
    assert codes[1] in (63, 64)
    assert codes[3] in (93, 94)


def test_read_sampling_rejects_missing_point(tmp_path):
    rows = [f"flip 0 {t} 0 1 {o:.4e} {s}\n" for t in range(3) for o, s in zip(rectangle(0, 1e-10), SHARES)]
    (tmp_path / blocks.SAMPLING_FILE).write_text("".join(rows))
    with pytest.raises(blocks.BlockError, match="diagonal point 1"):
        blocks.read_sampling(tmp_path)


def test_read_sampling_rejects_garbled_row(tmp_path):
    (tmp_path / blocks.SAMPLING_FILE).write_text("flip 0 1 0.0 1.0 abc 0.5\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_sampling(tmp_path)


# ----------------------------------------------------------------------------
# Decisions of the corner model through the weighting
# ----------------------------------------------------------------------------

def model_with(weighting):
    from test_model_drift import synthetic_model
    model = synthetic_model()
    times, taps = weighting.taps()
    model.data.sampling = {"times": times, "taps": np.tile(taps, (3, 3, 1)),
                           "diagonal": [{"all": weighting, 0: weighting, 1: weighting, 2: weighting}] * 3}
    return model


def test_decision_response_of_a_narrow_late_weighting_is_the_pulse_moved():
    late = 10 * sampling.TAP_STEP
    model = model_with(sampling.Weighting(np.array([late - 1e-15, late + 1e-15]), np.array([0.0, 1.0])))
    time, volts = model.pulse_response(27.0, 1.8, 5)
    _, decided = model.decision_response(27.0, 1.8, 5)
    assert np.allclose(decided, np.roll(volts, -10), atol=1e-9 * np.max(np.abs(volts)))
    assert model.decision_delay() == pytest.approx(late, abs=sampling.TAP_STEP / 2)


def test_wide_weighting_lowers_the_peak_and_keeps_the_area():
    model = model_with(sampling.fit(rectangle(0.0, 200e-12), SHARES))
    _, volts = model.pulse_response(27.0, 1.8, 5)
    _, decided = model.decision_response(27.0, 1.8, 5)
    assert decided.sum() == pytest.approx(volts.sum(), rel=1e-9)
    assert decided.max() < volts.max()
    assert model.decision_delay() == pytest.approx(100e-12, abs=sampling.TAP_STEP)


def test_raw_eye_is_read_at_the_decision_delay():
    late = 16 * sampling.TAP_STEP
    model = model_with(sampling.Weighting(np.array([late - 1e-15, late + 1e-15]), np.array([0.0, 1.0])))
    instant = 1.9e-9
    raw = model.cursors(5, instant, raw=True)
    decided = model.cursors(5, instant)
    assert np.allclose(raw, decided, atol=1e-6)
    assert not np.allclose(model.cursors(5, instant + late, raw=True), decided, atol=1e-6)


def test_model_without_a_sampling_run_has_none():
    from test_model_drift import synthetic_model
    model = synthetic_model()
    assert model.decision_delay() == 0.0
    with pytest.raises(Exception, match="sampling"):
        model.sampling_figures()


def test_nominal_weighting_of_a_step():
    from godar.model import pulse
    time = np.arange(1024) * sampling.TAP_STEP
    step = (time >= 200 * sampling.TAP_STEP).astype(float)
    weighting = (np.array([0.0, 100e-12]), np.array([0.0, 1.0]))
    decided = pulse.weighted(time, step, weighting)
    # a 100 ps rectangle after the crossing sees half the step 50 ps before it
    middle = time[np.argmin(np.abs(decided - 0.5))]
    assert middle == pytest.approx(200 * sampling.TAP_STEP - 50e-12, abs=sampling.TAP_STEP)
    assert decided[800] == pytest.approx(1.0)
    assert decided[100] == pytest.approx(0.0)


def test_period_edges_one_a_period():
    time = np.arange(0, 5e-9, 1e-12)
    clock = np.where(((time - 0.3e-9) % 1e-9) < 0.5e-9, 1.8, 0.0) * (time >= 0.3e-9)
    edges = sampling.period_edges(time, clock, 1.8, 1.3e-9, 3)
    assert edges == pytest.approx([1.3e-9, 2.3e-9, 3.3e-9], abs=2e-12)
    with pytest.raises(SamplingError, match="period 4"):
        sampling.period_edges(time, clock, 1.8, 1.3e-9, 5)


def test_missing_run_fails(tmp_path):
    with pytest.raises(Exception):
        sampling.read_growth(tmp_path, "sampling_step", point())


def test_shares_a_little_apart_make_one_knot():
    # the same transition at two thresholds of unevenly spaced levels
    times = np.concatenate([rectangle(0.0, 120e-12), rectangle(0.0, 120e-12) + 1e-12])
    shares = np.concatenate([SHARES, SHARES + 0.002])
    weighting = sampling.fit(times, shares)
    assert weighting.times.size == SHARES.size + 2
    assert weighting.times[0] == pytest.approx(0.0, abs=2e-12)
    assert weighting.times[-1] == pytest.approx(121e-12, abs=2e-12)


def test_weighting_beyond_the_taps_fails():
    weighting = sampling.fit(rectangle(-400e-12, 300e-12), SHARES)
    with pytest.raises(SamplingError, match="beyond"):
        weighting.taps()
