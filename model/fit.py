# ----------------------------------------------------------------------------
# fit.py    model parameters and loop figures from block measurements
# ----------------------------------------------------------------------------
"""The oscillator follows the exact bank law at its centre vctrl, and the
parameter file's tuning curve is the quadratic of code 0 scaled to each code
by the cube of frequency:

    f(k, v) = fc(k) + (k1*x + k2*x^2) * (fc(k)/f0)^3,   x = v - vmid
    fc(k)   = f0 / sqrt(1 + k*ratio)

The loop figures use the measured curves instead (MeasuredCurve), a cubic
spline through each measured code's points, because the staggered varactor
segments leave a ripple in the gain that a parabola over the whole range
smooths away.  They are taken at every bank code from 0.4 band below its
centre to 0.4 band above in steps of 0.05 band, with the pump code that the
trim gives from the two gain counts under every window phase and slip.
"""

import math

import numpy as np

from model import loopdyn, trim
from model.constants import N_DIVIDE, TRIM_P

VMID = 0.85
VCTRL_RANGE = (0.4, 1.3)
DRIFT_OFFSET = 0.35             # bands from centre, the worst lock the band search leaves
BANK_CODES = range(17)
BAND_OFFSETS = tuple(round(0.05 * step, 2) for step in range(-8, 9))


class FitFailed(ValueError):
    """The measurements cannot give a parameter."""


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def quadratic(points):
    """(value at VMID, slope, curvature) of a least-squares parabola in v - VMID."""
    volts = np.array(sorted(points), dtype=float)
    values = np.array([points[v] for v in sorted(points)], dtype=float)
    if volts.size < 3 or not np.all(np.isfinite(values)):
        raise FitFailed(f"quadratic: need three finite points, got {points}")
    curvature, slope, value = np.polyfit(volts - VMID, values, 2)
    return float(value), float(slope), float(curvature)


def oscillator(tuning):
    """osc_* parameters from {(code, vctrl): Hz} at codes 0 and 16."""
    curves = {}
    for (code, vctrl), freq in tuning.items():
        curves.setdefault(code, {})[vctrl] = freq
    if 0 not in curves or 16 not in curves:
        raise FitFailed("oscillator: codes 0 and 16 are both needed")
    f0, k1, k2 = quadratic(curves[0])
    f16 = quadratic(curves[16])[0]
    ratio = ((f0 / f16) ** 2 - 1.0) / 16
    if not ratio > 0 or not k1 > 0:
        raise FitFailed(f"oscillator: ratio {ratio:.4g} and gain {k1:.4g} must be positive")
    return {"osc_f0_hz": f0, "osc_ratio": ratio, "osc_vmid_v": VMID,
            "osc_k1_hz_per_v": k1, "osc_k2_hz_per_v2": k2}


def centre(params, code):
    return params["osc_f0_hz"] / math.sqrt(1.0 + code * params["osc_ratio"])


def frequency(params, code, vctrl):
    fc = centre(params, code)
    x = vctrl - params["osc_vmid_v"]
    scale = (fc / params["osc_f0_hz"]) ** 3
    return fc + (params["osc_k1_hz_per_v"] * x + params["osc_k2_hz_per_v2"] * x * x) * scale


def gain(params, code, vctrl):
    fc = centre(params, code)
    x = vctrl - params["osc_vmid_v"]
    scale = (fc / params["osc_f0_hz"]) ** 3
    return (params["osc_k1_hz_per_v"] + 2 * params["osc_k2_hz_per_v2"] * x) * scale


def lock_point(params, code, offset, curve=None):
    """vctrl at which code sits `offset` bands from its centre (band = span over 0.4 to 1.3 V)."""
    curve = curve or LawCurve(params)
    low, high = VCTRL_RANGE
    band = curve.frequency(code, high) - curve.frequency(code, low)
    target = curve.centre(code) + offset * band
    if not curve.frequency(code, low) <= target <= curve.frequency(code, high):
        raise FitFailed(f"lock_point: code {code} does not reach {offset} band")
    return bisect_vctrl(curve, code, target), target


