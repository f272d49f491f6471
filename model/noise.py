# ----------------------------------------------------------------------------
# noise.py    phase-noise budget arithmetic of the loop
# ----------------------------------------------------------------------------
"""Every spectrum here is single-sided: a phase spectrum S_phi in rad^2/Hz,
a current spectrum in A^2/Hz, a frequency spectrum in Hz^2/Hz.  L(f), the
single-sideband figure in dBc/Hz, is S_phi/2.

The oscillator's tank sources are converted with the impulse sensitivity
function of A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in
Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998).  Here
the function is taken per coulomb, h = Gamma/q_max, as the kicks measure it,
so a white source S_i gives

    L(df) = h_rms^2 * S_i / (2 * (2*pi*df)^2)

and a slow (flicker) source is carried up by the dc term h_dc alone.
"""

import math

import numpy as np

from model import loopdyn

BAND = (10e3, 100e6)
POINTS_PER_DECADE = 40


class NoiseError(ValueError):
    """A spectrum or sensitivity cannot give a figure."""


# ----------------------------------------------------------------------------
# Spectra and integration
# ----------------------------------------------------------------------------

def grid(band=BAND, points_per_decade=POINTS_PER_DECADE):
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"grid: band {band} must be positive and rising")
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high),
                       int(math.ceil(decades * points_per_decade)) + 1)


