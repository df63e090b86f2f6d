# ============================================================================
# stateye.py    Statistical PAM4 eye, bathtub and jitter-free window
# ============================================================================

import dataclasses

import numpy as np
import scipy.signal

from godar import measure

UI             = 500e-12
LEVELS         = np.array([-1.0, -1 / 3, 1 / 3, 1.0])
TARGET_SER     = 1e-12
NOISE_RMS      = 2e-3       # V at the slicer input
RANDOM_JITTER  = 2e-12      # s rms
VOLT_BINS      = 2 ** 12
VOLT_SPAN      = 0.8        # V, whole axis of the ISI distribution
PHASE_STEP     = 2e-12


class EyeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# ISI distribution
# ----------------------------------------------------------------------------

def isi_cdf(isi_cursors, noise_rms, bins=VOLT_BINS, span=VOLT_SPAN):
    """Distribution of sum h_k x_k + noise, x uniform over the PAM4 values.

    Built as a product of characteristic functions, so no cursor is rounded
    to the voltage grid. Returns (volts, cdf, survival) with survival the
    probability of exceeding each voltage.
    """
    isi_cursors = np.asarray(isi_cursors, float)
    if not np.all(np.isfinite(isi_cursors)):
        raise EyeError("cursor not finite")
    reach = np.sum(np.abs(isi_cursors)) + 10 * noise_rms
    if reach > span / 2 * 0.9:
        raise EyeError(f"ISI and noise reach {reach:.3f} V, beyond the {span / 2:.2f} V axis")
    step = span / bins
    omega = 2 * np.pi * np.fft.rfftfreq(bins, step)
    # The four PAM4 values are symmetric, so each cursor's characteristic
    # function is real: the mean of cos(w h x) over x = 1/3 and 1.
    # Past 12 sigma of the noise the characteristic function is below 1e-31,
    # so those bins are left at zero.
    used = omega.size if noise_rms <= 0 else int(np.searchsorted(omega, 12 / noise_rms)) + 1
    angle = np.outer(isi_cursors, omega[:used])
    characteristic = np.zeros(omega.size, complex)
    characteristic[:used] = (np.prod(0.5 * (np.cos(angle) + np.cos(angle / 3)), axis=0)
                             * np.exp(-0.5 * (noise_rms * omega[:used]) ** 2))
    # centre the axis on zero volts
    characteristic = characteristic * np.exp(1j * omega * span / 2)
    density = np.fft.irfft(characteristic, bins)
    density = np.clip(density, 0, None)
    density /= density.sum()
    volts = (np.arange(bins) - bins / 2) * step
    cdf = np.cumsum(density)
    survival = np.cumsum(density[::-1])[::-1] - density
    return volts, cdf, survival


def error_probability(volts, cdf, survival, level, threshold, above):
    """P(level + ISI + noise below threshold), or above it when above is true."""
    # Interpolated on a log scale, because a Gaussian tail falls by a large
    # factor from one voltage bin to the next.
    distance = threshold - level
    table = survival if above else cdf
    return float(np.exp(np.interp(distance, volts, np.log(np.maximum(table, 1e-300)))))


# ----------------------------------------------------------------------------
# Eye at one sampling instant
# ----------------------------------------------------------------------------

def symbol_errors(cursors, main, thresholds, levels_out, noise_rms):
    """Symbol error rate attributed to each of the three eyes.

    levels_out are the four sampled level values (main cursor through the
    front end's DC curve); thresholds the three slicer thresholds.
    """
    cursors = np.asarray(cursors, float)
    isi = np.delete(cursors, main)
    volts, cdf, survival = isi_cdf(isi, noise_rms)
    rates = []
    for k in range(3):
        upward = error_probability(volts, cdf, survival, levels_out[k], thresholds[k], True)
        downward = error_probability(volts, cdf, survival, levels_out[k + 1], thresholds[k], False)
        rates.append(0.25 * (upward + downward))
    return np.array(rates)


@dataclasses.dataclass
class Front:
    """What the eye needs of the front end at one temperature and supply.

    cursors_at(instant) gives the linear cursors (main at index main),
    levels(main_cursor) the four sampled levels after the DC curve.
    """
    cursors_at: object
    main: int
    levels: object


def scan(front, instant, span=0.75 * UI, step=PHASE_STEP, noise_rms=NOISE_RMS):
    """Symbol error rate of each eye over sampling instants around instant,
    with thresholds held at the level midpoints found at instant."""
    trained = front.levels(front.cursors_at(instant)[front.main])
    thresholds = (trained[:-1] + trained[1:]) / 2
    instants = instant + np.arange(-span, span + step / 2, step)
    rates = np.array([symbol_errors(front.cursors_at(t), front.main, thresholds,
                                    front.levels(front.cursors_at(t)[front.main]), noise_rms)
                      for t in instants])
    return instants, rates, thresholds


