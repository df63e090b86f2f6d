# ============================================================================
# test_measure.py    Known-answer tests of the lane measurements
# ============================================================================

import numpy as np
import pytest

from godar import measure
from godar.measure import MeasureError


UI = 500e-12


def pam4_wave(levels, amplitude, edge, step=1e-12):
    """Ideal PAM4 waveform: levels at -3, -1, 1, 3 times amplitude / 3, linear
    edges of the given full duration centred on the symbol boundaries."""
    volts = (2 * np.asarray(levels) - 3) * amplitude / 3
    time = np.arange(0, len(levels) * UI, step)
    index = np.minimum((time / UI).astype(int), len(levels) - 1)
    wave = volts[index].astype(float)
    for k in range(1, len(levels)):
        boundary = k * UI
        near = np.abs(time - boundary) < edge / 2
        fraction = (time[near] - (boundary - edge / 2)) / edge
        wave[near] = volts[k - 1] + fraction * (volts[k] - volts[k - 1])
    return time, wave


# ----------------------------------------------------------------------------
# Eye height and width
# ----------------------------------------------------------------------------

def test_eye_height_of_clean_pam4():
    rng = np.random.default_rng(1)
    levels = rng.integers(0, 4, 200)
    time, wave = pam4_wave(levels, amplitude=0.18, edge=100e-12)
    centres = (np.arange(len(levels)) + 0.5) * UI
    height = measure.eye_height(measure.sample(time, wave, centres), levels)
    assert height == pytest.approx(0.12, abs=1e-6)


def test_eye_height_picks_the_smallest_eye_in_either_order():
    levels = np.array([0, 1, 2, 3, 0, 1, 2, 3])
    small_top = np.array([-3, -1, 1, 1.5, -3, -1, 1, 1.5]) * 0.01
    small_bottom = np.array([-3, -2.5, 1, 3, -3, -2.5, 1, 3]) * 0.01
    assert measure.eye_openings(small_top, levels) == pytest.approx([0.02, 0.02, 0.005])
    assert measure.eye_height(small_top, levels) == pytest.approx(0.005)
    assert measure.eye_openings(small_bottom, levels) == pytest.approx([0.005, 0.035, 0.02])
    assert measure.eye_height(small_bottom, levels) == pytest.approx(0.005)


def test_eye_height_closed_is_negative():
    levels = np.array([0, 1, 1, 2, 3])
    samples = np.array([-0.1, -0.12, -0.03, 0.03, 0.1])
    assert measure.eye_height(samples, levels) == pytest.approx(-0.02)


def test_eye_height_scales_with_amplitude():
    rng = np.random.default_rng(2)
    levels = rng.integers(0, 4, 100)
    centres = (np.arange(len(levels)) + 0.5) * UI
    time, small = pam4_wave(levels, 0.09, 100e-12)
    _, large = pam4_wave(levels, 0.18, 100e-12)
    ratio = (measure.eye_height(measure.sample(time, large, centres), levels)
             / measure.eye_height(measure.sample(time, small, centres), levels))
    assert ratio == pytest.approx(2.0, rel=1e-6)


def test_eye_width_of_linear_edges():
    # A full-swing edge reaches the lower eye's far side a quarter of the way
    # through, so with linear edges the three-eye window is UI - edge / 2.
    rng = np.random.default_rng(3)
    levels = rng.integers(0, 4, 400)
    edge = 150e-12
    time, wave = pam4_wave(levels, 0.18, edge)
    centres = (np.arange(1, len(levels) - 1) + 0.5) * UI
    width = measure.eye_width(time, wave, centres, levels[1:-1], UI, 2e-12)
    assert width == pytest.approx((UI - edge / 2) / UI, abs=0.02)


def test_eye_width_closed_is_zero():
    levels = np.array([0, 1, 2, 3, 2, 1, 0, 3, 0])
    samples_time = np.arange(0, 10 * UI, 1e-12)
    flat = np.zeros_like(samples_time)
    centres = (np.arange(len(levels)) + 0.5) * UI
    assert measure.eye_width(samples_time, flat, centres, levels, UI, 5e-12) == 0.0


