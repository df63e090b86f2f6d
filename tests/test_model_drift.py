# ============================================================================
# test_model_drift.py    Drift stimulus and threshold error
# ============================================================================

import dataclasses

import numpy as np
import pytest

from godar import closedloop
from godar.channel import Channel
from godar.model import corner, drift


@dataclasses.dataclass
class Training:
    state: str
    trained_symbol: int
    trace_symbol: np.ndarray
    trace_codes: np.ndarray


def flat_ramp(symbols=64, every=8, offset=0.0, step=4e-3, start=0):
    rows = symbols // every
    table = drift.SlicerTable(every=every, offset=np.full((rows, 8), offset), step=np.full((rows, 8), step),
                              curvature=np.zeros((rows, 8)))
    stimulus = drift.Stimulus(symbols=np.zeros(symbols, int), signal=np.zeros(symbols), noise=np.zeros(symbols),
                              slicers=table, boost=7)
    midpoints = np.tile([-0.12, 0.0, 0.12], (symbols, 1))
    return drift.Ramp(stimulus=stimulus, temps=np.zeros(symbols), vdds=np.zeros(symbols), midpoints=midpoints,
                      start=start)


def codes_for(volts, step=4e-3):
    return np.round(np.asarray(volts) / step + closedloop.DAC_CENTRE)


def test_drift_error_of_exact_codes_is_half_a_step():
    ramp = flat_ramp()
    codes = np.tile(np.concatenate([codes_for([-0.12, 0.0, 0.12, 0.2])] * 2), (8, 1))
    training = Training("MISSION", 0, np.arange(8) * 8, codes)
    assert drift.drift_error(ramp, training) == pytest.approx(2e-3, abs=1e-9)


def test_drift_error_takes_the_worst_slicer_in_either_order():
    ramp = flat_ramp()
    base = np.concatenate([codes_for([-0.12, 0.0, 0.12, 0.2])] * 2)
    for slicer in (0, 6):
        codes = np.tile(base, (8, 1))
        codes[5, slicer] += 3
        training = Training("MISSION", 0, np.arange(8) * 8, codes)
        assert drift.drift_error(ramp, training) == pytest.approx(2e-3 + 12e-3, abs=1e-9)


def test_error_slicers_and_rows_before_the_ramp_do_not_count():
    ramp = flat_ramp(start=24)
    codes = np.tile(np.concatenate([codes_for([-0.12, 0.0, 0.12, 0.2])] * 2), (8, 1))
    codes[:, 3] = 0
    codes[:3, 1] = 0
    training = Training("MISSION", 16, np.arange(8) * 8, codes)
    assert drift.drift_error(ramp, training) == pytest.approx(2e-3, abs=1e-9)


def test_an_offset_moves_the_error_by_its_size():
    ramp = flat_ramp(offset=5e-3)
    codes = np.tile(np.concatenate([codes_for([-0.12, 0.0, 0.12, 0.2])] * 2), (8, 1))
    training = Training("MISSION", 0, np.arange(8) * 8, codes)
    assert drift.drift_error(ramp, training) == pytest.approx(7e-3, abs=1e-9)


def test_training_that_never_finished_or_a_garbled_trace_fails():
    ramp = flat_ramp()
    codes = np.full((8, 8), 63)
    with pytest.raises(drift.DriftError):
        drift.drift_error(ramp, Training("FAIL", -1, np.arange(8) * 8, codes))
    with pytest.raises(drift.DriftError):
        drift.drift_error(ramp, Training("MISSION", 0, np.arange(8) * 80, codes))
    with pytest.raises(drift.DriftError):
        drift.drift_error(flat_ramp(start=16), Training("MISSION", 24, np.arange(8) * 8, codes))


def test_ramp_holds_then_moves_linearly():
    temps, vdds = drift.ramp((100.0, 1.71), train_symbols=10, ramp_symbols=100)
    assert temps[:11] == pytest.approx(np.full(11, 27.0))
    assert temps[60] == pytest.approx(27 + 0.5 * 73)
    assert vdds[-1] == pytest.approx(1.71 + 0.09 / 100)
    assert temps.shape == (110,)


def test_grid_weights_are_bilinear_and_refuse_to_extrapolate():
    temps, vdds = np.array([0.0, 27.0, 100.0]), np.array([1.71, 1.80, 1.89])
    weights = corner.grid_weights(temps, vdds, 63.5, 1.755)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[1, 0] == pytest.approx(0.25)
    assert weights[2, 1] == pytest.approx(0.25)
    values = np.arange(9.0).reshape(3, 3)
    assert corner.interpolate(values, corner.grid_weights(temps, vdds, 100.0, 1.89)) == pytest.approx(8.0)
    with pytest.raises(corner.ModelError):
        corner.grid_weights(temps, vdds, 101.0, 1.8)


def test_slicer_table_interpolates_the_grid():
    shape = (3, 3, 8)
    grid = type("Grid", (), {})()
    grid.temps, grid.vdds = np.array([0.0, 27.0, 100.0]), np.array([1.71, 1.80, 1.89])
    grid.offset = np.zeros(shape)
    grid.offset[2, 0] = 0.01
    grid.step = np.full(shape, 4e-3)
    grid.curvature = np.zeros(shape)
    grid.trim_shift = np.arange(8) * 1e-3
    temps, vdds = drift.ramp((100.0, 1.71), train_symbols=16, ramp_symbols=64)
    table = drift.slicer_table(grid, temps, vdds, every=16)
    assert table.offset.shape == (5, 8)
    assert table.trim_shift[3] == pytest.approx(np.arange(8) * 1e-3)
    assert table.offset[0] == pytest.approx(np.zeros(8))
    assert table.offset[-1, 0] == pytest.approx(0.01 * (48 / 64) ** 2, rel=1e-6)