def plant_vctrl(params, code, f_target):
    """vctrl at which the plant's oscillator (the law and its gain) runs at
    f_target on `code`."""
    curve = LawCurve(params)
    low, high = VCTRL_RANGE
    if not curve.frequency(code, low) <= f_target <= curve.frequency(code, high):
        raise FitFailed(f"plant_vctrl: code {code} does not reach {f_target / 1e9:.6f} GHz "
                        f"over {low} to {high} V")
    return bisect_vctrl(curve, code, f_target)


def bisect_vctrl(curve, code, target):
    """vctrl in VCTRL_RANGE where a rising tuning curve meets target."""
    a, b = VCTRL_RANGE
    for _ in range(60):
        middle = 0.5 * (a + b)
        if curve.frequency(code, middle) < target:
            a = middle
        else:
            b = middle
    return 0.5 * (a + b)


class LawCurve:
    """Tuning curves of the parameter file: code 0's quadratic scaled by the cube law."""

    def __init__(self, params):
        self.params = params

    def frequency(self, code, vctrl):
        return frequency(self.params, code, vctrl)

    def gain(self, code, vctrl):
        return gain(self.params, code, vctrl)

    def centre(self, code):
        return self.frequency(code, VMID)


class Spline:
    """Not-a-knot cubic spline through {x: y}, with its first derivative.

    Beyond the end points each end's cubic is carried on.
    """

    def __init__(self, points):
        x = np.array(sorted(points), dtype=float)
        y = np.array([points[key] for key in sorted(points)], dtype=float)
        if x.size < 4 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise FitFailed(f"Spline: need four finite points, got {points}")
        h = np.diff(x)
        if np.any(h <= 0):
            raise FitFailed(f"Spline: repeated abscissa in {sorted(points)}")

        # second-order coefficients c from the continuity of the slope, and
        # not-a-knot at both ends (one cubic over the first and last two spans)
        size = x.size
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)
        for i in range(1, size - 1):
            matrix[i, i - 1:i + 2] = (h[i - 1], 2 * (h[i - 1] + h[i]), h[i])
            rhs[i] = 3 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
        matrix[0, :3] = (h[1], -(h[0] + h[1]), h[0])
        matrix[-1, -3:] = (h[-1], -(h[-2] + h[-1]), h[-2])
        c = np.linalg.solve(matrix, rhs)
        self.x, self.y, self.c = x, y, c
        self.b = (y[1:] - y[:-1]) / h - h * (2 * c[:-1] + c[1:]) / 3
        self.d = (c[1:] - c[:-1]) / (3 * h)

    def _span(self, value):
        index = int(np.clip(np.searchsorted(self.x, value) - 1, 0, self.x.size - 2))
        return index, value - self.x[index]

    def __call__(self, value):
        i, t = self._span(value)
        return float(self.y[i] + t * (self.b[i] + t * (self.c[i] + t * self.d[i])))

    def slope(self, value):
        i, t = self._span(value)
        return float(self.b[i] + t * (2 * self.c[i] + 3 * t * self.d[i]))


class MeasuredCurve:
    """Spline of each measured code's tuning points, carried to other codes by the law.

    The centre's departure from the law, and the curve about its centre over
    the cube-law scale, are each interpolated across code through the
    measured codes (a polynomial of one degree less than their number), so
    the curve passes through every measured point and its gain is the local
    slope of the measured curves.
    """

    def __init__(self, tuning, params):
        self.params = params
        curves = {}
        for (code, vctrl), freq in tuning.items():
            curves.setdefault(code, {})[vctrl] = freq
        self.codes = sorted(curves)
        if len(self.codes) < 2:
            raise FitFailed("MeasuredCurve: need at least two codes")
        self.splines, self.middles, self.scales, ratios = [], [], [], []
        for code in self.codes:
            spline = Spline(curves[code])
            law, scale = self._law(code)
            self.splines.append(spline)
            self.middles.append(spline(VMID))
            self.scales.append(scale)
            ratios.append(spline(VMID) / law)
        self.ratio = np.polyfit(self.codes, ratios, len(self.codes) - 1)

    def _law(self, code):
        law = centre(self.params, code)
        return law, (law / self.params["osc_f0_hz"]) ** 3

    def _weights(self, code):
        """Lagrange weights of the measured codes at `code`."""
        weights = []
        for own in self.codes:
            weight = 1.0
            for other in self.codes:
                if other != own:
                    weight *= (code - other) / (own - other)
            weights.append(weight)
        return weights

    def frequency(self, code, vctrl):
        law, scale = self._law(code)
        shape = sum(weight * (spline(vctrl) - middle) / own
                    for weight, spline, middle, own in zip(self._weights(code), self.splines,
                                                           self.middles, self.scales))
        return law * float(np.polyval(self.ratio, code)) + scale * shape

    def gain(self, code, vctrl):
        _, scale = self._law(code)
        return scale * sum(weight * spline.slope(vctrl) / own
                           for weight, spline, own in zip(self._weights(code), self.splines,
                                                          self.scales))

    def centre(self, code):
        return self.frequency(code, VMID)


