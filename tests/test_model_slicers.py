# ============================================================================
# test_model_slicers.py    Slicer thresholds from the latch imbalance
# ============================================================================

import numpy as np
import pytest

from godar.model import blocks, slicers
from godar.model.slicers import RunResult, SlicerError

DELAYS = np.arange(0.0, slicers.DECIDE_AT + slicers.SAMPLE_STEP / 2, slicers.SAMPLE_STEP)


def latch(inputs, at, common=1e-3, tau=30e-12):
    """Imbalance of an ideal latch: exponential growth of the input less
    the threshold, a small common term that dies away, and saturation."""
    inputs = np.asarray(inputs, float)[:, None]
    growth = (inputs - at) * np.exp(DELAYS[None, :] / tau) * 1e-3 + common * np.exp(-DELAYS[None, :] / 50e-12)
    return 1.8 * np.tanh(growth / 1.8)


# ----------------------------------------------------------------------------
# Threshold of one slicer
# ----------------------------------------------------------------------------

def test_threshold_between_two_periods():
    inputs = np.array([-20, -10, 0, 10, 20]) * 1e-3
    found, _, slope = slicers.threshold(inputs, latch(inputs, 3.7e-3))
    assert found == pytest.approx(3.7e-3, abs=0.05e-3)
    assert slope > 0


def test_threshold_does_not_depend_on_period_order():
    inputs = np.array([20, -10, 0, -20, 10]) * 1e-3
    found, _, _ = slicers.threshold(inputs, latch(inputs, -6.2e-3))
    assert found == pytest.approx(-6.2e-3, abs=0.05e-3)


def test_threshold_next_to_a_period_held_near_balance():
    inputs = np.array([-8.0, 0.07, 8.0]) * 1e-3
    growth = latch(inputs, 0.0, common=0.0)
    # Close to balance a common term of the wrong sign outlasts the growth,
    # which would pull a plain interpolation off to the other side.
    held = (DELAYS > 150e-12) & (DELAYS < 300e-12)
    growth[1, held] -= 0.016
    found, _, _ = slicers.threshold(inputs, growth)
    assert -0.3e-3 <= found <= 0.07e-3


def test_threshold_just_beyond_the_staircase():
    inputs = np.array([-8, 0, 8]) * 1e-3
    above, _, _ = slicers.threshold(inputs, latch(inputs, 11e-3))
    below, _, _ = slicers.threshold(inputs, latch(inputs, -10.5e-3))
    assert above == pytest.approx(11e-3, abs=0.3e-3)
    assert below == pytest.approx(-10.5e-3, abs=0.3e-3)


def test_threshold_far_outside_the_staircase_fails():
    inputs = np.array([-8, 0, 8]) * 1e-3
    with pytest.raises(SlicerError):
        slicers.threshold(inputs, latch(inputs, 40e-3))


def test_inverted_latch_fails():
    inputs = np.array([-20, -10, 0, 10, 20]) * 1e-3
    with pytest.raises(SlicerError, match="rise"):
        slicers.threshold(inputs, -latch(inputs, 0.0))


def test_garbled_imbalance_fails():
    inputs = np.array([-10, 0, 10]) * 1e-3
    growth = latch(inputs, 1e-3)
    growth[1, 5] = np.nan
    with pytest.raises(SlicerError, match="finite"):
        slicers.threshold(inputs, growth)
    with pytest.raises(SlicerError):
        slicers.threshold(inputs[:1], growth[:1])
    with pytest.raises(SlicerError):
        slicers.threshold(np.array([0.0, 0.0, 1e-2]), growth)


# ----------------------------------------------------------------------------
# Drive calibration, staircase and planning
# ----------------------------------------------------------------------------

def test_drive_curve_inverts_the_calibration():
    drives = np.array([-0.01, 0.0, 0.01])
    rows = np.column_stack([np.arange(3), drives, 0.004 + 23.0 * drives - 40.0 * drives ** 2])
    drive_of, fit = slicers.drive_curve(rows)
    drive = drive_of(0.2)
    assert fit(drive) == pytest.approx(0.2, abs=1e-5)
    assert drive == pytest.approx(0.2 / 23.0, rel=0.05)
    with pytest.raises(SlicerError):
        drive_of(0.5)


def test_drive_curve_that_falls_fails():
    rows = np.column_stack([np.arange(3), [-0.01, 0.0, 0.01], [0.2, 0.0, -0.2]])
    with pytest.raises(SlicerError):
        slicers.drive_curve(rows)


def test_staircase_steps_once_a_period_after_the_warm_up():
    points = slicers.staircase([1.0, 2.0, 3.0], 5e-9)
    assert points[0] == (0.0, 1.0)
    assert points[1:3] == [(5e-9, 1.0), (5e-9 + slicers.EDGE, 2.0)]
    assert points[3:] == [(6e-9, 2.0), (6e-9 + slicers.EDGE, 3.0)]


def test_first_deck_runs_every_slicer_at_the_three_codes():
    runs = slicers.first_runs()
    assert [run.codes[0] for run in runs] == [14, 64, 114]
    assert all(run.point == slicers.TRAIN and not run.ctle_off for run in runs)
    assert runs[2].targets.min() < 0.2 < runs[2].targets.max()
    assert runs[0].targets.max() < 0 < runs[1].targets.max()


def test_second_deck_centres_each_slicer_with_its_own_code():
    fits = [lambda code, shift=shift: shift + 4e-3 * (np.asarray(code, float) - 63.5)
            for shift in (8e-3, -4e-3, 0, 0, 0, 0, 0, 0)]
    runs, codes = slicers.second_runs(fits)
    centre = np.mean([fit(64) for fit in fits])
    assert codes["mid"][0] == slicers.code_for(fits[0], centre) == 62
    assert codes["mid"][1] == 65
    assert codes["high"][0] - codes["mid"][0] == 50
    trims = [run for run in runs if run.ctle_off]
    assert [run.codes[0] for run in trims] == [60, 61, 62]
    assert {run.point for run in runs if not run.ctle_off} == {slicers.HOT, slicers.COLD}


