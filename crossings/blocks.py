# ----------------------------------------------------------------------------
# blocks.py    block benches and targets at the crossings
# ----------------------------------------------------------------------------

import collections
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from crossings.output import OutputError  # noqa: E402
from model import loopdyn  # noqa: E402
from model.constants import N_DIVIDE  # noqa: E402

Check = collections.namedtuple("Check", "figure value unit limit ok")
Block = collections.namedtuple("Block", "name cells sources judge")

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

REFCLK_DUTY     = (40.0, 60.0)      # %
REFCLK_EDGE     = 150.0             # ps, 10 to 90 %
TSPC_TOGGLE     = 2.4               # GHz
BIAS_START      = 100.0             # ns
BIAS_LEAST      = 10.0              # uA on every output
BIAS_PD_LEAK    = 100.0             # nA
BIAS_WAKE_MATCH = 5.0               # % between first start and wake
RANGE_LOW       = 3.904             # GHz
RANGE_HIGH      = 4.096             # GHz
BAND_OVERLAP    = 30.0              # %
LAW_MARGIN      = 10.0              # %
START_MARGIN    = 2.0               # bias cell current over the least that starts
START_SWING     = 0.1               # V differential peak after 18 ns
PUMP_MISMATCH   = 5.0               # %, vctrl 0.4 to 1.3 V
PUMP_CODES      = (0, 6, 15)
PFD_PULSE       = (80.0, 200.0)     # ps
PFD_GAIN        = 5.0               # % from the large-signal slope, over +-20 ps
DRV_SWING       = 400.0             # mV peak-to-peak differential
DRV_DUTY        = (47.0, 53.0)      # %
BANDWIDTH       = (4.0, 6.0)        # MHz
PEAKING         = 1.5               # dB

# Plan's loop sizing, with which the filter's own spread is judged
LOOP_ICP_R      = 3.3               # V
LOOP_KVCO       = 110e6             # Hz/V
VARACTOR_C2     = 0.6e-12           # F on vctrl while oscillating
LOOP_REFERENCE  = 250e6             # Hz, sets the sampling delay


def within(value, low=-math.inf, high=math.inf):
    return math.isfinite(value) and low <= value <= high


def limit_text(low=None, high=None):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def check(figure, value, unit, low=None, high=None):
    ok = within(value, -math.inf if low is None else low, math.inf if high is None else high)
    return Check(figure, value, unit, limit_text(low, high), ok)


def worst(values, reference):
    """The value farthest from `reference`; the first of equals."""
    if not values:
        raise OutputError("no values to pick a worst from")
    return max(values, key=lambda value: abs(value - reference))


# ----------------------------------------------------------------------------
# refclk: real edges at both ends of the reference range
# ----------------------------------------------------------------------------

def judge_refclk(runs):
    figures = runs["refclk_buffer"]
    if figures.all("measure_failed"):
        raise OutputError(f"refclk measures failed at {figures.all('measure_failed')} MHz")
    frequencies = figures.all("freq_mhz")
    if sorted(round(f) for f in frequencies) != [244, 256]:
        raise OutputError(f"refclk ran at {frequencies} MHz, expected 244 and 256")
    duty = figures.all("duty_pct")
    rise = figures.all("rise_ps")
    fall = figures.all("fall_ps")
    if not len(duty) == len(rise) == len(fall) == 2:
        raise OutputError("refclk printed an incomplete set of figures")
    return [check("duty_pct", worst(duty, 50.0), "%", *REFCLK_DUTY),
            check("rise_ps", max(rise), "ps", high=REFCLK_EDGE),
            check("fall_ps", max(fall), "ps", high=REFCLK_EDGE)]


# ----------------------------------------------------------------------------
# div2_tspc: toggles at 2.4 GHz loaded by the next stage
# ----------------------------------------------------------------------------

def judge_div2_tspc(runs):
    return [check("fmax_ghz", runs["div_tspc_fmax"].one("fmax_ghz"), "GHz", low=TSPC_TOGGLE)]


# ----------------------------------------------------------------------------
# bias: starts within 100 ns from a ramp and from power-down, never at zero
# ----------------------------------------------------------------------------

