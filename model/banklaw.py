# ----------------------------------------------------------------------------
# banklaw.py    exact bank law, two-point fit and band search
# ----------------------------------------------------------------------------
"""The bank adds Cu per unit to a tank of capacitance C(k) = C0 + k*Cu, so

    f(k) = f0 / sqrt(1 + (k - k0)*Cu/C0)        df = (1/sqrt(1 + dC/C0) - 1)*f0

Codes count units in, so frequency falls as the code rises.  The counter of
the logic reads the divide-by-64 tap over W logic cycles of reference/4,
so a count equals W exactly on target and one count is f_target/W.  The two
extension bits come from a Gray counter clocked by the divide-by-16 output, whose
upper bits count tap periods, read whole through a two-flop synchroniser: a read
can land one LSB (a quarter count) either side of the edge it was meant for.
"""

import itertools
import math

from model.constants import GAIN_WINDOW, N_DIVIDE

TAP_DIVIDE = 64
LOGIC_DIVIDE = 4
COUNT_FRACTION = 4          # two extension bits: quarter counts
COARSE_WINDOW = 64
FINE_WINDOW = 256
SEARCH_STEPS = 3
LOW_CODE = 0
HIGH_CODE = 16
CU_RANGE = (0.002, 0.2)     # designed Cu/C0 at code 0, checked before use


class CalibrationFailed(Exception):
    """The counts cannot give a code: the search ends in FAIL."""


# ----------------------------------------------------------------------------
# Law
# ----------------------------------------------------------------------------

def law_shift(f0, dc_over_c0):
    """Exact frequency change for a capacitance change dC/C0."""
    if not math.isfinite(f0) or not math.isfinite(dc_over_c0) or dc_over_c0 <= -1:
        raise ValueError(f"law_shift: bad input f0={f0}, dc/c0={dc_over_c0}")
    return (1.0 / math.sqrt(1.0 + dc_over_c0) - 1.0) * f0


def linear_shift(f0, dc_over_c0):
    """First-order (linear) estimate of the same change."""
    return -0.5 * dc_over_c0 * f0


def linear_relative_error(f0, dc_over_c0):
    """Relative error of the linear estimate against the law, about 1.5*df/f0."""
    exact = law_shift(f0, dc_over_c0)
    return (linear_shift(f0, dc_over_c0) - exact) / exact


def kvco_scale(kvco_ref, f_ref, f):
    """Oscillator gain at f from its value at f_ref: a fixed dC/dV gives K ~ f^3."""
    if f_ref <= 0 or f <= 0:
        raise ValueError("kvco_scale: frequencies must be positive")
    return kvco_ref * (f / f_ref) ** 3


# ----------------------------------------------------------------------------
# Two-point fit
# ----------------------------------------------------------------------------

class BankFit:
    """f(k) = f_a / sqrt(1 + (k - code_a)*ratio), with ratio = Cu/C(code_a)."""

    def __init__(self, code_a, f_a, ratio):
        self.code_a = code_a
        self.f_a = f_a
        self.ratio = ratio

    def freq(self, code):
        x = 1.0 + (code - self.code_a) * self.ratio
        if x <= 0:
            raise ValueError(f"BankFit.freq: code {code} outside the fitted bank")
        return self.f_a / math.sqrt(x)

    def code_for(self, f):
        """Fractional code whose centre is f."""
        if f <= 0:
            raise ValueError("BankFit.code_for: frequency must be positive")
        return self.code_a + ((self.f_a / f) ** 2 - 1.0) / self.ratio


def fit(code_a, f_a, code_b, f_b):
    """Fit the law through two measured codes (frequencies in any one unit)."""
    values = (code_a, f_a, code_b, f_b)
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"fit: non-finite input {values}")
    if code_a == code_b or f_a <= 0 or f_b <= 0:
        raise ValueError(f"fit: need two distinct codes and positive frequencies {values}")
    ratio = ((f_a / f_b) ** 2 - 1.0) / (code_b - code_a)
    if ratio <= 0:
        raise ValueError(f"fit: frequency must fall as the code rises {values}")
    return BankFit(code_a, f_a, ratio)