def test_eye_rejects_missing_level_and_length_mismatch():
    with pytest.raises(MeasureError):
        measure.eye_height([0.0, 0.1, 0.2], [0, 1, 3])
    with pytest.raises(MeasureError):
        measure.eye_height([0.0, 0.1], [0, 1, 2])


@pytest.mark.parametrize("samples, levels", [
    ([-0.3, -0.1, float("nan"), 0.3], [0, 1, 2, 3]),
    ([-0.3, -0.1, 0.1, float("inf")], [0, 1, 2, 3]),
    ([-0.3, -0.1, 0.1, 0.3, 0.5], [0, 1, 2, 3, 4]),
    ([-0.5, -0.3, -0.1, 0.1, 0.3], [-1, 0, 1, 2, 3]),
    ([-0.3, -0.1, 0.1, 0.3, 0.0], [0, 1, 2, 3, 1.5]),
])
def test_eye_rejects_garbled_samples_and_levels(samples, levels):
    with pytest.raises(MeasureError):
        measure.eye_height(samples, levels)


# ----------------------------------------------------------------------------
# Edges, samples and logic levels
# ----------------------------------------------------------------------------

def test_crossings_rising_and_falling_are_not_swapped():
    time = np.linspace(0.2e-9, 3.8e-9, 3601)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, clock, 0.9, rising=True)
    falling = measure.crossings(time, clock, 0.9, rising=False)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=1e-13)


def test_digital_rejects_undecided_level():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 0.9, 1.8])
    assert list(measure.digital(time, volts, [0.0, 2e-9], 1.8)) == [0, 1]
    with pytest.raises(MeasureError):
        measure.digital(time, volts, [1e-9], 1.8)
    with pytest.raises(MeasureError):
        measure.sample(time, volts, [3e-9])


# ----------------------------------------------------------------------------
# Supply energy
# ----------------------------------------------------------------------------

def test_supply_energy_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = 0.01 + 0.005 * np.sin(2 * np.pi * 1e9 * time)
    energy = measure.supply_energy(time, current, 1.8, 2e-9, 6e-9)
    assert energy == pytest.approx(1.8 * 0.01 * 4e-9, rel=1e-4)


def test_supply_energy_window_is_checked():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.supply_energy(time, np.ones(11), 1.8, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.supply_energy(time, np.ones(11), 1.8, 0.6e-9, 0.4e-9)


def test_supply_energy_rejects_negative_and_garbled_current():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.supply_energy(time, -np.ones(11), 1.8, 0.2e-9, 0.8e-9)
    current = np.ones(11)
    current[5] = np.nan
    with pytest.raises(MeasureError):
        measure.supply_energy(time, current, 1.8, 0.2e-9, 0.8e-9)


# ----------------------------------------------------------------------------
# Symbol comparison
# ----------------------------------------------------------------------------

def test_compare_finds_lag_and_counts_errors():
    rng = np.random.default_rng(4)
    sent = rng.integers(0, 4, 300)
    received = sent[37:237].copy()
    assert measure.compare_symbols(received, sent, 60) == (0, 200, 37)
    received[[5, 80]] = (received[[5, 80]] + 1) % 4
    assert measure.compare_symbols(received, sent, 60) == (2, 200, 37)


def test_compare_rejects_short_or_empty_input():
    with pytest.raises(MeasureError):
        measure.compare_symbols([], [0, 1, 2], 2)
    with pytest.raises(MeasureError):
        measure.compare_symbols([0, 1, 2, 3], [0, 1], 2)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 1.5 2.5\n")
    columns = measure.read_wrdata(path, ["v(b)"])
    assert list(columns["v(b)"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-12 x\n",
    " time v(a)\n 0 1\n 1e-12\n",
    " time v(a)\n 1e-12 1\n 0 1\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a)\n 0 inf\n 1e-12 1\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_read_wrdata_rejects_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(b)"])
