# ----------------------------------------------------------------------------
# loopdyn.py    third-order charge-pump loop equations
# ----------------------------------------------------------------------------
"""Type-II charge-pump loop with a series R-C1 branch and a shunt C2 on
vctrl (C2 includes the varactor).  Units: Icp in A, R in ohm, C in F,
Kvco in Hz/V, frequencies in Hz.  The pump is taken as continuous-time,
delivering Icp*phi/(2*pi) for a phase error phi in reference radians.

    Z(s) = (1 + s*R*C1) / (s*(C1 + C2)*(1 + s*R*C1*C2/(C1 + C2)))
    G(s) = Kpd * Icp/(2*pi) * Z(s) * 2*pi*Kvco/s / N * exp(-s*delay)
    H(s)/N = G/(1 + G)

Kpd is the detector-and-pump gain relative to its linear slope.  The pump's
sampling delay is half a reference period (delay = T/2); both default to the
continuous-time loop (Kpd = 1, no delay).  Bandwidth always means the -3 dB
frequency of |H/N|.
"""

import math

import numpy as np

POINTS_PER_DECADE = 1000
SWEEP_DECADES = 4           # beyond the loop's own frequencies, each side
BISECTIONS = 80
CODE_MAX = 15


# ----------------------------------------------------------------------------
# Parameters and sweep range
# ----------------------------------------------------------------------------

def _check(icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    values = (icp, r, c1, c2, kvco, n, kpd, delay)
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"loop parameters must be finite: {values}")
    if (icp <= 0 or r <= 0 or c1 <= 0 or c2 < 0 or kvco <= 0 or n <= 0 or kpd <= 0
            or delay < 0):
        raise ValueError(f"loop parameters out of range: {values}")


def sampling_delay(f_ref):
    """Delay of the pump's sampling, half a reference period."""
    if not f_ref > 0:
        raise ValueError(f"sampling_delay: reference {f_ref} must be positive")
    return 0.5 / f_ref


def _sweep(icp, r, c1, c2, kvco, n, kpd=1.0):
    """Log grid spanning the natural frequency, the zero and the R-limited gain."""
    icp = icp * kpd
    natural = math.sqrt(icp * kvco / (n * (c1 + c2))) / (2 * math.pi)
    zero = 1.0 / (2 * math.pi * r * c1)
    proportional = icp * r * kvco / (2 * math.pi * n)
    low = math.log10(min(natural, zero, proportional)) - SWEEP_DECADES
    high = math.log10(max(natural, zero, proportional)) + SWEEP_DECADES
    return np.logspace(low, high, int((high - low) * POINTS_PER_DECADE) + 1)


def _bisect(function, low, high):
    """Root of function(f) between low and high, bisected on a log scale."""
    below = function(low) > 0
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == below:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Transfer functions
# ----------------------------------------------------------------------------

def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    """Complex open-loop gain G at frequencies f."""
    _check(icp, r, c1, c2, kvco, n, kpd, delay)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = kpd * icp / (2 * np.pi) * filter_impedance(f, r, c1, c2) * 2 * np.pi * kvco / s / n
    return gain * np.exp(-s * delay)


