# ============================================================================
# test_rtl.py    Receive path and logic reset in Icarus
# ============================================================================

import random

import pytest

from godar import logic_bench
from godar.prbs import demux_levels, demux_words, pam4_symbols, therm_index
from godar.rtl import RtlError, run_rxpath, simulate

WORDS = 48


def prbs_words(count=WORDS, errors=None):
    symbols = pam4_symbols(8 * count)
    return symbols, demux_words(symbols, errors)


def find_lag(received, sent):
    for lag in range(len(received) - len(sent) + 1):
        if received[lag:lag + len(sent)] == sent:
            return lag
    return None


# ----------------------------------------------------------------------------
# Clean stream
# ----------------------------------------------------------------------------

def test_clean_stream(tmp_path):
    sent, words = prbs_words()
    result = run_rxpath(words, tmp_path)

    assert result.bit_errors == 0
    assert result.symbol_errors == 0
    assert result.locked
    lag = find_lag(result.symbols, sent)
    assert lag is not None
    assert lag == result.lag
    assert lag % 8 == 0


def test_lock_takes_four_clean_words(tmp_path):
    _, words = prbs_words()
    result = run_rxpath(words, tmp_path)
    first = result.lag // 16
    locked = [line.locked for line in result.lines]
    assert not any(locked[:first + 4])
    assert all(locked[first + 8:len(locked) - 8])


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_flipped_thermometer_bit(tmp_path):
    sent, words = prbs_words()
    target = WORDS // 2
    therm, err = words[target]
    words[target] = (therm ^ (1 << therm_index(1, 1, 2)), err)
    result = run_rxpath(words, tmp_path)

    assert result.symbol_errors > 0
    assert result.bit_errors >= result.symbol_errors

    # Symbol j = 5 of the word (phase 1, d 2) is the one that changed
    position = result.lag + 8 * target + 5
    received = result.symbols[result.lag:result.lag + len(sent)]
    differences = [k for k, (r, s) in enumerate(zip(received, sent)) if r != s]
    assert differences == [position - result.lag]


def test_final_counts_cover_the_last_words(tmp_path):
    _, words = prbs_words()
    clean = run_rxpath(words, tmp_path)

    # Newer word of the last output line made of input words alone
    last_line = (clean.lag + 8 * WORDS) // 16 - 1
    target = (16 * last_line + 8 - clean.lag) // 8
    therm, err = words[target]
    words[target] = (therm ^ (1 << therm_index(1, 2, 3)), err)
    result = run_rxpath(words, tmp_path)

    assert result.lag == clean.lag
    assert result.symbol_errors > 0


def test_error_bits_position(tmp_path):
    rng = random.Random(7)
    errors = [rng.randrange(4) for _ in range(WORDS)]
    _, words = prbs_words(errors=errors)
    result = run_rxpath(words, tmp_path)

    assert result.lag % 16 in (0, 8)
    checked = 0
    for line_number, err_bits in enumerate(result.err_bits):
        older = (16 * line_number - result.lag) // 8
        newer = older + 1
        expected = 0
        if 0 <= older < WORDS:
            expected |= errors[older] << 2
        if 0 <= newer < WORDS:
            expected |= errors[newer]
        assert err_bits == expected, f"line {line_number}"
        checked += 0 <= older < WORDS
    assert checked >= WORDS // 2 - 1


def test_decode_matches_gray_rule(tmp_path):
    rng = random.Random(11)
    words = [(rng.randrange(1 << 24), 0) for _ in range(16)]
    result = run_rxpath(words, tmp_path)
    sent = [level for therm, _ in words for level in demux_levels(therm)]
    assert result.symbols[result.lag:result.lag + len(sent)] == sent


# ----------------------------------------------------------------------------
# Input and tool failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "0a1b2c 1\n12345 0\n",
    "0a1b2c 1\n0a1b2g 0\n",
    "0a1b2c 4\n",
    "0a1b2c\t1\n",
    "0a1b2c 1 \n",
])
def test_garbled_file_raises(tmp_path, text):
    stimulus = tmp_path / "garbled.txt"
    stimulus.write_text(text)
    with pytest.raises(RtlError, match="line"):
        simulate(stimulus, tmp_path)


def test_out_of_range_word_raises(tmp_path):
    _, words = prbs_words(8)
    words[3] = (1 << 24, 0)
    with pytest.raises(RtlError, match="line 4"):
        run_rxpath(words, tmp_path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RtlError, match="cannot read"):
        simulate(tmp_path / "absent.txt", tmp_path)


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    _, words = prbs_words(8)
    with pytest.raises(RtlError, match="iverilog not found"):
        run_rxpath(words, tmp_path)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def test_outputs_known_after_short_reset(tmp_path):
    # The testbench stops on any x or z output from the first clk125 edge
    # after the release, whether word_valid is high or not.
    _, words = prbs_words(16)
    result = run_rxpath(words, tmp_path, reset_cycles=1)
    assert result.lines[0].word == 0
    assert result.lines[0].bit_errors == 0
    assert not result.lines[0].locked


def test_no_reset_is_caught(tmp_path):
    _, words = prbs_words(16)
    with pytest.raises(RtlError, match="unknown output"):
        run_rxpath(words, tmp_path, reset_cycles=0)


# ----------------------------------------------------------------------------
# Receiver logic reset
# ----------------------------------------------------------------------------

def test_logic_reset_bench(tmp_path):
    # Known outputs after a short reset, register reset values, the generator
    # locking the checker, and an unknown output caught without a reset
    case = logic_bench.Case("reset", "reset", kind="reset")
    checks = logic_bench.reset_checks(case, tmp_path)
    assert [(name, passed) for name, passed, _ in checks] == [
        ("reset.known_outputs", True), ("reset.catches_unknown", True)]