def test_plane_fill_is_exact_on_a_plane_and_through_its_points():
    from godar.model import blocks
    values = [2 + 0.1 * temp - 3 * vdd for temp, vdd in blocks.DIAGONAL]
    grid = blocks.plane_fill(values)
    expected = 2 + 0.1 * blocks.TEMPS[:, None] - 3 * blocks.VDDS[None, :]
    assert grid == pytest.approx(expected)
    bent = blocks.plane_fill([[1.0, 5.0], [2.0, 6.0], [4.0, 7.0]])
    assert bent.shape == (3, 3, 2)
    assert bent[0, 2, 0] == pytest.approx(1.0)
    assert bent[2, 0, 1] == pytest.approx(7.0)


# ----------------------------------------------------------------------------
# Stimulus from a synthetic front end
# ----------------------------------------------------------------------------

def synthetic_model(slope=2e-3, channel=None):
    """Front end with a flat gain of 0.5 that rises by slope a degree."""
    from godar.model import blocks
    freqs = np.logspace(6, np.log10(40e9), 93)
    gain = 0.5 * (1 + slope * (blocks.TEMPS - 27.0))
    ctle = np.ones((3, 3, 16, freqs.size), complex) * gain[:, None, None, None]
    drives = blocks.dc_drives()
    dc = np.zeros((3, 3, 5, drives.size))
    for i in range(3):
        dc[i, :, 0] = drives
        dc[i, :, 3] = drives / 2
        dc[i, :, 1] = gain[i] * drives / 2
        dc[i, :, 2] = 1.5
        dc[i, :, 4] = 1.1
    front = {"freqs": freqs, "ctle": ctle, "z_in": np.full(ctle.shape, 100.0 + 0j), "dc": dc,
             "trim_cm": np.full((3, 3), 1.5)}
    dac = {"volts": np.tile((np.arange(128) - 63.5) * 4e-3, (3, 3, 1)), "cm": np.zeros((3, 3, 128))}
    clock = {"arrival": np.full((3, 3, 2), [0.25e-9, 0.75e-9]), "distortion": np.zeros((3, 3, 2)),
             "skew": np.zeros((3, 3))}
    data = blocks.BlockData(blocks.TEMPS.copy(), blocks.VDDS.copy(), front, dac, clock)
    return corner.CornerModel(data, 27.0, 1.8, channel)


def test_stimulus_levels_drift_with_the_front_end_gain():
    model = synthetic_model()
    time, volts = model.pulse_response(27.0, 1.8, 5)
    instant = time[int(np.argmax(volts))]
    grid = drift.ideal_slicers(model)
    ramp = drift.build_ramp(model, grid, 5, instant, (100.0, 1.71), train_symbols=8192, ramp_symbols=16384,
                            every=4096)
    stimulus = ramp.stimulus
    assert stimulus.symbols.shape == stimulus.signal.shape == stimulus.noise.shape == (24576,)
    assert stimulus.slicers.offset.shape == (6, 8)
    assert np.std(stimulus.noise) == pytest.approx(2e-3, rel=0.05)
    start, end = ramp.midpoints[0], ramp.midpoints[-1]
    assert end[2] / start[2] == pytest.approx(1 + 2e-3 * 73, rel=0.01)
    assert abs(start[1]) < 2e-3 and start[0] == pytest.approx(-start[2], rel=0.02)
    # outer symbols sit near three times the upper midpoint over two
    outer = stimulus.signal[:8192][stimulus.symbols[:8192] == 3].mean()
    assert outer == pytest.approx(1.5 * start[2], rel=0.02)
    assert stimulus.slicers.step[0] == pytest.approx(np.full(8, 4e-3))
    again = drift.build_ramp(model, grid, 5, instant, (100.0, 1.71), train_symbols=8192, ramp_symbols=16384,
                             every=4096)
    assert np.array_equal(again.stimulus.noise, stimulus.noise)


def test_transmit_delay_and_instant_agree():
    model = synthetic_model(channel=Channel(length=0.03))
    setting = model.best_setting()
    assert model.instant_for(setting.transmit_delay) == pytest.approx(setting.instant, abs=1e-15)
    assert 0 <= setting.transmit_delay < 500e-12
    assert model.instant_for(setting.transmit_delay + 10e-12) == pytest.approx(setting.instant - 10e-12, abs=1e-15)
    assert model.jitter_free_window() > 0.3


def test_boost_of_a_known_zero_and_of_a_flat_transfer():
    from godar.model import bench
    model = synthetic_model()
    assert bench.boost_db(model, 27.0, 1.8, 15) == pytest.approx(0.0, abs=1e-9)
    freqs = model.data.front["freqs"]
    model.data.front["ctle"][:, :, 15] = (1 + 1j * freqs / 1e9)[None, None, :]
    assert bench.boost_db(model, 27.0, 1.8, 15) == pytest.approx(20 * np.log10(np.sqrt(2)), abs=0.01)
    assert bench.grid_name(100.0, 1.71) == "100c_171"
