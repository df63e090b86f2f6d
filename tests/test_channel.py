# ============================================================================
# test_channel.py    Channel model, ladder fit and ngspice agreement
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from godar import channel as model
from godar.channel import Channel

ROOT    = Path(__file__).resolve().parents[1]
SUBCKT  = ROOT / "spice" / "channel.sp"

UI      = 500e-12
RISE    = 80e-12       # 10-90 %
RAMP    = RISE / 0.8   # 0-100 %, the PULSE edge in ngspice
STOP    = 12e-9


@pytest.fixture(scope="module")
def product():
    return Channel()


# ----------------------------------------------------------------------------
# Loss and fit
# ----------------------------------------------------------------------------

def test_loss_at_1ghz(product):
    assert -product.sdd21_db(1e9)[0] == pytest.approx(7.0, abs=0.3)
    assert -product.sdd21_db(1e9, exact=True)[0] == pytest.approx(7.0, abs=0.3)


def test_ladder_matches_line_to_3ghz(product):
    freqs = np.logspace(7, math.log10(3e9), 200)
    error = product.sdd21_db(freqs) - product.sdd21_db(freqs, exact=True)
    assert np.max(np.abs(error)) < 0.5


def test_network_is_the_ladder(product):
    freqs = np.array([0.5e9, 1e9, 2e9])
    network = product.network(freqs)
    assert network.z0[0, 0] == pytest.approx(50.0)
    assert 20 * np.log10(np.abs(network.s[:, 1, 0])) == pytest.approx(product.sdd21_db(freqs), abs=1e-9)
    assert np.abs(network.s[:, 0, 1]) == pytest.approx(np.abs(network.s[:, 1, 0]), rel=1e-9)


# ----------------------------------------------------------------------------
# Known answers: scale, slope, sign, delay
# ----------------------------------------------------------------------------

def test_twice_the_length_twice_the_loss(product):
    longer = Channel(length=2 * product.length)
    for freq in (1e9, 2e9):
        ratio = longer.sdd21_db(freq, exact=True)[0] / product.sdd21_db(freq, exact=True)[0]
        assert ratio == pytest.approx(2.0, abs=0.05)
        ratio = longer.sdd21_db(freq)[0] / product.sdd21_db(freq)[0]
        assert ratio == pytest.approx(2.0, abs=0.05)


def test_loss_slope_between_skin_and_dielectric(product):
    loss = -product.sdd21_db([1e9, 2e9, 4e9])
    assert np.all(loss > 0)
    assert math.sqrt(2) < loss[1] / loss[0] < 1.6
    assert math.sqrt(2) < loss[2] / loss[1] < 1.6


def test_dc_gain_is_the_resistive_divider(product):
    expected = 20 * math.log10(100 / (100 + product.r_dc * product.length))
    assert product.sdd21_db(0.0)[0] == pytest.approx(expected, abs=1e-6)


def test_delay_per_mm(product):
    per_mm = product.group_delay(1e9) / (product.length * 1e3)
    assert 6e-12 < per_mm < 7e-12
    assert product.group_delay(1e9, exact=False) == pytest.approx(product.group_delay(1e9), abs=10e-12)


def test_near_lossless_pulse_is_the_source_pulse():
    line = Channel(r_dc=0.0, r_skin=1e-3, loss_tangent=1e-5)
    time, volts = line.pulse_response(UI, 1e-12, 8, RISE)
    top = (time > line.lossless_delay + RAMP + 20e-12) & (time < line.lossless_delay + UI - 20e-12)
    assert volts[top] == pytest.approx(1.0, abs=0.01)
    crossing = time[np.argmax(volts > 0.5)]
    assert crossing == pytest.approx(line.lossless_delay + RAMP / 2, abs=3e-12)
    assert np.min(volts) > -0.01


def test_pulse_area_is_the_dc_gain(product):
    time, volts = product.pulse_response(UI, 5e-12, 400, RISE)
    area = np.sum(volts) * (time[1] - time[0])
    dc = 100 / (100 + product.r_dc * product.length)
    assert area / UI == pytest.approx(dc, rel=0.01)


