# ============================================================================
# test_closedloop.py    Closed-loop RTL bench against known answers
# ============================================================================

import numpy as np
import pytest

from godar import closedloop, logic_bench
from godar.closedloop import ClosedLoopError, SlicerTable, Stimulus, parse_output
from godar.prbs import pam4_symbols

EVERY    = 4096
SYMBOLS  = 24 * EVERY
ZERO     = np.array([60, 66, 58, 70, 63, 55, 68, 61])   # code of zero threshold, slicer j
STEP     = 4e-3
OUTER    = 0.18
FAST     = {"wait_cm": 100, "settle": 64}


def known_stimulus(symbols=SYMBOLS, outer=OUTER):
    """Ideal slicers and a PAM4 stream without ISI, 2 mV rms of noise.

    Every slicer is exactly at zero at its ZERO code, so trim must find it, and
    the levels of +-180 and +-60 mV put the data thresholds at ZERO + (-30, 0, 30).
    """
    rng = np.random.default_rng(3)
    levels = np.resize(np.array(pam4_symbols(127)), symbols)
    rows = symbols // EVERY
    offset = np.tile(-STEP * (ZERO - 63.5), (rows, 1))
    table = SlicerTable(EVERY, offset, np.full((rows, 8), STEP), np.zeros((rows, 8)))
    signal = outer * (2 * levels - 3) / 3
    return Stimulus(levels, signal, rng.normal(0, 2e-3, symbols), table, boost=11)


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    return closedloop.simulate(known_stimulus(), folder, FAST), folder


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_trains_to_known_codes(known_run):
    result, _ = known_run
    training = result.training
    assert training.state == "MISSION"
    assert not any(training.flags.values())
    assert 0 < training.trained_symbol < SYMBOLS
    for phase in range(2):
        data = training.codes[phase, :3] - ZERO[4 * phase:4 * phase + 3]
        assert data.tolist() == [-30, 0, 30]
        # error slicer on a level or 8 mV beside a midpoint
        error = training.codes[phase, 3] - ZERO[4 * phase + 3]
        places = (-45, -15, 15, 45, -32, -28, -2, 2, 28, 32)
        assert min(abs(error - place) for place in places) <= 1