def judge_bias(runs):
    figures = runs["bias_startup"]
    outputs = [figures.one(f"ib_{name}_ua") for name in ("vco", "cp", "div", "drv")]
    on = figures.one("ib_cp_ua")
    wake = figures.one("ib_cp_after_wake_ua")
    return [check("ib_least_ua", min(outputs), "uA", low=BIAS_LEAST),
            check("ib_vco_ua", figures.one("ib_vco_ua"), "uA", low=BIAS_LEAST),
            check("startup_after_ramp_ns", figures.one("startup_after_ramp_ns"), "ns", 0.0, BIAS_START),
            check("startup_after_pd_ns", figures.one("startup_after_pd_ns"), "ns", 0.0, BIAS_START),
            check("ib_cp_in_pd_na", figures.one("ib_cp_in_pd_na"), "nA", high=BIAS_PD_LEAK),
            check("wake_change_pct", 100.0 * (wake - on) / on, "%", -BIAS_WAKE_MATCH, BIAS_WAKE_MATCH)]


# ----------------------------------------------------------------------------
# lpf: the kit's spread of R, C1 and C2 against the loop rows
# ----------------------------------------------------------------------------

def filter_loop(r, c1, c2, delay):
    """Bandwidth (MHz) and peaking (dB) of the plan's loop on this filter."""
    icp = LOOP_ICP_R / r
    return (loopdyn.bandwidth(icp, r, c1, c2, LOOP_KVCO, N_DIVIDE, delay=delay) / 1e6,
            loopdyn.peaking_db(icp, r, c1, c2, LOOP_KVCO, N_DIVIDE, delay=delay))


def judge_lpf(runs):
    figures = runs["lpf_values"]
    r = figures.one("r_kohm", "") * 1e3
    c1 = figures.one("c1_pf", "") * 1e-12
    c2 = figures.one("c2_pf", "") * 1e-12 + VARACTOR_C2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise OutputError(f"lpf values out of range: R {r}, C1 {c1}, C2 {c2}")
    bandwidth, peaking = filter_loop(r, c1, c2, loopdyn.sampling_delay(LOOP_REFERENCE))
    return [Check("r_kohm", r / 1e3, "kOhm", "", True),
            Check("c1_pf", c1 * 1e12, "pF", "", True),
            Check("c2_pf", figures.one("c2_pf", ""), "pF", "", True),
            check("loop_bw_mhz", bandwidth, "MHz", *BANDWIDTH),
            check("loop_peaking_db", peaking, "dB", high=PEAKING)]


# ----------------------------------------------------------------------------
# oscillator: covers the range and starts on half its bias
# ----------------------------------------------------------------------------

def least_starting(figures):
    """Largest, over vctrl, of the least bias current above which every run starts (uA)."""
    runs = collections.defaultdict(list)
    for context in set(figures.contexts("late_v")):
        words = context.split()
        if len(words) != 4 or words[0] != "vctrl" or words[2] != "ibias":
            raise OutputError(f"osc_start_margin context {context!r} not understood")
        current = words[3].lower()
        scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(current[-1])
        if scale is None:
            raise OutputError(f"osc_start_margin current {words[3]!r} has no unit")
        runs[words[1]].append((float(current[:-1]) * scale, figures.one("late_v", context)))
    if len(runs) != 2:
        raise OutputError(f"osc_start_margin ran at vctrl {sorted(runs)}, expected two points")
    least = []
    for vctrl, points in runs.items():
        points.sort(reverse=True)
        if points[0][1] < START_SWING:
            return math.inf
        started = points[0][0]
        for current, swing in points:
            if swing < START_SWING:
                break
            started = current
        least.append(started)
    return max(least)


def judge_oscillator(runs):
    least = least_starting(runs["osc_start_margin"])
    supplied = runs["bias_startup"].one("ib_vco_ua")
    checks = [Check("least_start_ua", least, "uA", "", math.isfinite(least)),
              check("start_margin", supplied / least, "", low=START_MARGIN)]
    if "vco" in runs:
        vco = runs["vco"]
        checks += [check("cover_low_ghz", vco.one("cover_low_ghz"), "GHz", high=RANGE_LOW),
                   check("cover_high_ghz", vco.one("cover_high_ghz"), "GHz", low=RANGE_HIGH),
                   check("overlap_min_pct", vco.one("overlap_min_pct"), "%", low=BAND_OVERLAP),
                   check("law_margin_pct", vco.one("law_margin_pct"), "%", low=LAW_MARGIN)]
    return checks


