# ----------------------------------------------------------------------------
# trim.py    pump trim from the gain counts, as the logic computes it
# ----------------------------------------------------------------------------
"""The chosen bank code is counted at precharge levels 0 and 3 over
TRIM_WINDOW logic cycles.  A count is c = floor(W*f/(4*f_ref) + phase) + slip
LSB, with the window's phase in [0, 1) and a synchroniser slip of -1, 0 or +1.
With dc the difference of the two counts and the reference in register units
(0.25 MHz steps),

    code_real = TRIM_P * ref_cal^2 / (dc * ref_new^3) - TRIM_BASE

holds Icp*Kvco fixed, because the pump current and the precharge levels are
both fractions of vdd and the gain scales with the cube of frequency.  The
code is rounded half up and clamped only at the output.
"""

import itertools
import math

from model.constants import (PUMP_CODES, REFERENCE_STEP, TRIM_BASE, TRIM_P, TRIM_WINDOW)

LOGIC_DIVIDE = 4
SLIPS = (-1, 0, 1)
CODE_MAX = PUMP_CODES - 1


def reference_register(f_ref):
    """Reference frequency in register units, as written to the logic."""
    if not math.isfinite(f_ref) or f_ref <= 0:
        raise ValueError(f"reference_register: bad reference {f_ref}")
    return int(round(f_ref / REFERENCE_STEP))


def count(f_vco, f_ref, phase=0.0, slip=0, window=TRIM_WINDOW):
    """Count of one window in LSB."""
    if (not math.isfinite(f_vco) or f_vco < 0 or not f_ref > 0 or window <= 0
            or not 0.0 <= phase < 1.0 or slip not in SLIPS):
        raise ValueError(f"count: bad input f={f_vco} ref={f_ref} W={window} "
                         f"phase={phase} slip={slip}")
    return max(math.floor(window * f_vco / (LOGIC_DIVIDE * f_ref) + phase) + slip, 0)


def code_real(dc, ref_cal, ref_new=None, trim_p=TRIM_P, base=TRIM_BASE):
    """Unrounded pump code from the count difference and the references (register units)."""
    ref_new = ref_cal if ref_new is None else ref_new
    if dc <= 0:
        raise ValueError(f"code_real: count difference {dc} is not positive")
    if ref_cal <= 0 or ref_new <= 0:
        raise ValueError(f"code_real: references {ref_cal}, {ref_new} must be positive")
    return trim_p * ref_cal ** 2 / (dc * ref_new ** 3) - base


def code_out(real):
    """Driven DAC code: rounded half up, then clamped to 0..15."""
    if not math.isfinite(real):
        raise ValueError(f"code_out: code {real} is not finite")
    return min(max(math.floor(real + 0.5), 0), CODE_MAX)


def trim(f_low, f_high, f_ref, phases=(0.0, 0.0), slips=(0, 0), trim_p=TRIM_P):
    """Driven code from the frequencies at the two gain levels at reference f_ref."""
    counts = [count(f, f_ref, phase, slip)
              for f, phase, slip in zip((f_low, f_high), phases, slips)]
    ref = reference_register(f_ref)
    return code_out(code_real(counts[1] - counts[0], ref, trim_p=trim_p))


def code_spread(f_low, f_high, f_ref, trim_p=TRIM_P):
    """Every driven code that some window phase and slip of each count can give.

    A window's phase makes a count floor(x) or floor(x) + 1, and a slip adds
    -1, 0 or +1, so each count takes one of four values.
    """
    ref = reference_register(f_ref)
    options = []
    for f in (f_low, f_high):
        exact = TRIM_WINDOW * f / (LOGIC_DIVIDE * f_ref)
        base = math.floor(exact)
        options.append({max(base + step, 0) for step in (-1, 0, 1, 2)})
    codes = set()
    for low, high in itertools.product(*options):
        codes.add(code_out(code_real(high - low, ref, trim_p=trim_p)))
    return sorted(codes)


def trim_constant(icp_kvco, iu_per_volt, level_span):
    """TRIM_P that gives Icp*Kvco = icp_kvco (A*Hz/V) at the reference it was counted at.

    iu_per_volt is the DAC unit current over vdd and level_span the precharge
    levels' difference as a fraction of vdd; the gain is the secant between them.
    """
    if not (icp_kvco > 0 and iu_per_volt > 0 and level_span > 0):
        raise ValueError("trim_constant: inputs must be positive")
    return icp_kvco * TRIM_WINDOW * level_span / (LOGIC_DIVIDE * REFERENCE_STEP * iu_per_volt)
