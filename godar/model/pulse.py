# ============================================================================
# pulse.py    Pulse response from transmitter to slicer inputs
# ============================================================================

import dataclasses
import functools

import numpy as np

from godar import tx
from godar.channel import Channel

UI          = tx.UI
STEP        = UI / 64          # s, time step of every pulse record
RECORD      = 2 ** 15          # samples, 512 UI
PRE_CURSORS = 2
CURSORS     = 128
OPEN_UNIT   = tx.OPEN_SWING / 2  # V open circuit for a symbol value of 1
SIDE_OHMS   = tx.SOURCE_OHMS
BOUNDARY    = tx.EDGE_10_90 / 0.8 / 2   # s from the start of an edge to the symbol boundary of godar.tx


def frequencies():
    """Frequencies of the pulse record, the DC bin moved to 1 kHz."""
    freqs = np.fft.rfftfreq(RECORD, STEP)
    freqs[0] = 1e3
    return freqs


# ----------------------------------------------------------------------------
# Transmitter and channel
# ----------------------------------------------------------------------------

def transmitter_spectrum(freqs, ui=UI, edge=tx.EDGE_10_90):
    """Spectrum of one symbol of unit value, open circuit differential, volts.

    The symbol is ui wide at 50 % with linear edges whose 10-90 % time is
    edge, and starts (its leading edge) at time zero.
    """
    ramp = edge / 0.8
    freqs = np.asarray(freqs, float)
    return (OPEN_UNIT * ui * np.sinc(freqs * ui) * np.sinc(freqs * ramp)
            * np.exp(-1j * np.pi * freqs * (ui + ramp)))


def pad_transfer(freqs, channel, pad_impedance):
    """Differential pad voltage over the open-circuit transmitter voltage.

    One line of the odd-mode pair carries half of each; pad_impedance is the
    differential load at the pad. The channel comes in as a scikit-rf network.
    """
    network = channel.network(freqs)
    a, b, c, d = (network.a[:, 0, 0], network.a[:, 0, 1], network.a[:, 1, 0], network.a[:, 1, 1])
    load = np.asarray(pad_impedance) / 2
    return load / (a * load + b + SIDE_OHMS * (c * load + d))


def pulse_from_spectrum(spectrum):
    """Time record of a one-sided spectrum sampled on frequencies()."""
    volts = np.fft.irfft(np.asarray(spectrum) / STEP, RECORD)
    return np.arange(RECORD) * STEP, volts


# ----------------------------------------------------------------------------
# CTLE equations
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class CtleEquations:
    """Source-degenerated pair with a switched capacitor bank between sources.

    H = gm R_L / (1 + gm Z_S / 2) / (1 + s R_L C_L), Z_S = R_S || C_S(code),
    so the zero sits at 1 / (R_S C_S), the degeneration pole at
    (1 + gm R_S / 2) / (R_S C_S) and the DC gain tends to 2 R_L / R_S.
    """

    r_load:      float = 137.0      # ohm a side, 2 x L 3.65u res_high_po_5p73
    r_source:    float = 397.0      # ohm between sources, 2 x L 13u
    c_unit:      float = 92e-15     # F a code step, two 4.8u MIM halves
    switch_pole: float = 2e9        # Hz, R_on C of every bank branch
    # Fitted to the ctle_ac block bench at tt_27C_1v80 (DC gain, boost at
    # codes 0, 7, 15): the drain and dummy-pair junctions load the outputs
    # and the source and switch junctions load the bank.
    gm:          float = 23.3e-3    # S
    c_load:      float = 827e-15    # F a side
    c_source:    float = 443e-15    # F between sources

    def transfer(self, freqs, boost):
        if not 0 <= boost <= 15 or int(boost) != boost:
            raise ValueError(f"boost code must be 0 to 15, got {boost!r}")
        s = 2j * np.pi * np.asarray(freqs, float)
        bank = boost * self.c_unit / (1 + s / (2 * np.pi * self.switch_pole))
        z_source = 1 / (1 / self.r_source + s * (bank + self.c_source))
        return self.gm * self.r_load / (1 + self.gm * z_source / 2) / (1 + s * self.r_load * self.c_load)

    def dc_gain(self):
        return self.gm * self.r_load / (1 + self.gm * self.r_source / 2)


PAD_CAPACITANCE = 300e-15   # F a side: 200 fF pad and ESD, about 100 fF of CTLE input
TERMINATION     = 100.0     # ohm differential