def test_trace_follows_the_sequence(known_run):
    result, _ = known_run
    training = result.training
    assert training.trace_symbol.tolist() == list(range(0, SYMBOLS, EVERY))
    assert training.trace_codes.shape == (SYMBOLS // EVERY, 8)
    states = training.trace_state
    assert states[0] in ("RESET", "WAIT_CM")
    assert states.index("TRIM") < states.index("MISSION")
    assert training.trace_codes[0].tolist() == [0] * 8
    assert result.trace_errors[-1] == 0
    mission = [k for k, state in enumerate(states) if state == "MISSION"]
    assert result.trace_errors[mission].sum() == 0


def test_ctle_off_leaves_noise_only(known_run):
    # In TRIM every decision is noise against a threshold near zero, so about
    # half of the symbols are decided wrongly whatever was sent
    result, _ = known_run
    states = result.training.trace_state
    trim = [k for k in range(len(states) - 1) if states[k] == states[k + 1] == "TRIM"]
    assert len(trim) >= 2
    assert all(result.trace_errors[k] > EVERY // 3 for k in trim)


def test_smaller_swing_moves_the_codes(tmp_path):
    # 150 mV outer level: midpoints at +-100 mV, 25 codes
    result = closedloop.simulate(known_stimulus(outer=0.15), tmp_path, FAST)
    for phase in range(2):
        data = result.training.codes[phase, :3] - ZERO[4 * phase:4 * phase + 3]
        assert data.tolist() == [-25, 0, 25]


def test_rows_need_not_fill_whole_words(tmp_path):
    stimulus = known_stimulus()
    rows = -(-SYMBOLS // 3000)
    table = stimulus.slicers
    stimulus.slicers = SlicerTable(3000, np.resize(table.offset, (rows, 8)), np.resize(table.step, (rows, 8)),
                                   np.resize(table.curvature, (rows, 8)))
    result = closedloop.simulate(stimulus, tmp_path, FAST)
    assert result.training.trace_symbol.tolist() == list(range(0, SYMBOLS, 3000))
    assert (result.training.codes[:, :3] - ZERO.reshape(2, 4)[:, :3]).tolist() == [[-30, 0, 30]] * 2


# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

def test_garbled_stimulus_line_fails(tmp_path):
    closedloop.write_inputs(known_stimulus(), tmp_path, FAST)
    path = tmp_path / "stimulus.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = "2 0.06 nothing\n"
    path.write_text("".join(lines))
    with pytest.raises(ClosedLoopError, match="line 501"):
        closedloop.execute(tmp_path, EVERY, SYMBOLS)


def test_short_stimulus_fails(tmp_path):
    closedloop.write_inputs(known_stimulus(), tmp_path, FAST)
    path = tmp_path / "stimulus.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-8]))
    with pytest.raises(ClosedLoopError, match="expected 'level signal noise'"):
        closedloop.execute(tmp_path, EVERY, SYMBOLS)


def test_missing_slicer_table_fails(tmp_path):
    closedloop.write_inputs(known_stimulus(), tmp_path, FAST)
    (tmp_path / "slicers.txt").unlink()
    with pytest.raises(ClosedLoopError, match="cannot read slicer table"):
        closedloop.execute(tmp_path, EVERY, SYMBOLS)


def test_bad_level_fails(tmp_path):
    stimulus = known_stimulus()
    stimulus.symbols = stimulus.symbols.copy()
    stimulus.symbols[7] = 4
    with pytest.raises(ClosedLoopError, match="levels 0..3"):
        closedloop.write_inputs(stimulus, tmp_path)


def test_nan_signal_fails(tmp_path):
    stimulus = known_stimulus()
    stimulus.signal = stimulus.signal.copy()
    stimulus.signal[9] = np.nan
    with pytest.raises(ClosedLoopError, match="finite"):
        closedloop.write_inputs(stimulus, tmp_path)


def test_short_slicer_table_fails(tmp_path):
    stimulus = known_stimulus()
    table = stimulus.slicers
    stimulus.slicers = SlicerTable(EVERY, table.offset[:-1], table.step[:-1], table.curvature[:-1])
    with pytest.raises(ClosedLoopError, match="SlicerTable rows"):
        closedloop.write_inputs(stimulus, tmp_path)


def test_unknown_register_fails(tmp_path):
    with pytest.raises(ClosedLoopError, match="register"):
        closedloop.write_inputs(known_stimulus(), tmp_path, {"status": 1})


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

GOOD = ("ROW 0 0 1 0 0 0 0 0 0 0 0 12\n"
        "ROW 1 8 5 33 64 94 20 35 63 93 99 0\n"
        "FINAL 5 0 11 8 33 64 94 20 35 63 93 99\n"
        "END rows=2 symbols=16\n")


def test_parse_good_output():
    result = parse_output(GOOD, 8, 16)
    assert result.training.trace_state == ["WAIT_CM", "MISSION"]
    assert result.training.codes.tolist() == [[33, 64, 94, 20], [35, 63, 93, 99]]
    assert result.trace_errors.tolist() == [12, 0]
    assert result.training.trained_symbol == 8


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (GOOD.replace("END rows=2 symbols=16\n", ""), "END"),
    (GOOD.replace("END rows=2", "END rows=3"), "END reports"),
    (GOOD.replace("ROW 1 8 5 33", "ROW 1 8 5 x3"), "not understood"),
    (GOOD.replace("ROW 1 8 5 33", "ROW 1 9 5 33"), "out of order"),
    (GOOD.replace("ROW 1 8 5 33", "ROW 1 8 5 133"), "out of range"),
    (GOOD.replace("FINAL 5 0 11", "FINAL 9 0 11"), "FINAL line out of range"),
    (GOOD.replace("FINAL", "FINISH"), "FINAL"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(ClosedLoopError, match=message):
        parse_output(text, 8, 16)


# ----------------------------------------------------------------------------
# Logic bench measures
# ----------------------------------------------------------------------------

def test_level_means_per_phase_and_row():
    index = np.arange(32)
    levels = (index // 2) % 4
    signal = 0.1 * levels + 0.01 * (index % 2) + 0.5 * (index // 16)
    means = logic_bench.level_means(signal, levels, 16)
    for row in range(2):
        for phase in range(2):
            expected = 0.1 * np.arange(4) + 0.01 * phase + 0.5 * row
            assert np.allclose(means[row, phase], expected)


def test_thresholds_of_held_codes():
    table = SlicerTable(8, np.full((2, 8), 1e-3), np.full((2, 8), 4e-3), np.full((2, 8), 1e-6))
    held = closedloop.held_thresholds(table, np.array([1]), np.full((1, 8), 73.5))
    assert np.allclose(held, 1e-3 + 4e-2 + 1e-4)
    low = closedloop.held_thresholds(table, np.array([0]), np.full((1, 8), 53.5))
    assert np.allclose(low, 1e-3 - 4e-2 + 1e-4)


def test_ideal_symbol_error_rate():
    stimulus = known_stimulus(symbols=8 * 1000)
    stimulus.noise = np.zeros(stimulus.symbols.size)
    assert logic_bench.ideal_symbol_error_rate(stimulus) == 0
    stimulus.noise[:80] = np.where(stimulus.symbols[:80] >= 2, -0.1, 0.1)
    assert logic_bench.ideal_symbol_error_rate(stimulus) == pytest.approx(0.01)


def fake_run(shift_a, shift_b):
    """Known stimulus in MISSION with the codes of slicers 0 and 6 moved by whole codes."""
    stimulus = known_stimulus()
    rows = SYMBOLS // EVERY
    codes = np.tile(ZERO + np.array([-30, 0, 30, 45, -30, 0, 30, 45]), (rows, 1))
    codes[:, 0] += shift_a
    codes[:, 6] += shift_b
    training = closedloop.Training("MISSION", dict.fromkeys(closedloop.FLAGS, False), codes[-1].reshape(2, 4),
                                   np.arange(rows) * EVERY, codes, ["MISSION"] * rows, 0)
    return stimulus, closedloop.ClosedLoopRun(training, np.zeros(rows, dtype=int), 11)


@pytest.mark.parametrize("shifts", [(1, -2), (-2, 1)])
def test_threshold_check_takes_the_worst(shifts):
    case = logic_bench.Case("known", "known", expect={"settled_after": 0, "threshold_mv": 7.0})
    stimulus, result = fake_run(*shifts)
    checks = dict((name, (passed, detail)) for name, passed, detail in
                  logic_bench.closedloop_checks(case, stimulus, result))
    passed, detail = checks["known.thresholds"]
    assert not passed
    assert detail.startswith("threshold 8.")
    case.expect["threshold_mv"] = 9.0
    checks = logic_bench.closedloop_checks(case, stimulus, result)
    assert all(passed for _, passed, _ in checks)


def test_state_and_flag_checks():
    case = logic_bench.Case("known", "known", expect={"state": "FAIL", "flags_set": ["rail"], "never": "MISSION"})
    stimulus, result = fake_run(0, 0)
    failed = [name for name, passed, _ in logic_bench.closedloop_checks(case, stimulus, result) if not passed]
    assert failed == ["known.state", "known.flag_rail", "known.never_mission"]


def test_step_spread_sets_the_slicer_steps():
    rows = 2
    narrow = logic_bench.slicer_table(rows, 8, np.random.default_rng(5), step_spread=0.001)
    wide = logic_bench.slicer_table(rows, 8, np.random.default_rng(5), step_spread=0.03)
    spread_narrow = np.std(narrow.step[0]) / logic_bench.DAC_STEP
    spread_wide = np.std(wide.step[0]) / logic_bench.DAC_STEP
    assert spread_narrow < 0.002
    assert 0.01 < spread_wide < 0.06


def test_every_case_file_loads():
    paths = logic_bench.load_cases()
    assert len(paths) >= 9
    for path in paths:
        logic_bench.load_case(path)


@pytest.mark.parametrize("text, message", [
    ("about = 'x'\nsymbols = 'many'\n", "symbols"),
    ("about = 'x'\nspeed = 3\n", "unknown keys"),
    ("about = \n", "line"),
    ("about = 'x'\nsymbols = 400000\n[[segment]]\npattern = 'noise'\n", "segment"),
    ("symbols = 400000\n", "about"),
    ("about = 'x'\nsymbols = 400000\nstep_spread = -0.03\n[[segment]]\npattern = 'prbs7'\n", "step_spread"),
])
def test_garbled_case_fails(tmp_path, text, message):
    path = tmp_path / "broken.toml"
    path.write_text(text)
    with pytest.raises(logic_bench.CaseError, match=message):
        logic_bench.load_case(path)