class StepCurve:
    """A measured curve with its gain scaled by the step gain's ratio, from
    VMID outwards: the gain that the loop sees and the settled frequencies
    that the trim's counts see.

    The tuning decks read the tank before its tail and bias have settled, so
    their slope runs a few percent above the settled one, and the step decks
    measure the settled gain.  Frequencies are tabulated on a 2.5 mV grid
    over VCTRL_RANGE for each code and interpolated with the gain as slope.
    """

    GRID = np.linspace(VCTRL_RANGE[0], VCTRL_RANGE[1], 361)

    def __init__(self, curve, ratio):
        self.curve, self.ratio = curve, ratio
        self.tables = {}

    def gain(self, code, vctrl):
        factor = self.ratio(vctrl)
        if not factor > 0:
            raise FitFailed(f"StepCurve: gain ratio {factor} at {vctrl:.3f} V")
        return self.curve.gain(code, vctrl) * factor

    def _table(self, code):
        if code not in self.tables:
            grid = self.GRID
            gains = np.array([self.gain(code, vctrl) for vctrl in grid])
            steps = np.diff(grid)
            middles = np.array([self.gain(code, vctrl) for vctrl in grid[:-1] + steps / 2])
            rises = steps * (gains[:-1] + 4 * middles + gains[1:]) / 6
            freqs = np.concatenate([[0.0], np.cumsum(rises)])
            freqs += self.curve.centre(code) - np.interp(VMID, grid, freqs)
            self.tables[code] = (freqs, gains)
        return self.tables[code]

    def frequency(self, code, vctrl):
        freqs, gains = self._table(code)
        grid = self.GRID
        if vctrl <= grid[0]:
            return float(freqs[0] + gains[0] * (vctrl - grid[0]))
        if vctrl >= grid[-1]:
            return float(freqs[-1] + gains[-1] * (vctrl - grid[-1]))
        i = min(int(np.searchsorted(grid, vctrl)) - 1, grid.size - 2)
        h = grid[i + 1] - grid[i]
        t = (vctrl - grid[i]) / h
        return float((2 * t ** 3 - 3 * t ** 2 + 1) * freqs[i] + (t ** 3 - 2 * t ** 2 + t) * h * gains[i]
                     + (-2 * t ** 3 + 3 * t ** 2) * freqs[i + 1] + (t ** 3 - t ** 2) * h * gains[i + 1])

    def centre(self, code):
        return self.curve.centre(code)


def drift_span(params, curve, codes, offset=DRIFT_OFFSET):
    """Least temperature change, in either direction, that a lock `offset`
    bands either side of a code's centre survives before the loop needs vctrl
    outside VCTRL_RANGE; (degrees C, code, offset, sign of the change).

    A fixed code's frequency scales as 1 + tc*dT, so the loop holds its lock
    frequency while f_lock / (1 + tc*dT) stays inside the code's band.
    """
    tc = params["osc_tc_ppm_per_c"] * 1e-6
    if tc == 0 or not math.isfinite(tc):
        raise FitFailed(f"drift_span: no usable drift ({params['osc_tc_ppm_per_c']} ppm/C)")
    low, high = VCTRL_RANGE
    worst = None
    for code in codes:
        ends = (curve.frequency(code, low), curve.frequency(code, high))
        for side in (-offset, offset):
            _, f_lock = lock_point(params, code, side, curve)
            for end in ends:
                change = (f_lock / end - 1.0) / tc
                candidate = (abs(change), code, side, 1 if change > 0 else -1)
                if worst is None or candidate[0] < worst[0]:
                    worst = candidate
    if worst is None:
        raise FitFailed("drift_span: no codes")
    return worst