# ----------------------------------------------------------------------------
# cp: up and dn matched within 5 % over the vctrl range
# ----------------------------------------------------------------------------

def judge_cp(runs):
    figures = runs["cp_currents"]
    mismatch = []
    for code in PUMP_CODES:
        mismatch += [100.0 * figures.one(f"mmax_{code}"), 100.0 * figures.one(f"mmin_{code}")]
    checks = [check("mismatch_pct", worst(mismatch, 0.0), "%", -PUMP_MISMATCH, PUMP_MISMATCH)]
    for code in (PUMP_CODES[0], PUMP_CODES[-1]):
        current = 0.5e6 * (figures.one(f"iu_{code}") + figures.one(f"id_{code}"))
        checks.append(Check(f"icp_code{code}_ua", current, "uA", "", current > 0))
    return checks


# ----------------------------------------------------------------------------
# pfd: full-swing pulses of 80 to 200 ps, gain near zero within 5 % of linear
# ----------------------------------------------------------------------------

def judge_pfd(runs):
    figures = runs["pfd"]
    gain = 100.0 * (figures.one("kpd", "") - 1.0)
    return [check("pulse_min_ps", figures.one("pulse_min_ps", ""), "ps", *PFD_PULSE),
            check("pulse_max_ps", figures.one("pulse_max_ps", ""), "ps", *PFD_PULSE),
            check("gain_error_pct", gain, "%", -PFD_GAIN, PFD_GAIN),
            Check("offset_ps", figures.one("offset_ps", ""), "ps", "", True)]


# ----------------------------------------------------------------------------
# div2_cml: divides 3.3 to 4.7 GHz from the tank's weakest swing
# ----------------------------------------------------------------------------

def judge_div2_cml(runs):
    figures = runs["div"]
    return [check("failed_frequencies", figures.one("fails", ""), "", high=0),
            Check("margin_db", figures.one("margin_db", ""), "dB", "", True)]


# ----------------------------------------------------------------------------
# drv: 400 mV into the termination with the duty cycle held
# ----------------------------------------------------------------------------

def judge_drv(runs):
    figures = runs["drv"]
    return [check("swing_mv", figures.one("swing_mv"), "mV", low=DRV_SWING),
            check("duty_pct", figures.one("duty_pct"), "%", *DRV_DUTY)]


# ----------------------------------------------------------------------------
# Blocks in run order, with the decks (or bench) whose figures each needs
# ----------------------------------------------------------------------------

BLOCKS = (
    Block("refclk",     ("refclk",),                    ("refclk_buffer",),                      judge_refclk),
    Block("div2_tspc",  ("div2_tspc",),                 ("div_tspc_fmax",),                      judge_div2_tspc),
    Block("bias",       ("bias",),                      ("bias_startup",),                       judge_bias),
    Block("lpf",        ("lpf",),                       ("lpf_values",),                         judge_lpf),
    Block("oscillator", ("vco", "bank", "coil"),        ("vco", "osc_start_margin", "bias_startup"),  judge_oscillator),
    Block("cp",         ("cp",),                        ("cp_currents",),                        judge_cp),
    Block("pfd",        ("pfd",),                       ("pfd",),                                judge_pfd),
    Block("div2_cml",   ("div2_cml",),                  ("div",),                                judge_div2_cml),
    Block("drv",        ("drv",),                       ("drv",),                                judge_drv),
)

# Deck of each source; "vco" is the sign-off bench script, run apart
DECKS = {
    "refclk_buffer": "benches/blocks/refclk_buffer.sp",
    "div_tspc_fmax": "benches/blocks/div_tspc_fmax.sp",
    "bias_startup":  "benches/blocks/bias_startup.sp",
    "lpf_values":    "benches/blocks/lpf_values.sp",
    "osc_start_margin": "crossings/osc_start_margin.sp",
    "cp_currents":   "benches/blocks/cp_currents.sp",
    "pfd":           "benches/pfd.sp",
    "div":           "benches/div.sp",
    "drv":           "benches/drv.sp",
}
