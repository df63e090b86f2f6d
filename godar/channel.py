# ============================================================================
# channel.py    RLGC channel model, ladder fit and ngspice subcircuit
# ============================================================================
"""The project's own channel: 25 cm of flex and module trace, 100 ohm differential.

The pair is modelled as two uncoupled 50 ohm lines driven in odd mode, so the
S21 of one line equals the differential SDD21 in a 100 ohm reference.
"""

import argparse
import dataclasses
import functools
import math
import sys

import numpy as np
import scipy.optimize
import skrf

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

F_REF          = 1e9       # Hz, reference for skin and loss tangent
DEBYE_LOW      = 1e6       # Hz, wideband Debye corners of the dielectric
DEBYE_HIGH     = 100e9     # Hz
FIT_LOW        = 10e6      # Hz, band of the branch fits
FIT_HIGH       = 10e9      # Hz
FIT_POINTS     = 121
DIGITS         = 6         # significant digits of every netlist value
SECTION_LENGTH = 31.25e-3  # m, default section pitch, 8 on 25 cm

SPICE_COMMAND = "python3 -m godar.channel --spice spice/channel.sp --plot doc/channel_loss.png"


# ----------------------------------------------------------------------------
# Two-port helpers
# ----------------------------------------------------------------------------

def _cascade(*stages):
    result = stages[0]
    for stage in stages[1:]:
        result = np.einsum("fij,fjk->fik", result, stage)
    return result