def kvco_spread(params, curve, codes, offsets=BAND_OFFSETS):
    """Largest relative change of the gain at `offsets` bands from a code's
    centre against the gain at the centre; (fraction, code, offset)."""
    worst = None
    for code in codes:
        centre = curve.gain(code, lock_point(params, code, 0.0, curve)[0])
        if not centre > 0:
            raise FitFailed(f"kvco_spread: gain {centre} at the centre of code {code}")
        for offset in offsets:
            if offset == 0:
                continue
            gain = curve.gain(code, lock_point(params, code, offset, curve)[0])
            candidate = (abs(gain / centre - 1.0), code, offset)
            if worst is None or candidate[0] > worst[0]:
                worst = candidate
    if worst is None:
        raise FitFailed("kvco_spread: no codes or offsets")
    return worst


def step_ratio(curve, steps):
    """Gain from a small vctrl step over the tuning curve's gain at the same
    code and vctrl, as a function of vctrl (linear between the measured
    points, constant beyond them)."""
    points = []
    for step in steps:
        static = curve.gain(step["code"], step["vctrl"])
        if not static > 0 or not step["gain"] > 0:
            raise FitFailed(f"step_ratio: step gain {step['gain']:.4g} against curve gain "
                            f"{static:.4g} at code {step['code']}, {step['vctrl']} V")
        points.append((step["vctrl"], step["gain"] / static))
    if not points:
        raise FitFailed("step_ratio: no step gain")
    points.sort()
    volts = [point[0] for point in points]
    ratios = [point[1] for point in points]
    if len(set(volts)) != len(volts):
        raise FitFailed(f"step_ratio: repeated vctrl in {volts}")
    return lambda vctrl: float(np.interp(vctrl, volts, ratios))


def step_law(params, steps):
    """(k1, k2) of the law that meet the step gains: scaled by the one ratio
    for a single step, a least-squares line of gain against vctrl otherwise."""
    ratio = step_ratio(LawCurve(params), steps)
    if len(steps) == 1:
        factor = ratio(steps[0]["vctrl"])
        return params["osc_k1_hz_per_v"] * factor, params["osc_k2_hz_per_v2"] * factor
    rows, gains = [], []
    for step in steps:
        scale = (centre(params, step["code"]) / params["osc_f0_hz"]) ** 3
        rows.append([scale, 2 * scale * (step["vctrl"] - params["osc_vmid_v"])])
        gains.append(step["gain"])
    (k1, k2), *_ = np.linalg.lstsq(np.array(rows), np.array(gains), rcond=None)
    return float(k1), float(k2)


def varactor(params, vctrl):
    """Varactor capacitance on vctrl, parabola through the three measured points."""
    volts = [VCTRL_RANGE[0], VMID, VCTRL_RANGE[1]]
    caps = [params["var_c_lo_f"], params["var_c_mid_f"], params["var_c_hi_f"]]
    return float(np.polyval(np.polyfit(volts, caps, 2), vctrl))


# ----------------------------------------------------------------------------
# Whole parameter set
# ----------------------------------------------------------------------------

def pump_means(pump):
    """Mean of up and down current at every code, at the centre vctrl."""
    return 0.5 * (np.asarray(pump["up"]) + np.asarray(pump["dn"]))


# Names that a warm phase step at a constant temperature never reads: the
# drift with temperature, the start-up after power-up, the lock window and
# the bias cell's start.  The loop bench does not measure them and writes
# them as zero.
NOT_IN_STEP = ("osc_tc_ppm_per_c", "osc_start_hz", "osc_start_tau_s", "osc_start_delay_s",
               "ld_window_s", "bias_start_s")


def parameters(data, vdd, temp, f_ref, pump_points, pump_code, vctrl_points):
    """Every name of the parameter file from one corner's measurements."""
    params = _step_names(data, vdd, temp, f_ref, pump_points, pump_code, vctrl_points)

    (t_base, t_moved), (f_base, f_moved) = data["drift"]["temps"], data["drift"]["freqs"]
    params["osc_tc_ppm_per_c"] = (f_moved - f_base) / f_base / (t_moved - t_base) * 1e6

    start = data["startup"]
    params.update({"osc_start_hz": start["start_hz"], "osc_start_tau_s": start["start_tau"],
                   "osc_start_delay_s": start["start_delay"]})

    windows = data["ld"]
    params["ld_window_s"] = ld_window([run["phase"] for run in windows],
                                      [run["dirty"] for run in windows])
    params["bias_start_s"] = data["bias_start"]
    return params