# ----------------------------------------------------------------------------
# ngspice against the FFT of the same ladder
# ----------------------------------------------------------------------------

def run_pulse(workdir):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = f"""channel pulse against FFT
.include {SUBCKT}
vp sp 0 pulse(0 1 0 {RAMP} {RAMP} {UI - RAMP} 1)
vn sn 0 pulse(0 -1 0 {RAMP} {RAMP} {UI - RAMP} 1)
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn channel
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
tran 1p {STOP} 0 2p
wrdata pulse.txt v(outp,outn)
.endc
.end
"""
    (workdir / "pulse.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=workdir, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(workdir / "pulse.txt")
    return data[:, 0], data[:, 1]


def test_ngspice_pulse_matches_fft(product, tmp_path):
    spice_time, spice_volts = run_pulse(tmp_path)
    time, volts = product.pulse_response(UI, 1e-12, round(STOP / UI), RISE)
    spice_on_grid = np.interp(time, spice_time, spice_volts)

    peak = np.max(volts)
    assert peak > 0.3
    assert np.max(spice_volts) == pytest.approx(peak, rel=0.03)
    assert spice_time[np.argmax(spice_volts)] == pytest.approx(time[np.argmax(volts)], abs=10e-12)
    rms = math.sqrt(np.mean((spice_on_grid - volts) ** 2))
    assert rms < 0.02 * peak


def elements(text):
    body = text.split(".subckt channel_line")[1].split(".ends")[0]
    rows = [line.split() for line in body.splitlines()[1:] if line and not line.startswith("*")]
    return rows


def test_committed_subckt_is_current(product):
    text = SUBCKT.read_text()
    assert text.startswith("* Generated by godar/channel.py")
    assert re.search(r"^\.subckt channel inp inn outp outn$", text, re.M)
    committed = elements(text)
    fresh = elements(product.spice_subckt())
    assert len(committed) == product.element_count() < 400
    for old, new in zip(committed, fresh):
        assert old[:-1] == new[:-1]
        if old[0].startswith("t"):
            assert old[-1] == new[-1]
        else:
            assert float(old[-1]) == pytest.approx(float(new[-1]), rel=1e-3)


def test_command_line_writes_both(tmp_path):
    spice = tmp_path / "channel.sp"
    plot = tmp_path / "loss.png"
    assert model.main(["--spice", str(spice), "--plot", str(plot)]) == 0
    assert spice.read_text() == Channel().spice_subckt()
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    {"length": -0.25},
    {"length": 0.0},
    {"length": float("nan")},
    {"length": "25cm"},
    {"impedance": 0.0},
    {"r_skin": -1.0},
    {"r_dc": -1.0},
    {"loss_tangent": 0.5},
    {"sections": 7},
    {"sections": 0},
    {"skin_branches": 2.5},
])
def test_bad_channel_raises(arguments):
    with pytest.raises(ValueError):
        Channel(**arguments)


@pytest.mark.parametrize("arguments", [
    (0.0, 1e-12, 8, RISE),
    (UI, -1e-12, 8, RISE),
    (UI, 1e-12, 0, RISE),
    (UI, 1e-12, 8.5, RISE),
    (UI, 1e-12, 8, UI),
    (UI, 1e-12, 8, -RISE),
    (UI, UI, 8, RISE),
])
def test_bad_pulse_raises(product, arguments):
    with pytest.raises(ValueError):
        product.pulse_response(*arguments)


def test_bad_frequencies_raise(product):
    with pytest.raises(ValueError):
        product.sdd21_db([1e9, -1e9])
    with pytest.raises(ValueError):
        product.network([float("nan")])


@pytest.mark.parametrize("argv", [[], ["--bogus"], ["--spice"], ["--length", "0.5"]])
def test_bad_command_line_exits(argv):
    with pytest.raises(SystemExit) as raised:
        model.main(argv)
    assert raised.value.code != 0


def test_unwritable_output_fails(tmp_path):
    with pytest.raises(OSError):
        model.main(["--spice", str(tmp_path / "missing" / "channel.sp")])