def with_jitter(instants, rates, random_rms=RANDOM_JITTER, deterministic=0.0):
    """Error rate with Gaussian random jitter and a dual-Dirac deterministic
    jitter of the given peak-to-peak value. Rates beyond the scan count as 1."""
    if random_rms > 0:
        offsets = np.linspace(-8 * random_rms, 8 * random_rms, 65)
        weights = np.exp(-0.5 * (offsets / random_rms) ** 2)
    else:
        offsets, weights = np.zeros(1), np.ones(1)
    weights /= weights.sum()
    result = np.zeros_like(rates)
    for shift in (-deterministic / 2, deterministic / 2):
        for offset, weight in zip(offsets, weights):
            moved = np.stack([np.interp(instants + offset + shift, instants, rates[:, k], left=1, right=1)
                              for k in range(rates.shape[1])], axis=1)
            result += 0.5 * weight * moved
    return result


def window(instants, rates, target=TARGET_SER, ui=UI):
    """Width in UI of the contiguous run of instants, around the lowest
    worst-eye rate, where every eye stays at or under target, and the index
    of the middle of that run."""
    worst = np.max(rates, axis=1)
    if not np.all(np.isfinite(worst)):
        raise EyeError("error rate not finite")
    lowest = int(np.argmin(worst))
    if worst[lowest] > target:
        return 0.0, lowest
    left = lowest
    while left > 0 and worst[left - 1] <= target:
        left -= 1
    right = lowest
    while right < len(worst) - 1 and worst[right + 1] <= target:
        right += 1
    if left == 0 or right == len(worst) - 1:
        raise EyeError("the open window reaches the end of the scan")
    step = instants[1] - instants[0]
    return (right - left + 1) * step / ui, (left + right) // 2


# ----------------------------------------------------------------------------
# Eyes on a symbol sequence, noise and random jitter off
# ----------------------------------------------------------------------------

COUPLING_TIME  = 10e-6      # s, 100 nF a side into 50 ohm source and 50 ohm load


def wander(values, ui=UI, coupling=COUPLING_TIME):
    """Baseline that the board capacitors take out of a symbol stream, in
    units of the symbol value (one-pole low-pass, started at zero)."""
    alpha = ui / coupling
    return scipy.signal.lfilter([alpha], [1, alpha - 1], values)


def sequence_samples(symbols, cursors, main, levels, coupled=True):
    """Samples of a PAM4 level sequence: sampled main level through the DC
    curve plus the linear ISI of every other cursor, less the baseline
    wander of the board capacitors."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or np.any((symbols < 0) | (symbols > 3)) or np.any(symbols != np.round(symbols)):
        raise EyeError("symbols must be PAM4 levels 0 to 3")
    cursors = np.asarray(cursors, float)
    values = LEVELS[symbols.astype(int)]
    taps = np.insert(np.delete(cursors, main), main, 0.0)
    full = np.convolve(values, taps)[main:main + len(values)]
    if coupled:
        full -= wander(values) * np.sum(cursors)
    return np.asarray(levels)[symbols.astype(int)] + full


def worst_case_pattern(seed=7):
    """Long runs of the outer levels with lone opposite symbols, then
    stretches whose levels are unbalanced high and then low."""
    rng = np.random.default_rng(seed)
    runs = []
    for length in (16, 64, 256):
        runs += [3] * length + [0] + [3] * length + [0] * length + [3] + [0] * length
        runs += [2] * length + [1, 2] + [1] * length + [2, 1]
    high = rng.choice(4, 3000, p=[0.05, 0.05, 0.2, 0.7])
    low = rng.choice(4, 3000, p=[0.7, 0.2, 0.05, 0.05])
    return np.concatenate([runs, high, runs, low, runs]).astype(int)


def sequence_eye(symbols, cursors_even, cursors_odd, main, levels, skip, coupled=True):
    """Openings of the three eyes with even symbols sampled by phase 0 and
    odd ones by phase 180, the first skip symbols left out."""
    symbols = np.asarray(symbols)
    even = sequence_samples(symbols, cursors_even, main, levels, coupled)
    odd = sequence_samples(symbols, cursors_odd, main, levels, coupled)
    samples = np.where(np.arange(len(symbols)) % 2 == 0, even, odd)
    try:
        return measure.eye_openings(samples[skip:], symbols[skip:])
    except measure.MeasureError as error:
        raise EyeError(str(error)) from None
