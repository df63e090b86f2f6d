# ============================================================================
# test_model_pulse.py    Pulse response and nominal cursors of the model
# ============================================================================

import numpy as np
import pytest

from godar.channel import Channel
from godar.model import pulse


def test_transmitter_area_is_swing_times_ui():
    spectrum = pulse.transmitter_spectrum(np.array([1e3]))
    assert abs(spectrum[0]) == pytest.approx(0.8 * pulse.UI, rel=1e-6)


def test_short_channel_into_matched_pad_halves_the_source():
    freqs = np.array([1e6, 1e8])
    ratio = pulse.pad_transfer(freqs, Channel(length=1e-4), np.full(2, 100.0))
    assert np.abs(ratio) == pytest.approx([0.5, 0.5], abs=2e-3)


def test_ctle_gain_and_boost_follow_the_equations():
    ctle = pulse.CtleEquations()
    low = abs(ctle.transfer([1e3], 15)[0])
    assert low == pytest.approx(ctle.dc_gain(), rel=1e-6)
    assert ctle.dc_gain() == pytest.approx(23.3e-3 * 137 / (1 + 23.3e-3 * 397 / 2))
    boost = [20 * np.log10(abs(ctle.transfer([1e9], code)[0]) / ctle.dc_gain()) for code in (0, 7, 15)]
    assert boost == pytest.approx([1.54, 5.87, 8.34], abs=0.15)
    with pytest.raises(ValueError):
        ctle.transfer([1e9], 16)


def test_nominal_cursors_sum_to_the_dc_level():
    cursors, main = pulse.nominal_cursors(boost=11)
    assert main == pulse.PRE_CURSORS
    assert cursors.shape == (pulse.CURSORS,)
    freqs = np.array([1e3])
    dc = abs(pulse.pad_transfer(freqs, Channel(), pulse.nominal_pad_impedance(freqs))[0])
    expected = 0.8 * dc * pulse.CtleEquations().dc_gain()
    assert cursors.sum() == pytest.approx(expected, rel=0.03)
    time, volts = pulse.nominal_pulse(0.25, 11)
    whole = pulse.cursors_at(time, volts, pulse.best_instant(time, volts), count=500)
    assert whole.sum() == pytest.approx(expected, rel=0.002)
    assert cursors[main] == cursors.max()


def test_best_phase_beats_a_shifted_phase():
    best, main = pulse.nominal_cursors(boost=7)
    phase = pulse.nominal_best_phase_ui(boost=7)
    late, _ = pulse.nominal_cursors(boost=7, phase_ui=phase + 0.3)
    early, _ = pulse.nominal_cursors(boost=7, phase_ui=phase - 0.3)
    assert pulse.pam4_opening(best, main) > pulse.pam4_opening(late, main) + 0.01
    assert pulse.pam4_opening(best, main) > pulse.pam4_opening(early, main) + 0.01


def test_boost_opens_the_eye_and_a_long_channel_closes_it():
    flat, main = pulse.nominal_cursors(boost=0)
    boosted, _ = pulse.nominal_cursors(boost=7)
    lossy, _ = pulse.nominal_cursors(length_m=0.6, boost=15)
    assert pulse.pam4_opening(boosted, main) > pulse.pam4_opening(flat, main) + 0.03
    assert pulse.pam4_opening(lossy, main) < 0


def test_opening_of_a_single_cursor_and_a_known_isi():
    assert pulse.pam4_opening([0.0, 0.3, 0.0], 1) == pytest.approx(0.2)
    assert pulse.pam4_opening([0.0, 0.3, -0.01], 1) == pytest.approx(0.18)
