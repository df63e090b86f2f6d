# ============================================================================
# test_tx.py    Known-answer tests of the bench transmitter
# ============================================================================

import numpy as np
import pytest

from godar import measure, tx


def waveform(levels, delay):
    points = np.array(tx.differential_pwl(levels, delay))
    time = np.arange(0, points[-1, 0], 0.5e-12)
    return time, np.interp(time, points[:, 0], points[:, 1])


def test_levels_at_symbol_centres():
    levels = [0, 3, 1, 2, 2, 0, 3]
    delay = 100e-12
    time, wave = waveform(levels, delay)
    centres = delay + (np.arange(len(levels)) + 0.5) * tx.UI
    expected = np.array([-0.8, 0.8, -0.8 / 3, 0.8 / 3, 0.8 / 3, -0.8, 0.8])
    assert measure.sample(time, wave, centres) == pytest.approx(expected, abs=1e-9)


def test_matched_load_sees_800_mvppd():
    outer = tx.open_circuit_volts([0, 3])
    matched = outer * 50 / (tx.SOURCE_OHMS + 50)
    assert matched[1] - matched[0] == pytest.approx(0.8)


def test_edge_is_80_ps_and_rising_is_rising():
    time, wave = waveform([0, 3, 3, 0, 0], 1e-9)
    ten = -0.8 + 0.1 * 1.6
    ninety = -0.8 + 0.9 * 1.6
    rise = (measure.crossings(time, wave, ninety, True)[-1]
            - measure.crossings(time, wave, ten, True)[-1])
    assert rise == pytest.approx(80e-12, abs=1e-12)
    assert measure.crossings(time, wave, 0.0, True)[-1] == pytest.approx(1e-9 + tx.UI, abs=1e-12)
    assert measure.crossings(time, wave, 0.0, False)[-1] == pytest.approx(1e-9 + 3 * tx.UI, abs=1e-12)


def test_spice_sources_are_complementary():
    text = tx.spice_sources([0, 3], 1e-9)
    assert "vtxp txp_src 0 pwl(" in text and "vtxn txn_src 0 pwl(" in text
    assert "rtxp txp_src txp 50" in text and "rtxn txn_src txn 50" in text
    first_p = text.split("vtxp txp_src 0 pwl(\n+ ")[1].split()[1]
    first_n = text.split("vtxn txn_src 0 pwl(\n+ ")[1].split()[1]
    assert float(first_p) == pytest.approx(tx.COMMON_MODE)
    assert float(first_n) == pytest.approx(tx.COMMON_MODE)
    third_p = text.split("vtxp txp_src 0 pwl(\n+ ")[1].split()[5]
    third_n = text.split("vtxn txn_src 0 pwl(\n+ ")[1].split()[5]
    assert float(third_p) == pytest.approx(tx.COMMON_MODE - 0.4)
    assert float(third_n) == pytest.approx(tx.COMMON_MODE + 0.4)


def test_line_idles_at_zero_before_the_stream():
    time, wave = waveform([3, 3, 0], 2e-9)
    assert measure.sample(time, wave, [0.5e-9, 1.9e-9]) == pytest.approx([0.0, 0.0])
    with pytest.raises(ValueError):
        tx.differential_pwl([0, 3], 10e-12)


def test_edge_longer_than_a_symbol_is_refused():
    with pytest.raises(ValueError):
        tx.differential_pwl([0, 3], 1e-9, edge=450e-12)