def linear_predict(code_a, f_a, code_b, f_b, code):
    """Straight line through the same two points, for comparison with the law."""
    return f_a + (f_b - f_a) * (code - code_a) / (code_b - code_a)


# ----------------------------------------------------------------------------
# Counts as the logic reads them
# ----------------------------------------------------------------------------

def count(f_vco, f_ref, window, phase=0.0, slip=0):
    """Tap count over `window` logic cycles in quarter counts.

    phase in [0, 1) is where the window opens between divide-by-16 edges, and
    slip (-1, 0 or +1) is the synchroniser's net read error in LSB.
    """
    if (f_vco < 0 or f_ref <= 0 or window <= 0 or not 0.0 <= phase < 1.0
            or slip not in (-1, 0, 1)):
        raise ValueError(f"count: bad input f={f_vco} ref={f_ref} W={window} "
                         f"phase={phase} slip={slip}")
    exact = window * f_vco * LOGIC_DIVIDE / (TAP_DIVIDE * f_ref)
    return max(math.floor(exact * COUNT_FRACTION + phase) + slip, 0) / COUNT_FRACTION


def search(count_at, check_ratio=True):
    """Band search of the logic.

    count_at(code, window) returns the quantised count of that code.  The
    result is (code, anchor_fit), with the fit in units of the target
    frequency, so anchor_fit.code_for(1.0) is the fractional target code.
    """
    c_low = count_at(LOW_CODE, COARSE_WINDOW)
    c_high = count_at(HIGH_CODE, COARSE_WINDOW)

    # count checks before the fit
    if c_low <= 0 or c_high <= 0:
        raise CalibrationFailed(f"zero count: code {LOW_CODE} {c_low}, code {HIGH_CODE} {c_high}")
    if c_low <= c_high + 1.0:
        raise CalibrationFailed(f"counts not ordered: {c_low} at code {LOW_CODE}, {c_high} at {HIGH_CODE}")
    if c_low < COARSE_WINDOW:
        raise CalibrationFailed("target above the bank")
    if c_high > COARSE_WINDOW:
        raise CalibrationFailed("target below the bank")

    coarse = fit(LOW_CODE, c_low / COARSE_WINDOW, HIGH_CODE, c_high / COARSE_WINDOW)
    if check_ratio and not CU_RANGE[0] <= coarse.ratio <= CU_RANGE[1]:
        raise CalibrationFailed(f"fitted Cu/C0 {coarse.ratio:.4f} outside {CU_RANGE}")

    # Bracket the target between adjacent codes.  A count one LSB from the
    # window may be a synchroniser slip either way, so it brackets too;
    # without that, alternating slips near a code centre never settle.
    code = min(max(math.floor(coarse.code_for(1.0)), LOW_CODE), HIGH_CODE - 1)
    lsb = 1.0 / (COUNT_FRACTION * FINE_WINDOW)
    for _ in range(SEARCH_STEPS):
        above = count_at(code, FINE_WINDOW) / FINE_WINDOW
        below = count_at(code + 1, FINE_WINDOW) / FINE_WINDOW
        if above >= 1.0 - lsb and below <= 1.0 + lsb:
            nearer = code if above - 1.0 <= 1.0 - below else code + 1
            upper = count_at(code, GAIN_WINDOW) / GAIN_WINDOW
            lower = count_at(code + 1, GAIN_WINDOW) / GAIN_WINDOW
            return nearer, fit(code, upper, code + 1, lower)
        code = code + 1 if below > 1.0 else code - 1
        if not LOW_CODE <= code <= HIGH_CODE - 1:
            break
    raise CalibrationFailed("no bracket in three steps")


def counts_from_table(freqs, f_ref, phase, slips=(0,)):
    """count_at() over a table of measured centre frequencies, one a code.

    Successive counts take their read slip from `slips` in turn, so a sweep
    of slip patterns reaches the worst sequence of synchroniser reads.
    """
    reads = itertools.count()

    def count_at(code, window):
        slip = slips[next(reads) % len(slips)]
        return count(freqs[code], f_ref, window, phase, slip)
    return count_at