def nominal_pad_impedance(freqs):
    s = 2j * np.pi * np.asarray(freqs, float)
    return 1 / (1 / TERMINATION + s * PAD_CAPACITANCE / 2)


# ----------------------------------------------------------------------------
# Cursors and sampling phase
# ----------------------------------------------------------------------------

def cursors_at(time, volts, instant, count=CURSORS, pre=PRE_CURSORS):
    """Samples of a pulse once a UI, the main cursor at instant, index pre."""
    instants = instant + (np.arange(count) - pre) * UI
    span = time[-1] + time[1] - time[0]
    if instants[-1] - instants[0] >= span:
        raise ValueError("cursors span more than the pulse record")
    # The record is one period of an inverse FFT, so an instant just before
    # time zero reads the record's quiet end.
    return np.interp(instants % span, time, volts)


def pam4_opening(cursors, main):
    """Peak-distortion height of the PAM4 eyes for symbol values in [-1, 1]."""
    cursors = np.asarray(cursors, float)
    isi = np.sum(np.abs(cursors)) - abs(cursors[main])
    return 2 / 3 * cursors[main] - 2 * isi


def best_instant(time, volts, count=CURSORS, pre=PRE_CURSORS):
    """Sampling instant with the widest peak-distortion PAM4 eye, searched
    across two UI around the pulse peak."""
    peak = time[int(np.argmax(volts))]
    candidates = peak + np.arange(-UI, UI, STEP / 4)
    openings = [pam4_opening(cursors_at(time, volts, t, count, pre), pre) for t in candidates]
    return float(candidates[int(np.argmax(openings))])


# ----------------------------------------------------------------------------
# Nominal front end for the logic cases
# ----------------------------------------------------------------------------

# Slicer sampling function at tt_27C_1v80 as the model bench's block run
# fitted it: cumulative weight against time after the slicer clock crossing.
NOMINAL_SAMPLING = (np.array([5.5, 39.3, 65.8, 106.8, 144.4, 163.4, 191.7]) * 1e-12,
                    np.array([0.0, 1 / 6, 1 / 4, 1 / 2, 3 / 4, 5 / 6, 1.0]))


def weighted(time, volts, sampling_function=NOMINAL_SAMPLING):
    """Pulse as a slicer decides on it at each clock crossing: the input
    weighted over time by a cumulative weighting (times, weights)."""
    times, weights = (np.asarray(part, float) for part in sampling_function)
    step = time[1] - time[0]
    shifts = np.arange(int(np.floor(times[0] / step)) - 1, int(np.ceil(times[-1] / step)) + 2)
    edges = np.append(shifts - 0.5, shifts[-1] + 0.5) * step
    taps = np.diff(np.interp(edges, times, weights, left=0.0, right=1.0))
    result = np.zeros_like(volts)
    for shift, tap in zip(shifts, taps):
        result += tap * np.roll(volts, -shift)
    return result


@functools.lru_cache(maxsize=64)
def nominal_pulse(length_m=0.25, boost=11):
    freqs = frequencies()
    channel = Channel(length=float(length_m))
    spectrum = (transmitter_spectrum(freqs)
                * pad_transfer(freqs, channel, nominal_pad_impedance(freqs))
                * CtleEquations().transfer(freqs, boost))
    return pulse_from_spectrum(spectrum)


@functools.lru_cache(maxsize=64)
def nominal_decisions(length_m=0.25, boost=11):
    time, volts = nominal_pulse(length_m, boost)
    return time, weighted(time, volts)


def nominal_cursors(length_m=0.25, boost=11, phase_ui=None):
    """Cursors in volts of the slicer decisions for one symbol of value 1,
    the input seen through the nominal sampling function.

    phase_ui is the slicer clock crossing after the start of the symbol at
    the transmitter, in UI, and None takes the best instant. Returns
    (cursors, main) with signal[n] = sum cursors[k] x[n - k + main].
    """
    time, volts = nominal_decisions(float(length_m), int(boost))
    instant = best_instant(time, volts) if phase_ui is None else float(phase_ui) * UI
    return cursors_at(time, volts, instant), PRE_CURSORS


def nominal_best_phase_ui(length_m=0.25, boost=11):
    time, volts = nominal_decisions(float(length_m), int(boost))
    return best_instant(time, volts) / UI
