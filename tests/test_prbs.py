# ============================================================================
# test_prbs.py    PRBS7 stream, Gray map and thermometer definitions
# ============================================================================

import pytest

from godar.prbs import (
    PRBS7_PERIOD, demux_levels, demux_words, gray_to_level, level_to_gray, output_levels,
    output_word, pam4_symbols, prbs7_bits, thermometer, thermometer_to_gray,
    thermometer_to_level,
)

# b[n] = b[n-6] xor b[n-7] from seven ones, worked out by hand
FIRST_14 = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def recurrence_holds(bits, taps):
    seed = [1] * 7
    history = seed + bits
    return all(history[n] == history[n - taps[0]] ^ history[n - taps[1]]
               for n in range(7, len(history)))


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------

def test_recurrence_holds():
    bits = prbs7_bits(3 * PRBS7_PERIOD)
    assert recurrence_holds(bits, (6, 7))


def test_swapped_tap_breaks_recurrence():
    bits = prbs7_bits(3 * PRBS7_PERIOD)
    assert not recurrence_holds(bits, (1, 7))
    assert not recurrence_holds(bits, (6, 5))


def test_first_bits_by_hand():
    assert prbs7_bits(14) == FIRST_14


def test_period_is_127():
    bits = prbs7_bits(4 * PRBS7_PERIOD)
    assert bits[:PRBS7_PERIOD] == bits[PRBS7_PERIOD:2 * PRBS7_PERIOD]
    windows = {tuple(bits[k:k + 7]) for k in range(PRBS7_PERIOD)}
    assert len(windows) == PRBS7_PERIOD
    for shorter in range(1, PRBS7_PERIOD):
        assert bits[:PRBS7_PERIOD] != bits[shorter:shorter + PRBS7_PERIOD]


def test_ones_per_period():
    assert sum(prbs7_bits(PRBS7_PERIOD)) == 64


def test_state_is_seven_bits_nonzero():
    with pytest.raises(ValueError):
        prbs7_bits(8, state=0)
    with pytest.raises(ValueError):
        prbs7_bits(8, state=0x80)


def test_other_state_is_a_shift_of_the_same_sequence():
    reference = prbs7_bits(2 * PRBS7_PERIOD)
    shifted = prbs7_bits(PRBS7_PERIOD, state=0x5A)
    assert any(reference[k:k + PRBS7_PERIOD] == shifted for k in range(PRBS7_PERIOD))


# ----------------------------------------------------------------------------
# PAM4 Gray map
# ----------------------------------------------------------------------------

def test_gray_map_both_ways():
    expected = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
    for bits, level in expected.items():
        assert gray_to_level(*bits) == level
        assert level_to_gray(level) == bits
    assert sorted(gray_to_level(*bits) for bits in expected) == [0, 1, 2, 3]


def test_adjacent_levels_differ_in_one_bit():
    for level in range(3):
        a, b = level_to_gray(level), level_to_gray(level + 1)
        assert (a[0] ^ b[0]) + (a[1] ^ b[1]) == 1


def test_symbols_take_msb_first():
    bits = prbs7_bits(2 * PRBS7_PERIOD)
    symbols = pam4_symbols(PRBS7_PERIOD)
    assert symbols == [gray_to_level(bits[2 * k], bits[2 * k + 1]) for k in range(PRBS7_PERIOD)]
    swapped = [gray_to_level(bits[2 * k + 1], bits[2 * k]) for k in range(PRBS7_PERIOD)]
    assert symbols != swapped


def test_symbols_repeat_every_127():
    symbols = pam4_symbols(3 * PRBS7_PERIOD)
    assert symbols[:PRBS7_PERIOD] == symbols[PRBS7_PERIOD:2 * PRBS7_PERIOD]
    assert sorted(set(symbols)) == [0, 1, 2, 3]


# ----------------------------------------------------------------------------
# Thermometer
# ----------------------------------------------------------------------------

def test_thermometer_encode_decode():
    codes = {0: (0, 0, 0), 1: (1, 0, 0), 2: (1, 1, 0), 3: (1, 1, 1)}
    for level, code in codes.items():
        assert thermometer(level) == code
        assert thermometer_to_gray(*code) == level_to_gray(level)
        assert thermometer_to_level(*code) == level


def test_bubble_flips_one_gray_bit():
    for level in range(4):
        clean = thermometer_to_gray(*thermometer(level))
        for slicer in range(3):
            code = list(thermometer(level))
            code[slicer] ^= 1
            msb, lsb = thermometer_to_gray(*code)
            assert (msb ^ clean[0]) + (lsb ^ clean[1]) == 1


def test_bubble_between_outer_slicers():
    # Middle slicer missing at level 3: 1 0 1 reads as Gray 00
    assert thermometer_to_gray(1, 0, 1) == (0, 0)
    # Low slicer missing at level 2: 0 1 0 reads as the neighbour level 3
    assert thermometer_to_level(0, 1, 0) == 3


def decodes_every_level(decode):
    return all(decode(*thermometer(level)) == level_to_gray(level) for level in range(4))


def test_swapped_decode_fails():
    assert decodes_every_level(thermometer_to_gray)
    assert not decodes_every_level(lambda t0, t1, t2: thermometer_to_gray(t0, t1, t2)[::-1])


# ----------------------------------------------------------------------------
# Demux and output words
# ----------------------------------------------------------------------------

def test_demux_word_order():
    # Symbol j of a word sits at phase j % 2, depth j // 2
    levels = [3, 0, 0, 0, 0, 0, 0, 1]
    (therm, err), = demux_words(levels)
    assert err == 0
    assert therm == (1 << 0) | (1 << 4) | (1 << 8) | (1 << 15)
    assert demux_levels(therm) == levels


def test_demux_round_trip_and_errors():
    symbols = pam4_symbols(8 * 16)
    words = demux_words(symbols, errors=range(16))
    assert [err for _, err in words] == [k & 3 for k in range(16)]
    assert [level for therm, _ in words for level in demux_levels(therm)] == symbols
    with pytest.raises(ValueError):
        demux_words(symbols[:12])


def test_output_word_oldest_on_top():
    symbols = [3] + [0] * 14 + [1]
    assert output_word(symbols) == 0x80000001
    assert output_levels(0x80000001) == symbols