def test_fingerprint_of_another_draw_fails():
    first = np.array([[0, 1e-3, 2e-3]])
    slicers.check_fingerprint(first, first + 1e-8)
    with pytest.raises(SlicerError):
        slicers.check_fingerprint(first, first + 1e-4)


# ----------------------------------------------------------------------------
# Threshold against code over the points
# ----------------------------------------------------------------------------

def synthetic(offsets, step, bow, trim_shift):
    """Thresholds that follow offset + step (c - 63.5) + bow (c - 63.5)^2 at
    every point, the offset rising 1 mV at the hot end, seen through the
    latch model; the trim-mode runs add trim_shift."""
    def at(j, code, point):
        centred = code - slicers.DAC_CENTRE
        return offsets[j] + (1e-3 if point == slicers.HOT else 0.0) + step * centred + bow * centred ** 2

    found = {}
    for level, code in slicers.LEVELS.items():
        for point in (slicers.COLD, slicers.TRAIN, slicers.HOT):
            codes = (code + (point == slicers.HOT),) * slicers.SLICERS
            inputs = at(0, codes[0], point) + np.arange(-40, 41, 10) * 1e-3
            growth = np.array([latch(inputs, at(j, codes[j], point)) for j in range(slicers.SLICERS)])
            found[(point, level)] = (codes, slicers.thresholds(RunResult(inputs, growth, 0.0)))
    trim = []
    for shift in slicers.TRIM_STEPS:
        codes = tuple(int(round(63.5 - offsets[j] / step)) + shift for j in range(slicers.SLICERS))
        growth = np.array([latch([0.0], at(j, codes[j], slicers.TRAIN) + trim_shift[j])
                           for j in range(slicers.SLICERS)])
        trim.append((codes, RunResult(np.zeros(1), growth, 0.0)))
    return slicers.assemble(found, trim)


def test_assemble_recovers_offset_step_bow_and_trim_shift():
    offsets = np.linspace(-12e-3, 9e-3, 8)
    trim_shift = np.array([1, -1, 2, -2, 0.5, -0.5, 0, 3]) * 1e-3
    grid = synthetic(offsets, 4.1e-3, 2e-7, trim_shift)
    assert grid.offset.shape == (3, 3, 8)
    assert grid.offset[1, 1] == pytest.approx(offsets, abs=0.1e-3)
    assert grid.offset[2, 0] - grid.offset[1, 1] == pytest.approx(np.full(8, 1e-3), abs=0.1e-3)
    assert grid.step[1, 1] == pytest.approx(np.full(8, 4.1e-3), rel=0.01)
    assert grid.curvature[1, 1] == pytest.approx(np.full(8, 2e-7), abs=0.5e-7)
    assert grid.trim_shift == pytest.approx(trim_shift, abs=0.2e-3)


def test_summary_names_the_largest_offset_and_drift():
    offsets = np.array([-12, 3, 0, 0, 0, 0, 0, 5]) * 1e-3
    figures = slicers.summary(synthetic(offsets, 4e-3, 0.0, np.zeros(8)))
    assert figures["slicer_offset_max_mv"] == pytest.approx(12, abs=0.2)
    assert figures["slicer_offset_drift_hot_mv"] == pytest.approx(1, abs=0.2)
    assert figures["slicer_step_min_mv"] == pytest.approx(4, abs=0.05)


def test_plane_fill_puts_the_points_on_the_grid():
    values = np.arange(3 * 8, dtype=float).reshape(3, 8)
    grid = blocks.plane_fill(values)
    for point, (temp, vdd) in enumerate(blocks.DIAGONAL):
        i = list(blocks.TEMPS).index(temp)
        j = list(blocks.VDDS).index(vdd)
        assert grid[i, j] == pytest.approx(values[point])


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def write_run(path, start_input, periods=2, vdd=1.8):
    """A run file with square slicer clocks and a latch that always decides one."""
    time = np.arange(0.0, slicers.first_step() + periods * slicers.PERIOD + 0.4e-9, 2e-12)
    columns = {"v(outp)": 1.5 + start_input / 2 + 0 * time, "v(outn)": 1.5 - start_input / 2 + 0 * time}
    for phase in range(2):
        shifted = (time - slicers.BUFFER_DELAY - phase * slicers.PERIOD / 2) % slicers.PERIOD
        columns[f"v(clks{phase})"] = np.where(shifted < slicers.PERIOD / 2, vdd, 0.0)
    for j in range(slicers.SLICERS):
        columns[f"v(xslicer{j}.outl)"] = 0.0 * time
        columns[f"v(xslicer{j}.outr)"] = 0.5 + 0.0 * time
    names = list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names])
    path.write_text(" time " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


def test_run_that_starts_off_its_calibration_fails(tmp_path):
    fit = np.polynomial.Polynomial([0.0, 25.0])
    drives = [0.0, 1e-3, 2e-3]
    write_run(tmp_path / "slicer_run_0.txt", 0.0)
    result = slicers.read_run(tmp_path, 0, drives, fit, 1.8)
    assert result.inputs == pytest.approx([25e-3, 50e-3])
    assert result.growth.shape[:2] == (slicers.SLICERS, 2)
    write_run(tmp_path / "slicer_run_1.txt", -0.3)
    with pytest.raises(SlicerError, match="off its calibration"):
        slicers.read_run(tmp_path, 1, drives, fit, 1.8)
    slicers.read_run(tmp_path, 1, drives, fit, 1.8, expected=-0.3)