def closed_loop(f, icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    """Complex H/N, output over reference phase scaled to unity at DC."""
    gain = open_loop(f, icp, r, c1, c2, kvco, n, kpd, delay)
    return gain / (1 + gain)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def bandwidth(icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    """Highest frequency at which |H/N| falls through 1/sqrt(2)."""
    _check(icp, r, c1, c2, kvco, n, kpd, delay)
    level = 1 / math.sqrt(2)
    loop = (icp, r, c1, c2, kvco, n, kpd, delay)

    def excess(f):
        return abs(complex(closed_loop(f, *loop))) - level

    f = _sweep(icp, r, c1, c2, kvco, n, kpd)
    above = np.abs(closed_loop(f, *loop)) >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0 or above[-1]:
        raise ValueError("bandwidth: |H/N| does not fall through -3 dB in the sweep")
    k = falls[-1]
    return _bisect(excess, f[k], f[k + 1])


def peaking_db(icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    """Largest 20*log10|H/N|, never below 0 dB (the DC value)."""
    _check(icp, r, c1, c2, kvco, n, kpd, delay)
    loop = (icp, r, c1, c2, kvco, n, kpd, delay)

    def magnitude(f):
        return abs(complex(closed_loop(f, *loop)))

    f = _sweep(icp, r, c1, c2, kvco, n, kpd)
    k = int(np.argmax(np.abs(closed_loop(f, *loop))))
    if k == 0:
        return 0.0

    # golden-section refinement around the grid maximum
    low, high = math.log(f[k - 1]), math.log(f[min(k + 1, f.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(BISECTIONS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if magnitude(math.exp(left)) < magnitude(math.exp(right)):
            low = left
        else:
            high = right
    peak = max(magnitude(math.exp(0.5 * (low + high))), magnitude(f[k]))
    return max(0.0, 20 * math.log10(peak))


def crossover(icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    """Frequency at which |G| = 1 (|G| falls monotonically for this loop)."""
    _check(icp, r, c1, c2, kvco, n, kpd, delay)
    loop = (icp, r, c1, c2, kvco, n, kpd, delay)

    def excess(f):
        return abs(complex(open_loop(f, *loop))) - 1

    f = _sweep(icp, r, c1, c2, kvco, n, kpd)
    above = np.abs(open_loop(f, *loop)) >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size != 1:
        raise ValueError("crossover: |G| does not cross unity exactly once in the sweep")
    k = falls[0]
    return _bisect(excess, f[k], f[k + 1])


def phase_margin(icp, r, c1, c2, kvco, n, kpd=1.0, delay=0.0):
    """180 degrees plus the phase of G at crossover."""
    f = crossover(icp, r, c1, c2, kvco, n, kpd, delay)
    phase = np.angle(complex(open_loop(f, icp, r, c1, c2, kvco, n, kpd, delay)))
    return 180.0 + math.degrees(phase)


# ----------------------------------------------------------------------------
# Time response
# ----------------------------------------------------------------------------

def expm(matrix):
    """Matrix exponential by scaling and squaring with a [6/6] Pade approximant."""
    matrix = np.asarray(matrix, dtype=float)
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.5)))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings

    order = 6
    coefficient = 1.0
    identity = np.eye(matrix.shape[0])
    numerator = identity.copy()
    denominator = identity.copy()
    power = identity.copy()
    for k in range(1, order + 1):
        coefficient *= (order - k + 1) / (k * (2 * order - k + 1))
        power = power @ scaled
        numerator = numerator + coefficient * power
        denominator = denominator + (-1) ** k * coefficient * power
    result = np.linalg.solve(denominator, numerator)

    for _ in range(squarings):
        result = result @ result
    return result


def _state_space(icp, r, c1, c2, kvco, n):
    """Loop with states (v_C1, v_C2, feedback phase) driven by the reference phase.

    d/dt x = A x + b*phi_ref, and the error is phi_ref - x[2].
    """
    pump = icp / (2 * math.pi)
    vco = 2 * math.pi * kvco / n
    a = np.array([
        [-1 / (r * c1),  1 / (r * c1),  0.0],
        [ 1 / (r * c2), -1 / (r * c2), -pump / c2],
        [ 0.0,           vco,           0.0],
    ])
    b = np.array([0.0, pump / c2, 0.0])
    return a, b


def _driven(t, a, b, drive):
    """States at times t for x(0) = 0 and a drive that is polynomial in time.

    drive = (d0, d1) means phi_ref(t) = d0 + d1*t.  The augmented matrix
    carries the drive as extra states, so one exponential gives each time.
    """
    size = a.shape[0]
    augmented = np.zeros((size + 2, size + 2))
    augmented[:size, :size] = a
    augmented[:size, size] = b
    augmented[size, size + 1] = 1.0
    start = np.zeros(size + 2)
    start[size], start[size + 1] = drive

    states = np.empty((len(t), size))
    for k, moment in enumerate(t):
        states[k] = (expm(augmented * moment) @ start)[:size]
    return states


def _times(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or not np.all(np.isfinite(t)) or np.any(t < 0):
        raise ValueError("time must be a one-dimensional array of finite values >= 0")
    return t


def phase_step(t, step, icp, r, c1, c2, kvco, n):
    """Phase error (reference minus feedback) after a reference phase step at t = 0.

    The error is in the unit of `step` and equals `step` at t = 0.
    """
    _check(icp, r, c1, c2, kvco, n)
    if c2 <= 0:
        raise ValueError("phase_step: the state model needs C2 > 0")
    t = _times(t)
    a, b = _state_space(icp, r, c1, c2, kvco, n)
    feedback = _driven(t, a, b, (float(step), 0.0))[:, 2]
    return step - feedback


def frequency_step(t, df_ref, icp, r, c1, c2, kvco, n):
    """Phase error in reference radians after a reference frequency step df_ref (Hz)."""
    _check(icp, r, c1, c2, kvco, n)
    if c2 <= 0:
        raise ValueError("frequency_step: the state model needs C2 > 0")
    t = _times(t)
    a, b = _state_space(icp, r, c1, c2, kvco, n)
    ramp = 2 * math.pi * float(df_ref)
    feedback = _driven(t, a, b, (0.0, ramp))[:, 2]
    return ramp * t - feedback


# ----------------------------------------------------------------------------
# Pump trim
# ----------------------------------------------------------------------------

def pump_code(f_k, f_nom, i_nom, i0, iu):
    """Real-valued DAC code that holds Icp*Kvco constant, Kvco scaling with f^3."""
    values = (f_k, f_nom, i_nom, i0, iu)
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"pump_code: non-finite input {values}")
    if f_k <= 0 or f_nom <= 0 or iu <= 0:
        raise ValueError(f"pump_code: frequencies and unit current must be positive {values}")
    return (i_nom * (f_nom / f_k) ** 3 - i0) / iu


def pump_code_out(f_k, f_nom, i_nom, i0, iu):
    """DAC code as driven: rounded half up, then clamped to 0..15."""
    code = math.floor(pump_code(f_k, f_nom, i_nom, i0, iu) + 0.5)
    return min(max(code, 0), CODE_MAX)