def step_parameters(data, vdd, temp, f_ref, pump_points, pump_code, vctrl_points):
    """The names a warm phase step reads, from its measurements, and every
    name of NOT_IN_STEP at zero."""
    params = _step_names(data, vdd, temp, f_ref, pump_points, pump_code, vctrl_points)
    params.update(dict.fromkeys(NOT_IN_STEP, 0.0))
    return params


def _step_names(data, vdd, temp, f_ref, pump_points, pump_code, vctrl_points):
    """Every name but those of NOT_IN_STEP, so that a set missing one of them
    fails when it is written."""
    params = {"vdd_v": vdd, "temp_c": temp, "f_ref_hz": f_ref}
    params.update(oscillator(data["tuning"]))

    # The loop sees the gain of a small step, not the slope of the static
    # curve, so the law's gain terms are fitted to the step gains.
    params["osc_k1_hz_per_v"], params["osc_k2_hz_per_v2"] = step_law(params, data["step_gain"])

    caps = data["varactor"]
    params.update({"var_c_lo_f": caps[vctrl_points[0]], "var_c_mid_f": caps[vctrl_points[1]],
                   "var_c_hi_f": caps[vctrl_points[2]]})
    if min(caps.values()) <= 0:
        raise FitFailed(f"varactor capacitance not positive: {caps}")

    r, c1, c2 = data["lpf"]
    params.update({"lpf_r_ohm": r, "lpf_c1_f": c1, "lpf_c2_f": c2})

    pump = data["pump"]
    means = pump_means(pump)
    iu, i0 = np.polyfit(np.arange(means.size), means, 1)
    up, dn = np.asarray(pump["up_vctrl"]), np.asarray(pump["dn_vctrl"])
    mismatch = (up - dn) / (0.5 * (up + dn))
    slope = np.polyfit(np.asarray(pump_points), mismatch, 1)[0]
    params.update({"cp_i0_a": float(i0), "cp_iu_a": float(iu),
                   "cp_mismatch": float((pump["up"][pump_code] - pump["dn"][pump_code])
                                        / means[pump_code]),
                   "cp_mismatch_per_v": float(slope)})

    fractions = data["precharge"]["fractions"]
    params.update({f"pre_frac{level}": fractions[level] for level in range(4)})
    params["pre_tau_s"] = data["precharge"]["tau"]

    runs = data["kpd"]
    phases = np.array([run["phase"] for run in runs])
    charges = np.array([run["charge"] for run in runs])
    slope, intercept = np.polyfit(phases, charges, 1)
    if not slope > 0:
        raise FitFailed(f"detector charge falls with phase (slope {slope:.3g} C/s)")
    params["pfd_gain"] = float(slope / means[pump_code])
    params["pfd_offset_s"] = float(-intercept / slope)
    params["pfd_reset_s"] = float(np.mean([run["reset"] for run in runs]))
    params["ref_delay_s"] = float(np.mean([run["ref_delay"] for run in runs]))
    params["div_delay_s"] = data["div_delay"]
    return params


def ld_window(phases, dirty):
    """Midpoint between the largest clean phase and the smallest dirty one."""
    pairs = sorted(zip(phases, dirty))
    clean = [phase for phase, flag in pairs if not flag]
    marked = [phase for phase, flag in pairs if flag]
    if not clean or not marked:
        raise FitFailed("ld_window: every phase gave the same ld")
    if max(clean) > min(marked):
        raise FitFailed("ld_window: ld is not monotonic in phase")
    return 0.5 * (max(clean) + min(marked))


# ----------------------------------------------------------------------------
# Loop after trim
# ----------------------------------------------------------------------------

def pump_current(means, factor, code):
    """Measured current of a DAC code at the centre vctrl, times the vctrl factor."""
    return float(means[code]) * factor


