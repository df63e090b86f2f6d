# ============================================================================
# test_ami.py    Known answers of the C++ AMI model and its eye
# ============================================================================

import ctypes
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from godar import ami

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ami"
STEP = ami.STEP
UI = ami.UI


@pytest.fixture(scope="module")
def library():
    built = subprocess.run(["make", "-s", "ami"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return ami.LIBRARY


def plain_fields(boosted=None):
    """Flat CTLE at every code, a linear DC curve of unit gain and ideal
    slicers; boosted maps a code to its own taps."""
    records = np.zeros((16, 80))
    records[:, 0] = 1.0
    for code, taps in (boosted or {}).items():
        records[code, :len(taps)] = taps
    return {
        "step": STEP, "ctle_start": 0, "ctle": records,
        "dc_pad": np.array([-1.0, 1.0]), "dc_out": np.array([-1.0, 1.0]), "dc_gain": 1.0,
        "dac_volts": np.linspace(-0.254, 0.254, 128), "codes": [40, 64, 88, 88, 40, 64, 88, 40],
        "sampling_times": np.array([0.0]), "sampling_taps": np.array([1.0]),
        "decision_delay": 0.0, "clock_skew": 0.0, "noise_rms": 0.0, "offsets": np.zeros(8),
    }


def data_file(tmp_path, fields, name="data.txt"):
    return ami.write_data(tmp_path / name, fields, ["test data"])


def direct_init(library, text, impulse=None):
    """AMI_Init called without pyibis-ami: (return value, message)."""
    lib = ctypes.CDLL(str(library))
    lib.AMI_Init.restype = ctypes.c_long
    lib.AMI_Close.argtypes = [ctypes.c_void_p]
    impulse = np.zeros(256) if impulse is None else impulse
    row = (ctypes.c_double * len(impulse))(*impulse)
    out, message, handle = ctypes.c_char_p(), ctypes.c_char_p(), ctypes.c_void_p()
    code = lib.AMI_Init(row, ctypes.c_long(len(impulse)), ctypes.c_long(0), ctypes.c_double(STEP),
                        ctypes.c_double(UI), ctypes.c_char_p(text.encode()), ctypes.byref(out),
                        ctypes.byref(handle), ctypes.byref(message))
    text = (message.value or b"").decode()
    if handle.value:
        lib.AMI_Close(handle)
    return code, text


# ----------------------------------------------------------------------------
# Filter known answers
# ----------------------------------------------------------------------------

def test_flat_ctle_passes_an_impulse_unchanged(library, tmp_path):
    path = data_file(tmp_path, plain_fields())
    impulse = np.zeros(2048)
    impulse[100:140] = np.hanning(40) * 2e9
    model = ami.load(library)
    out = ami.initialize(model, ami.parameters(3, path, 0.0), impulse)
    assert out == pytest.approx(impulse, abs=1e-3)


def test_boost_raises_a_tone_by_the_data_gain(library, tmp_path):
    # 2 less the input one period of 2 GHz back: gain 1 at DC and 3 at 1 GHz
    taps = np.zeros(65)
    taps[0], taps[64] = 2.0, -1.0
    path = data_file(tmp_path, plain_fields({9: taps}))
    frequency = 1e9
    time = np.arange(64 * 64) * STEP
    tone = 0.01 * np.sin(2 * np.pi * frequency * time)
    omega = 2 * np.pi * frequency * STEP
    expected = abs(np.sum(taps * np.exp(-1j * omega * np.arange(taps.size))))
    assert expected == pytest.approx(3.0)
    gains = {}
    for code in (0, 9):
        model = ami.load(library)
        ami.initialize(model, ami.parameters(code, path, 0.0), np.zeros(512))
        out, _ = ami.get_wave(model, tone)
        settled = out[1024:]
        basis = np.column_stack([np.sin(2 * np.pi * frequency * time[1024:]),
                                 np.cos(2 * np.pi * frequency * time[1024:])])
        fit, *_ = np.linalg.lstsq(basis, settled, rcond=None)
        gains[code] = np.hypot(*fit) / 0.01
    assert gains[0] == pytest.approx(1.0, rel=1e-3)
    assert gains[9] == pytest.approx(expected, rel=1e-3)


def test_dc_curve_compresses_the_waveform_and_scales_the_impulse(library, tmp_path):
    fields = plain_fields()
    fields["dc_pad"] = np.array([-1.0, -0.1, 0.1, 1.0])
    fields["dc_out"] = np.array([-0.4, -0.1, 0.1, 0.4])
    path = data_file(tmp_path, fields)
    impulse = np.zeros(1024)
    impulse[200:264] = 0.4 / (64 * STEP)
    model = ami.load(library)
    out = ami.initialize(model, ami.parameters(0, path, 0.0), impulse)
    assert out == pytest.approx(0.5 * impulse, rel=1e-9)
    wave, _ = ami.get_wave(model, np.concatenate([np.full(640, 0.4), np.full(640, 0.05), np.full(640, -0.7)]))
    assert wave[[600, 1200, 1900]] == pytest.approx([0.2, 0.05, -0.3], abs=1e-12)


def test_waveform_does_not_depend_on_the_block_size(library, tmp_path):
    taps = np.zeros(65)
    taps[0], taps[64] = 2.0, -1.0
    path = data_file(tmp_path, plain_fields({9: taps}))
    wave = 0.1 * np.sin(np.arange(64 * 64) * 0.01) ** 3
    outputs = []
    for bits in (64, 5):
        model = ami.load(library)
        ami.initialize(model, ami.parameters(9, path, 0.0), np.zeros(512))
        out, _, _ = model.getWave(wave, bits_per_call=bits)
        outputs.append(out)
    assert outputs[1] == pytest.approx(outputs[0], abs=1e-12)


def test_clock_times_follow_the_phase_and_decision_delay(library, tmp_path):
    fields = plain_fields()
    fields["decision_delay"] = 100e-12
    path = data_file(tmp_path, fields)
    model = ami.load(library)
    ami.initialize(model, ami.parameters(0, path, 300e-12), np.zeros(512))
    _, clocks = ami.get_wave(model, np.zeros(64 * 40))
    assert clocks[0] == pytest.approx(300e-12 + 100e-12 - UI / 2, abs=1e-15)
    assert np.diff(clocks) == pytest.approx(UI, abs=1e-15)


# ----------------------------------------------------------------------------
# Eye reader
# ----------------------------------------------------------------------------

def constructed(symbols, bumps, step=1.0, ui=8.0):
    """Waveform holding each symbol's level for a UI, with bumps {symbol
    index: volts}, and clock times that read the middle of each UI."""
    values = np.array([-0.3, -0.1, 0.1, 0.3])[symbols]
    for index, bump in bumps.items():
        values[index] += bump
    wave = np.repeat(values, int(ui / step))
    clocks = np.arange(len(symbols)) * ui + ui / 2 - ui / 2
    return wave, clocks


def test_eye_reader_gives_the_known_height():
    symbols = np.array([0, 1, 2, 3] * 8)
    wave, clocks = constructed(symbols, {4: 0.02})
    openings = ami.eye_openings(wave, 1.0, clocks, symbols, ui=8.0, skip=0)
    assert openings == pytest.approx([0.18, 0.2, 0.2])


@pytest.mark.parametrize("bumps, smallest, eye", [({4: 0.02, 7: -0.05}, 0.15, 2),
                                                  ({4: 0.05, 7: -0.02}, 0.15, 0)])
def test_eye_reader_takes_the_smallest_eye(bumps, smallest, eye):
    symbols = np.array([0, 1, 2, 3] * 8)
    wave, clocks = constructed(symbols, bumps)
    openings = ami.eye_openings(wave, 1.0, clocks, symbols, ui=8.0, skip=0)
    assert min(openings) == pytest.approx(smallest)
    assert int(np.argmin(openings)) == eye


def test_eye_reader_refuses_missing_clock_times():
    symbols = np.array([0, 1, 2, 3] * 8)
    wave, clocks = constructed(symbols, {})
    with pytest.raises(ami.AmiError, match="cover"):
        ami.eye_openings(wave, 1.0, clocks[:10], symbols, ui=8.0, skip=0)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_garbled_parameter_string_fails(library, tmp_path):
    path = data_file(tmp_path, plain_fields())
    code, message = direct_init(library, f'(godar_rx (boost 4)(data_file "{path}"')
    assert code == 0
    assert "garbled parameter string" in message


@pytest.mark.parametrize("boost", [16, -1])
def test_boost_code_out_of_range_fails(library, tmp_path, boost):
    path = data_file(tmp_path, plain_fields())
    text = f'(godar_rx (boost {boost})(data_file "{path}")(clock_phase 0))'
    code, message = direct_init(library, text)
    assert code == 0
    assert f"boost code {boost} is outside 0 to 15" in message
    model = ami.load(library)
    with pytest.raises(ami.AmiError, match="outside 0 to 15"):
        ami.initialize(model, ami.parameters(boost, path, 0.0), np.zeros(256))


def test_missing_data_file_fails(library, tmp_path):
    code, message = direct_init(library, f'(godar_rx (boost 4)(data_file "{tmp_path / "none.txt"}")'
                                         '(clock_phase 0))')
    assert code == 0
    assert "cannot open data file" in message


def test_garbled_data_file_fails(library):
    text = f'(godar_rx (boost 4)(data_file "{CASES / "garbled_data.txt"}")(clock_phase 0))'
    code, message = direct_init(library, text)
    assert code == 0
    assert "'one' in dc_gain is not a number" in message


def test_data_file_without_a_record_fails(library, tmp_path):
    path = data_file(tmp_path, plain_fields())
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ctle 7 ")))
    code, message = direct_init(library, f'(godar_rx (boost 4)(data_file "{path}")(clock_phase 0))')
    assert code == 0
    assert "no ctle record for boost code 7" in message


def test_good_parameters_pass(library, tmp_path):
    path = data_file(tmp_path, plain_fields())
    code, message = direct_init(library, ami.parameter_string(ami.parameters(15, path, 0.0)))
    assert code == 1
    assert message.startswith("godar_rx: boost code 15")


# ----------------------------------------------------------------------------
# Level tracking
# ----------------------------------------------------------------------------

def tracked_levels(text, phase):
    found = re.search(rf"\(levels_phase{phase} ([^)]*)\)", text)
    assert found, text
    return np.array([float(word) for word in found.group(1).split()]) * 1e-3


def test_levels_start_on_the_trained_thresholds_and_track_down(library, tmp_path):
    fields = plain_fields()
    path = data_file(tmp_path, fields)
    model = ami.load(library)
    ami.initialize(model, ami.parameters(0, path, 0.0), np.zeros(512))
    start = tracked_levels(model.ami_params_out, 0)
    thresholds = fields["dac_volts"][[40, 64, 88]]
    assert (start[:-1] + start[1:]) / 2 == pytest.approx(thresholds, abs=1e-6)

    # 64 decisions a phase, the first 32 blanked, each 1/16 code down
    ami.get_wave(model, np.full(128 * 64, -0.2))
    step = (fields["dac_volts"][-1] - fields["dac_volts"][0]) / 127
    for phase in (0, 180):
        moved = tracked_levels(model.ami_params_out, phase)
        assert moved[0] == pytest.approx(start[0] - 32 * step / 16, abs=1e-6)
        assert moved[1:] == pytest.approx(start[1:], abs=1e-6)


# ----------------------------------------------------------------------------
# Shipped files
# ----------------------------------------------------------------------------

def shipped_defaults():
    from pyibisami.ami.parser import parse_ami_file_contents
    errors, _, root, _, reserved, specific = parse_ami_file_contents((ROOT / "ami" / "godar_rx.ami").read_text())
    assert not errors
    assert root == ami.ROOT_NAME
    assert reserved["Init_Returns_Impulse"].pvalue and reserved["GetWave_Exists"].pvalue
    return {name: parameter.pvalue for name, parameter in specific.items()}


@pytest.mark.parametrize("corner", ["tt_27C_1v80", "ss_100C_1v71", "ff_0C_1v89"])
def test_shipped_data_load_with_the_default_parameters(library, corner):
    values = shipped_defaults()
    assert 0 <= values["boost"] <= 15
    path = ROOT / "ami" / "data" / f"{corner}.txt"
    assert path.read_text().startswith("# Generated by godar/ami.py")
    values["data_file"] = str(path)
    values["clock_phase"] = round(values["clock_phase"], 4)
    code, message = direct_init(library, ami.parameter_string(values))
    assert code == 1, message