def _series_abcd(impedance):
    abcd = np.zeros((len(impedance), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return abcd


def _shunt_abcd(admittance):
    abcd = np.zeros((len(admittance), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return abcd


def _line_abcd(gamma_length, impedance):
    abcd = np.empty((len(gamma_length), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = np.cosh(gamma_length)
    abcd[:, 0, 1] = impedance * np.sinh(gamma_length)
    abcd[:, 1, 0] = np.sinh(gamma_length) / impedance
    return abcd


def s21_from_abcd(abcd, reference=50.0):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / reference + c * reference + d)


def _round(value):
    return float(f"{value:.{DIGITS}g}")


def _frequencies(freqs):
    freqs = np.atleast_1d(np.asarray(freqs, float))
    if freqs.ndim != 1 or not np.all(np.isfinite(freqs)) or np.any(freqs < 0):
        raise ValueError("frequencies must be finite and non-negative")
    return freqs


# ----------------------------------------------------------------------------
# Foster branches
# ----------------------------------------------------------------------------

def _relaxation(freqs, corners):
    """jw/wk / (1 + jw/wk), the shape of one R-L or R-C branch."""
    ratio = 1j * np.asarray(freqs)[:, None] / np.asarray(corners)[None, :]
    return ratio / (1 + ratio)


def _fit_foster(freqs, target, count):
    """Fit target(f) = sum rk relax(f, fk) + j f x with rk, x >= 0.

    Corners are optimised on a log scale, weights by non-negative least
    squares, error relative to |target|.
    """
    weight = 1 / np.abs(target)
    scale = freqs[-1]

    def solve(log_corners):
        basis = np.column_stack([_relaxation(freqs, np.exp(log_corners)), 1j * freqs / scale])
        matrix = np.vstack([(basis.real.T * weight).T, (basis.imag.T * weight).T])
        rhs = np.concatenate([target.real * weight, target.imag * weight])
        values, _ = scipy.optimize.nnls(matrix, rhs)
        return values, matrix @ values - rhs

    start = np.linspace(np.log(freqs[0] / 3), np.log(freqs[-1] * 2), count)
    result = scipy.optimize.least_squares(lambda x: solve(x)[1], start)
    values, residual = solve(result.x)
    order = np.argsort(result.x)
    return np.exp(result.x)[order], values[:-1][order], values[-1] / scale, np.max(np.abs(residual))


@dataclasses.dataclass(frozen=True)
class SeriesBranch:
    resistance: float
    inductance: float
    pairs: tuple          # (kind, R, L): R parallel L, pairs in series

    def impedance(self, freqs):
        w = 2 * np.pi * freqs
        z = self.resistance + 1j * w * self.inductance
        for _, r, l in self.pairs:
            z = z + 1j * w * l * r / (r + 1j * w * l)
        return z

    def element_count(self):
        return int(self.resistance > 0) + int(self.inductance > 0) + 2 * len(self.pairs)


@dataclasses.dataclass(frozen=True)
class ShuntBranch:
    capacitance: float
    pairs: tuple          # (kind, R, C): R series C, pairs from node to ground

    def admittance(self, freqs):
        w = 2 * np.pi * freqs
        y = 1j * w * self.capacitance
        for _, r, c in self.pairs:
            y = y + 1j * w * c / (1 + 1j * w * r * c)
        return y

    def element_count(self):
        return int(self.capacitance > 0) + 2 * len(self.pairs)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Channel:
    """One line of the odd-mode pair, per-unit-length RLGC with skin and dielectric loss.

    Defaults give the product channel, 7.0 dB down at 1 GHz.
    """

    length:              float      = 0.25    # m
    impedance:           float      = 50.0    # ohm, odd mode, lossless at F_REF
    delay:               float      = 6.5e-9  # s/m, lossless at F_REF
    r_dc:                float      = 20.0    # ohm/m
    r_skin:              float      = 263.7   # ohm/m at F_REF
    loss_tangent:        float      = 0.025   # at F_REF
    sections:            int | None = None    # even, None for one per SECTION_LENGTH
    skin_branches:       int        = 5
    dielectric_branches: int        = 4

    def __post_init__(self):
        for name in ("length", "impedance", "delay", "r_dc", "r_skin", "loss_tangent"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        for name in ("length", "impedance", "delay", "r_skin", "loss_tangent"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)!r}")
        if self.r_dc < 0:
            raise ValueError(f"r_dc must not be negative, got {self.r_dc!r}")
        if self.loss_tangent >= 0.2:
            raise ValueError("loss_tangent must be below 0.2")
        for name in ("sections", "skin_branches", "dielectric_branches"):
            value = getattr(self, name)
            if name == "sections" and value is None:
                continue
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ValueError(f"{name} must be a positive integer, got {value!r}")
        if self.sections is not None and self.sections % 2:
            raise ValueError("sections must be even (half the ladder on each side of the T line)")

    @property
    def section_count(self):
        if self.sections is not None:
            return self.sections
        return 2 * max(1, math.ceil(self.length / (2 * SECTION_LENGTH) - 1e-9))

    # ------------------------------------------------------------------
    # Per-unit-length RLGC
    # ------------------------------------------------------------------

    @property
    def inductance(self):
        return self.impedance * self.delay

    def resistance(self, freqs):
        """R(f) = R_dc + R_skin sqrt(f / F_REF)."""
        return self.r_dc + self.r_skin * np.sqrt(_frequencies(freqs) / F_REF)

    def skin_impedance(self, freqs):
        """Skin term with its internal reactance, equal to its resistance (minimum phase)."""
        return self.r_skin * (1 + 1j) * np.sqrt(_frequencies(freqs) / F_REF)

    @functools.cached_property
    def _debye(self):
        """C(w) = C_inf + k ln((w2 + jw) / (w1 + jw)), set to C and tan d at F_REF."""
        shape = np.log((DEBYE_HIGH + 1j * F_REF) / (DEBYE_LOW + 1j * F_REF))
        c_ref = self.delay / self.impedance
        k = self.loss_tangent * c_ref / -shape.imag
        return c_ref - k * shape.real, k

    def capacitance(self, freqs):
        """Complex capacitance per metre, C' - jC''."""
        freqs = _frequencies(freqs)
        c_inf, k = self._debye
        return c_inf + k * np.log((DEBYE_HIGH + 1j * freqs) / (DEBYE_LOW + 1j * freqs))

    def conductance(self, freqs):
        """G(f) = w C''(f), close to w C tan d across the Debye band."""
        freqs = _frequencies(freqs)
        return -2 * np.pi * freqs * self.capacitance(freqs).imag

    def series_impedance(self, freqs):
        freqs = _frequencies(freqs)
        return self.r_dc + self.skin_impedance(freqs) + 2j * np.pi * freqs * self.inductance

    def shunt_admittance(self, freqs):
        freqs = _frequencies(freqs)
        return self.conductance(freqs) + 2j * np.pi * freqs * self.capacitance(freqs).real

    # ------------------------------------------------------------------
    # Exact line
    # ------------------------------------------------------------------

    def line_abcd(self, freqs):
        freqs = _frequencies(freqs)
        z = self.series_impedance(freqs)
        y = self.shunt_admittance(freqs)
        with np.errstate(divide="ignore", invalid="ignore"):
            gamma = np.sqrt(z * y)
            characteristic = np.where(freqs > 0, np.sqrt(z / y), np.inf)
        abcd = _line_abcd(gamma * self.length, characteristic)
        dc = freqs == 0
        abcd[dc] = [[1, self.r_dc * self.length], [0, 1]]
        return abcd

    @property
    def lossless_delay(self):
        """Delay of the line at infinite frequency, taken out of the ladder fit."""
        return self.length * math.sqrt(self.inductance * self._debye[0])

    # ------------------------------------------------------------------
    # Ladder fit
    # ------------------------------------------------------------------

    def _loss_impedances(self, freqs):
        """Conductor and dielectric loss impedances per metre for the matched ladder.

        A section with series R_dc + Z/2 and shunt Z / (2 Z0^2) is distortionless
        apart from R_dc, so its S21 is exp(-gamma l) whatever delay it holds.
        Z is solved from the exact line's S21 with the lossless delay taken out.
        """
        w = 2 * np.pi * freqs
        transfer = s21_from_abcd(self.line_abcd(freqs), self.impedance) * np.exp(1j * w * self.lossless_delay)
        gamma = -(np.log(np.abs(transfer)) + 1j * np.unwrap(np.angle(transfer))) / self.length
        total = -self.r_dc + np.sqrt(self.r_dc**2 + (2 * self.impedance * gamma) ** 2)
        c_inf = self._debye[0]
        root = np.sqrt(self.inductance * self.capacitance(freqs) + 0j) - math.sqrt(self.inductance * c_inf)
        dielectric = 2 * self.impedance * 1j * w * root
        return total - dielectric, dielectric

    @functools.cached_property
    def _fit(self):
        freqs = np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), FIT_POINTS)
        conductor, dielectric = self._loss_impedances(freqs)
        return {
            "skin":       _fit_foster(freqs, conductor, self.skin_branches),
            "dielectric": _fit_foster(freqs, dielectric, self.dielectric_branches),
        }

    def fit_error(self):
        """Largest relative error of the skin and the dielectric branch fits."""
        return {name: fit[3] for name, fit in self._fit.items()}

    @functools.cached_property
    def branches(self):
        """Series and shunt branch of one section, values rounded as in the netlist."""
        step = self.length / self.section_count
        z0sq = self.impedance**2
        series_pairs, shunt_pairs = [], []
        inductance = 0.0
        for name, kind in (("skin", "skin"), ("dielectric", "diel")):
            corners, weights, reactive, _ = self._fit[name]
            inductance += reactive * step / (4 * np.pi)
            for corner, weight in zip(corners, weights):
                if weight <= 0:
                    continue
                resistance = weight * step / 2
                series_pairs.append((kind, _round(resistance), _round(resistance / (2 * np.pi * corner))))
                shunt_r = z0sq / resistance
                shunt_pairs.append((kind, _round(shunt_r), _round(1 / (2 * np.pi * corner * shunt_r))))
        series = SeriesBranch(_round(self.r_dc * step), _round(inductance), tuple(series_pairs))
        shunt = ShuntBranch(_round(inductance / z0sq), tuple(shunt_pairs))
        return series, shunt

    @property
    def tline_delay(self):
        return _round(self.lossless_delay)

    def ladder_abcd(self, freqs):
        """ABCD of the netlist: half the sections, the lossless T line, the other half."""
        freqs = _frequencies(freqs)
        series, shunt = self.branches
        z = _series_abcd(series.impedance(freqs))
        y = _shunt_abcd(shunt.admittance(freqs))
        near = _cascade(z, y)
        far = _cascade(y, z)
        tline = _line_abcd(2j * np.pi * freqs * self.tline_delay, self.impedance)
        half = self.section_count // 2
        return _cascade(*([near] * half + [tline] + [far] * half))

    def element_count(self):
        """Elements of one line in the netlist, T line included."""
        series, shunt = self.branches
        return self.section_count * (series.element_count() + shunt.element_count()) + 1

    # ------------------------------------------------------------------
    # Public views
    # ------------------------------------------------------------------

    def network(self, freqs, exact=False):
        """scikit-rf Network of one line (odd mode, 50 ohm), ladder unless exact."""
        freqs = _frequencies(freqs)
        abcd = self.line_abcd(freqs) if exact else self.ladder_abcd(freqs)
        frequency = skrf.Frequency.from_f(freqs, unit="Hz")
        s = skrf.network.a2s(abcd, self.impedance)
        return skrf.Network(frequency=frequency, s=s, z0=self.impedance,
                            name="channel line" if exact else "channel ladder")

    def sdd21_db(self, freqs, exact=False):
        """Differential insertion gain in dB (negative), 100 ohm reference."""
        freqs = _frequencies(freqs)
        abcd = self.line_abcd(freqs) if exact else self.ladder_abcd(freqs)
        return 20 * np.log10(np.abs(s21_from_abcd(abcd, self.impedance)))

    def group_delay(self, freq, exact=True):
        """Group delay of the whole line at one frequency, s."""
        freqs = freq * np.array([0.999, 1.001])
        abcd = self.line_abcd(freqs) if exact else self.ladder_abcd(freqs)
        phase = np.unwrap(np.angle(s21_from_abcd(abcd, self.impedance)))
        return -(phase[1] - phase[0]) / (2 * np.pi * (freqs[1] - freqs[0]))

    def pulse_response(self, ui, dt, n_ui, rise):
        """Far-end differential response of the ladder to one unit pulse, by FFT.

        The pulse is 1 V differential into a matched 100 ohm load, that is
        +1 V and -1 V open circuit behind 50 ohm a side, ui wide at 50 %, with
        linear edges whose 10-90 % time is rise (0-100 % is rise / 0.8). Time
        zero is the start of the leading edge. The loads are 50 ohm a side and
        the result is v(outp) - v(outn). One line driven alone from a 1 V
        open-circuit source gives half of it.

        Returns (time, volts), n_ui * ui long, sampled every dt.
        """
        for name, value in (("ui", ui), ("dt", dt), ("rise", rise)):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        if ui <= 0 or dt <= 0 or rise < 0:
            raise ValueError("ui and dt must be positive and rise not negative")
        if dt > ui / 4:
            raise ValueError("dt must be at most ui / 4")
        if not isinstance(n_ui, int) or isinstance(n_ui, bool) or n_ui < 1:
            raise ValueError(f"n_ui must be a positive integer, got {n_ui!r}")
        ramp = rise / 0.8
        if ramp > ui:
            raise ValueError("the 0-100 % edge (rise / 0.8) must fit in one ui")

        # record long enough that the skin-effect tail does not wrap
        samples = round(n_ui * ui / dt)
        record = max(4 * samples * dt, 64e-9)
        size = 2 ** math.ceil(math.log2(record / dt))
        freqs = np.fft.rfftfreq(size, dt)
        pulse = (ui * np.sinc(freqs * ui) * np.sinc(freqs * ramp)
                 * np.exp(-1j * np.pi * freqs * (ui + ramp)))
        spectrum = s21_from_abcd(self.ladder_abcd(freqs), self.impedance) * pulse / dt
        volts = np.fft.irfft(spectrum, size)[:samples]
        return np.arange(samples) * dt, volts

    # ------------------------------------------------------------------
    # ngspice subcircuit
    # ------------------------------------------------------------------

    def spice_subckt(self, name="channel"):
        """Include file with `.subckt NAME inp inn outp outn` and its line NAME_line."""
        series, shunt = self.branches
        lines = [
            f"* Generated by godar/channel.py, do not edit: {SPICE_COMMAND}",
            "* " + "=" * 76,
            "* channel.sp    RLGC ladder of the flex and module channel",
            "* " + "=" * 76,
            "",
            f"* {self.length * 100:g} cm, {self.impedance:g} ohm odd mode a line, "
            f"{-self.sdd21_db(F_REF)[0]:.2f} dB at 1 GHz (SDD21, 100 ohm)",
            f"* {self.section_count} sections of {self.length / self.section_count * 1000:g} mm, "
            f"lossless T line of {self.tline_delay * 1e12:.1f} ps between the halves",
            f"* {self.element_count()} elements a line",
            "* Every section puts half of the loss in series R-L branches and the same",
            "* over Z0^2 in shunt R-C branches, so it stays matched to 50 ohm and the",
            "* lossless delay can sit in the T line.",
            "",
            f".subckt {name} inp inn outp outn",
            f"xp inp outp {name}_line",
            f"xn inn outn {name}_line",
            f".ends {name}",
            "",
            f".subckt {name}_line in out",
        ]
        half = self.section_count // 2
        node = "in"
        for index in range(1, half + 1):
            lines.append(f"* section {index}")
            node = self._series_lines(lines, index, series, node, f"m{index}")
            self._shunt_lines(lines, index, shunt, node)
        lines.append("* lossless delay")
        lines.append(f"t1 {node} 0 f{half} 0 z0={self.impedance:g} td={self.tline_delay:g} rel=10")
        node = f"f{half}"
        for index in range(half + 1, self.section_count + 1):
            lines.append(f"* section {index}")
            self._shunt_lines(lines, index, shunt, node)
            node = self._series_lines(lines, index, series, node,
                                      "out" if index == self.section_count else f"m{index}")
        lines.append(f".ends {name}_line")
        return "\n".join(lines) + "\n"

    @staticmethod
    def _series_lines(lines, index, branch, start, end):
        parts = []
        if branch.resistance > 0:
            parts.append([f"rdc{index} {{}} {{}} {branch.resistance:g}"])
        if branch.inductance > 0:
            parts.append([f"l{index} {{}} {{}} {branch.inductance:g}"])
        for k, (kind, r, l) in enumerate(branch.pairs):
            parts.append([f"r{kind}{index}_{k} {{}} {{}} {r:g}", f"l{kind}{index}_{k} {{}} {{}} {l:g}"])
        if not parts:
            lines.append(f"vshort{index} {start} {end} 0")
            return end
        nodes = [start] + [f"s{index}_{k}" for k in range(len(parts) - 1)] + [end]
        for k, part in enumerate(parts):
            lines += [text.format(nodes[k], nodes[k + 1]) for text in part]
        return end

    @staticmethod
    def _shunt_lines(lines, index, branch, node):
        if branch.capacitance > 0:
            lines.append(f"c{index} {node} 0 {branch.capacitance:g}")
        for k, (kind, r, c) in enumerate(branch.pairs):
            lines.append(f"rg{kind}{index}_{k} {node} g{index}_{k} {r:g}")
            lines.append(f"cg{kind}{index}_{k} g{index}_{k} 0 {c:g}")


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot_loss(channel, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.linspace(10e6, 5e9, 500)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freqs / 1e9, channel.sdd21_db(freqs, exact=True), label="RLGC line (exact)")
    axes.plot(freqs / 1e9, channel.sdd21_db(freqs), "--", label="ngspice ladder + T line")
    at_ref = channel.sdd21_db(F_REF)[0]
    axes.plot([1.0], [at_ref], "o", color="black")
    axes.annotate(f"{at_ref:.2f} dB at 1 GHz", (1.0, at_ref), xytext=(1.3, at_ref + 1.5))
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_title(f"GODAR channel, project's own model ({channel.length * 100:g} cm)")
    axes.set_xlim(0, 5)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m godar.channel",
                                     description="Write the channel subcircuit and its loss plot.")
    parser.add_argument("--spice", help="ngspice include file to write")
    parser.add_argument("--plot", help="PNG of |SDD21| to write")
    args = parser.parse_args(argv)
    if not args.spice and not args.plot:
        parser.error("give --spice, --plot or both")

    channel = Channel()
    if args.spice:
        with open(args.spice, "w") as handle:
            handle.write(channel.spice_subckt())
    if args.plot:
        plot_loss(channel, args.plot)

    print(f"loss_1ghz_db      = {-channel.sdd21_db(1e9)[0]:.3f}")
    print(f"loss_2ghz_db      = {-channel.sdd21_db(2e9)[0]:.3f}")
    print(f"delay_1ghz_ps     = {channel.group_delay(1e9) * 1e12:.1f}")
    print(f"elements_per_line = {channel.element_count()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