def measured_loop(params, data, pump_points):
    """(means, vctrl_factor, curve, gain_ratio) of loop_points from one run's
    block measurements: the pump's mean currents and their vctrl factor, the
    measured tuning curves, and the step gain's ratio to them."""
    pump = data["pump"]
    factor = vctrl_factor(pump_points, pump["up_vctrl"], pump["dn_vctrl"])
    curve = MeasuredCurve(data["tuning"], params)
    return pump_means(pump), factor, curve, step_ratio(curve, data["step_gain"])


def point_figures(params, means, vctrl_factor, curve, gain_ratio, code, vctrl, pump, f_ref,
                  delay=True):
    """Bandwidth and peaking of the loop at one bank code, vctrl and DAC code,
    with the terms they come from; arguments as in loop_points."""
    factor = gain_ratio(vctrl)
    if not factor > 0:
        raise FitFailed(f"loop_points: gain ratio {factor} at {vctrl:.3f} V")
    kvco = curve.gain(code, vctrl) * factor
    c2 = params["lpf_c2_f"] + varactor(params, vctrl)
    icp = pump_current(means, vctrl_factor(vctrl), pump)
    loop = (icp, params["lpf_r_ohm"], params["lpf_c1_f"], c2, kvco, N_DIVIDE)
    extra = {"kpd": params["pfd_gain"],
             "delay": loopdyn.sampling_delay(f_ref) if delay else 0.0}
    return {"code": code, "vctrl": vctrl, "pump": pump, "kvco": kvco, "c2": c2, "icp": icp,
            "bandwidth": loopdyn.bandwidth(*loop, **extra),
            "peaking": loopdyn.peaking_db(*loop, **extra)}


def loop_points(params, means, vctrl_factor, trim_p=TRIM_P, delay=True, curve=None,
                pump_codes=None, gain_ratio=1.0):
    """Bandwidth and peaking at every code and band point, over every trim outcome.

    means: measured mean pump current of each DAC code at the centre vctrl;
    vctrl_factor(v): the pump current at v relative to the centre; curve:
    the oscillator's tuning curves (the parameter file's by default);
    gain_ratio(v): the loop's gain over the curve's (step_ratio), a number
    or a function of vctrl.  The trim's counts and the band points are taken
    on the curve with its gain so scaled (StepCurve).  pump_codes(code, f_low,
    f_high, f_ref): the driven DAC codes, by default every outcome of the
    gain-count trim.
    """
    ratio = gain_ratio if callable(gain_ratio) else (lambda vctrl: gain_ratio)
    curve = curve or LawCurve(params)
    settled = StepCurve(curve, ratio)
    if pump_codes is None:
        def pump_codes(code, f_low, f_high, f_ref):
            return trim.code_spread(f_low, f_high, f_ref, trim_p)
    vdd = params["vdd_v"]
    levels = (params["pre_frac0"] * vdd, params["pre_frac3"] * vdd)
    records = []
    for code in BANK_CODES:
        f_low = settled.frequency(code, levels[0])
        f_high = settled.frequency(code, levels[1])
        for offset in BAND_OFFSETS:
            vctrl, f_lock = lock_point(params, code, offset, settled)
            f_ref = f_lock / N_DIVIDE
            for pump in pump_codes(code, f_low, f_high, f_ref):
                record = point_figures(params, means, vctrl_factor, curve, ratio, code, vctrl,
                                       pump, f_ref, delay)
                record["offset"] = offset
                records.append(record)
    return records


def worst(records):
    """Least and greatest bandwidth and greatest peaking, each with its record."""
    if not records:
        raise FitFailed("worst: no loop points")
    low = min(records, key=lambda record: record["bandwidth"])
    high = max(records, key=lambda record: record["bandwidth"])
    peak = max(records, key=lambda record: record["peaking"])
    return low, high, peak


def vctrl_factor(points, up, dn):
    """Callable giving the mean pump current at v relative to the centre vctrl."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    points = np.asarray(points, dtype=float)
    if not points.size == up.size == dn.size:
        raise FitFailed("vctrl_factor: garbled pump sweep")
    means = 0.5 * (up + dn)
    if points.size < 2 or np.any(means <= 0):
        raise FitFailed("vctrl_factor: garbled pump sweep")
    centre_value = np.interp(VMID, points, means)
    return lambda vctrl: float(np.interp(vctrl, points, means) / centre_value)
