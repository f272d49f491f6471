# ----------------------------------------------------------------------------
# presets.py    bank code, vctrl and pump code from two codes
# ----------------------------------------------------------------------------
"""The exact bank law fitted to codes 0 and 16 at the centre vctrl picks the
bank code of the target.  The gain at that code is scaled from both ends by
the cube law, vctrl is placed where the gain meets the target, and the pump
code follows from the law's frequency of the code (the trim from frequency
alone that the first transistor loop used).
"""

from model import banklaw, loopdyn
from model.constants import PUMP_BASE, PUMP_NOMINAL, PUMP_NOMINAL_FREQUENCY, PUMP_UNIT

CENTRE = 0.85
UPPER = 1.05
VCTRL_RANGE = (0.4, 1.3)


def presets(points, f_target, code=None):
    """Bank code, vctrl and pump code from f at codes 0 and 16, vctrl CENTRE and UPPER.

    points: {(code, vctrl): f in Hz}; code: the bank code to take instead of
    the law's nearest one.
    """
    law = banklaw.fit(0, points[0, CENTRE], 16, points[16, CENTRE])
    if code is None:
        code = int(min(max(round(law.code_for(f_target)), 0), 16))
    elif code not in range(17):
        raise ValueError(f"bank code {code!r} outside 0 to 16")
    f_code = law.freq(code)

    # gain at the chosen code, scaled from both ends by the cube law
    gains = []
    for end in (0, 16):
        gain = (points[end, UPPER] - points[end, CENTRE]) / (UPPER - CENTRE)
        gains.append(banklaw.kvco_scale(gain, points[end, CENTRE], f_code))
    kvco = 0.5 * (gains[0] + gains[1])
    if not kvco > 0:
        raise ValueError(f"oscillator gain {kvco:.3g} Hz/V is not positive")

    vctrl = CENTRE + (f_target - f_code) / kvco
    vctrl = min(max(vctrl, VCTRL_RANGE[0]), VCTRL_RANGE[1])
    pump = loopdyn.pump_code_out(f_code, PUMP_NOMINAL_FREQUENCY, PUMP_NOMINAL, PUMP_BASE, PUMP_UNIT)
    return {"code": code, "f_code": f_code, "kvco": kvco, "kvco_spread": gains[0] / gains[1],
            "vctrl": vctrl, "pump": pump, "cu_ratio": law.ratio}