def _spectrum(f, psd, name):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise NoiseError(f"{name}: frequencies and spectrum must be matching 1-d arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise NoiseError(f"{name}: non-finite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{name}: frequencies must be positive and rising")
    if np.any(psd < 0):
        raise NoiseError(f"{name}: negative spectral density")
    return f, psd


def integrate(f, psd, band=BAND):
    """Integral of a spectrum over band, exact for a power law between points."""
    f, psd = _spectrum(f, psd, "integrate")
    low, high = band
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9):
        raise NoiseError(f"integrate: band {band} runs outside {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    values = np.concatenate(([interpolate(f, psd, low)], psd[inside], [interpolate(f, psd, high)]))

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def interpolate(f, psd, at):
    """Spectrum at `at`, straight lines on log-log axes between points."""
    f, psd = np.asarray(f, dtype=float), np.asarray(psd, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(psd <= 0):
        return np.interp(at, f, psd)
    return np.exp(np.interp(np.log(at), np.log(f), np.log(psd)))


def jitter(f, phase_psd, carrier, band=BAND):
    """rms jitter (s) of an output phase spectrum integrated over band."""
    if not carrier > 0:
        raise NoiseError(f"jitter: carrier {carrier} must be positive")
    return math.sqrt(integrate(f, phase_psd, band)) / (2 * math.pi * carrier)


def ssb_dbc(phase_psd):
    """L(f) in dBc/Hz."""
    psd = np.asarray(phase_psd, dtype=float)
    if np.any(psd <= 0):
        raise NoiseError("ssb_dbc: the spectrum must be positive")
    return 10 * np.log10(psd / 2)


def flicker_fit(f, psd):
    """(white level, corner) of S(f) = white * (1 + corner/f), least squares
    on the relative error."""
    f, psd = _spectrum(f, psd, "flicker_fit")
    if np.any(psd <= 0):
        raise NoiseError("flicker_fit: the spectrum must be positive")
    basis = np.column_stack([np.ones_like(f), 1 / f]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if not white > 0:
        raise NoiseError(f"flicker_fit: white level {white:.3g} is not positive")
    return float(white), float(max(flicker, 0.0) / white)


def switched(f, psd, duty):
    """Spectrum of a source that conducts for `duty` of each reference
    period: its white part scales with the duty and its flicker with the
    duty squared."""
    if not 0 < duty <= 1:
        raise NoiseError(f"switched: duty {duty} must lie in (0, 1]")
    white, corner = flicker_fit(f, psd)
    f = np.asarray(f, dtype=float)
    return white * duty + white * corner / f * duty ** 2


# ----------------------------------------------------------------------------
# Conversion to phase
# ----------------------------------------------------------------------------

def from_frequency(f, frequency_psd):
    """Phase spectrum of a frequency-modulating source."""
    f, psd = _spectrum(f, frequency_psd, "from_frequency")
    return psd / f ** 2


def tank_phase(f, white, slow=None):
    """Free-running phase spectrum of tank sources from the cycle's mean of
    h^2 * S_i (white, (rad/C)^2 A^2/Hz) and an optional slow part already
    weighted by the function's dc term (cycle_slow)."""
    f = np.asarray(f, dtype=float)
    if not (math.isfinite(white) and white >= 0):
        raise NoiseError(f"tank_phase: <h^2 S_i> = {white}")
    total = np.full_like(f, white)
    if slow is not None:
        f, slow = _spectrum(f, slow, "tank_phase")
        total = total + slow
    return total / (2 * np.pi * f) ** 2


def edge_phase(sigma, f_ref, f):
    """Reference-phase spectrum (reference radians) of white edge jitter
    sigma, sampled once a reference period."""
    if not (sigma >= 0 and f_ref > 0):
        raise NoiseError(f"edge_phase: sigma {sigma}, reference {f_ref}")
    return np.full_like(np.asarray(f, dtype=float), (2 * math.pi * f_ref) ** 2 * 2 * sigma ** 2
                        / f_ref)


def edge_sigma(noise_rms, slew):
    """Timing noise of an edge from the node's rms noise at its trip point."""
    if not (noise_rms >= 0 and slew > 0 and math.isfinite(noise_rms)):
        raise NoiseError(f"edge_sigma: noise {noise_rms} V rms, slew {slew} V/s")
    return noise_rms / slew


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_shifts(reference, kicked, kicks, period, settle=2):
    """(phase of each kick in radians from a rising crossing, phase shift it
    leaves in radians); a positive shift is an earlier edge.

    reference and kicked are the rising crossings of the unkicked and kicked
    copies; each shift is read from the crossings just before the next kick,
    `settle` of them, against those just before this kick.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if reference.size != kicked.size or reference.size < 4:
        raise NoiseError(f"kick_shifts: {reference.size} against {kicked.size} crossings")
    if np.any(np.diff(kicks) <= 0) or kicks.size < 2:
        raise NoiseError("kick_shifts: kicks must be two or more, rising")
    if np.max(np.abs(kicked - reference)) > 0.25 * period:
        raise NoiseError("kick_shifts: the copies drift apart by more than a quarter period")
    lag = kicked - reference
    bounds = np.concatenate((kicks, [reference[-1] + 1e-15]))
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        before = np.nonzero(reference < kick)[0]
        after = np.nonzero((reference > kick) & (reference < bounds[index + 1]))[0]
        if before.size < settle or after.size < settle + 2:
            raise NoiseError(f"kick_shifts: kick {index} has too few crossings about it")
        previous = lag[before[-settle:]].mean()
        following = lag[after[-settle:]].mean()
        phases.append(2 * math.pi * ((kick - reference[before[-1]]) / period % 1.0))
        shifts.append(-2 * math.pi * (following - previous) / period)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(shifts)[order]


def isf(phases, shifts, charge, harmonics=4):
    """(h(theta) callable, h_rms, h_dc) in rad/C from the kicks' shifts, by a
    Fourier series fitted over the cycle."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(shifts, dtype=float) / charge
    if not charge != 0 or phases.size < 2 * harmonics + 3:
        raise NoiseError(f"isf: {phases.size} kicks for {harmonics} harmonics, charge {charge}")
    if not np.all(np.isfinite(values)):
        raise NoiseError("isf: non-finite shift")
    gaps = np.diff(np.sort(np.concatenate((phases, [phases.min() + 2 * math.pi]))))
    if gaps.max() > 4 * math.pi / phases.size:
        raise NoiseError(f"isf: the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    def h(theta):
        theta = np.asarray(theta, dtype=float)
        total = np.full_like(theta, coefficients[0])
        for n in range(1, harmonics + 1):
            total = total + (coefficients[2 * n - 1] * np.cos(n * theta)
                             + coefficients[2 * n] * np.sin(n * theta))
        return total

    dc = float(coefficients[0])
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))
    return h, rms, dc


def _ring(phases, values):
    """Values at phases, repeated a cycle either side for interpolation."""
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    ring = phases[order]
    return (np.concatenate((ring - 2 * math.pi, ring, ring + 2 * math.pi)),
            np.concatenate([values[order]] * 3, axis=0))


def cycle_mean(h, phases, current_psd, points=720):
    """Mean over the cycle of h(theta)^2 * S_i(theta), S_i known at the bias
    points `phases` and interpolated around the cycle."""
    current_psd = np.asarray(current_psd, dtype=float)
    if np.size(phases) != current_psd.size or current_psd.size < 2 or np.any(current_psd < 0):
        raise NoiseError("cycle_mean: garbled bias points")
    ring, values = _ring(phases, current_psd)
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    return float(np.mean(h(theta) ** 2 * np.interp(theta, ring, values)))


def cycle_slow(h, phases, slow_psd, points=720):
    """Slow part of the tank's sources carried up by the function's dc term:
    (mean over the cycle of h(theta) * sqrt(S_slow(theta, f)))^2 at every
    frequency, the bias points' sources taken as one modulated source.

    slow_psd has one row per bias point and one column per frequency."""
    slow_psd = np.asarray(slow_psd, dtype=float)
    if slow_psd.ndim != 2 or slow_psd.shape[0] != np.size(phases) or np.any(slow_psd < 0):
        raise NoiseError("cycle_slow: garbled bias points")
    ring, values = _ring(phases, np.sqrt(slow_psd))
    theta = np.linspace(0, 2 * math.pi, points, endpoint=False)
    weights = h(theta)
    amplitude = np.array([np.mean(weights * np.interp(theta, ring, values[:, column]))
                          for column in range(values.shape[1])])
    return amplitude ** 2


# ----------------------------------------------------------------------------
# Tank quality
# ----------------------------------------------------------------------------

def admittance_at(f, admittance, at):
    """Complex admittance of an .ac sweep at `at`, linear between points."""
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or f.shape != admittance.shape or f.size < 2:
        raise NoiseError("admittance_at: frequencies and admittance must be matching 1-d arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(admittance))):
        raise NoiseError("admittance_at: non-finite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("admittance_at: frequencies must be positive and rising")
    if not f[0] <= at <= f[-1]:
        raise NoiseError(f"admittance_at: {at:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    return complex(np.interp(at, f, admittance.real), np.interp(at, f, admittance.imag))


def tank_quality(f0, coil, bank):
    """Q of the coil, of the bank and of the two as one tank at f0, from
    their differential admittances there.

    At resonance the capacitance across the coil cancels its susceptance,
    so the tank's C is -B_coil/w0 whatever else the core adds, and
    Q_tank = w0*C_tank/(G_coil + G_bank), that is
    1/Q_tank = 1/Q_coil + (C_bank/C_tank)/Q_bank."""
    if not (math.isfinite(f0) and f0 > 0):
        raise NoiseError(f"tank_quality: f0 {f0}")
    omega = 2 * math.pi * f0
    if not (coil.real > 0 and coil.imag < 0):
        raise NoiseError(f"tank_quality: coil admittance {coil:.4g} S is not a lossy inductor")
    if not (bank.real > 0 and bank.imag > 0):
        raise NoiseError(f"tank_quality: bank admittance {bank:.4g} S is not a lossy capacitor")
    tank_c = -coil.imag / omega
    bank_c = bank.imag / omega
    if not bank_c < tank_c:
        raise NoiseError(f"tank_quality: bank {bank_c:.4g} F above the tank's {tank_c:.4g} F")
    return {
        "coil_q": -coil.imag / coil.real,
        "bank_q": bank.imag / bank.real,
        "tank_q": -coil.imag / (coil.real + bank.real),
        "bank_c": bank_c,
        "tank_c": tank_c,
    }


# ----------------------------------------------------------------------------
# The loop's shaping
# ----------------------------------------------------------------------------

class Loop:
    """Loop transfer at one operating point: pump current, R, C1, C2 with the
    varactor, oscillator gain, N, detector gain and sampling delay."""

    def __init__(self, icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
        loopdyn._check(icp, r, c1, c2, kvco, n, kpd, delay)
        self.terms = (icp, r, c1, c2, kvco, n)
        self.kpd, self.delay, self.n, self.icp = kpd, delay, n, icp

    def closed(self, f):
        return loopdyn.closed_loop(f, *self.terms, kpd=self.kpd, delay=self.delay)

    def high_pass(self, f):
        """|1 - H/N|^2, the oscillator's own noise at the output."""
        return np.abs(1 - self.closed(f)) ** 2

    def reference(self, f):
        """|H|^2 from reference phase to output phase."""
        return self.n ** 2 * np.abs(self.closed(f)) ** 2

    def current(self, f):
        """From a current into vctrl (A) to output phase (rad), squared."""
        return (2 * math.pi / (self.kpd * self.icp)) ** 2 * self.reference(f)


def shaped(loop, f, source_psd, kind):
    """Output phase spectrum of a free-running phase source ('oscillator'), a
    reference-phase source ('reference') or a current into vctrl ('current')."""
    shaping = {"oscillator": loop.high_pass, "reference": loop.reference,
               "current": loop.current}
    if kind not in shaping:
        raise NoiseError(f"shaped: unknown kind {kind!r}")
    f, psd = _spectrum(f, source_psd, f"shaped {kind}")
    return shaping[kind](f) * psd


def budget(f, sources, carrier, band=BAND):
    """{name: jitter in s} of each output phase spectrum and 'total' of their sum."""
    if not sources:
        raise NoiseError("budget: no sources")
    figures = {}
    total = np.zeros_like(np.asarray(f, dtype=float))
    for name, psd in sources.items():
        figures[name] = jitter(f, psd, carrier, band)
        total = total + np.asarray(psd, dtype=float)
    figures["total"] = jitter(f, total, carrier, band)
    return figures
