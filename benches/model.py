#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    block measurements, fitted model and transistor loop
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import banklaw, fit, params  # noqa: E402
from model.constants import REFERENCE_RANGE, REFERENCE_STEP, lock_reference  # noqa: E402
from sim import blocks, hdl, loopdeck, looprun, noisedecks, spice  # noqa: E402

GENERATOR = "benches/model.py (bench model)"
LOGIC_CASES = ("sweep", "chain", "refchange", "drift", "phases", "shortstandby", "halfcode")
LOGIC_SEED = 1
LOGIC_TIMEOUT = 4800

# Verilator gives these cases the same figures as Icarus in about a quarter
# of the CPU time; the logic bench runs them under both.
LOGIC_SIMULATOR = "verilator"


def report(figures):
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def model_figures(header, netlist, folder, corner, temp):
    """Measure every block, fit, write params.txt and judge the loop after trim."""
    vdd = loopdeck.header_vdd(header)
    data = blocks.measure_all(header, netlist, folder, temp, vdd)
    values = fit.parameters(data, vdd, temp, lock_reference(corner), blocks.PUMP_POINTS,
                            blocks.PUMP_CODE, blocks.VARACTOR_POINTS)
    params.write(os.path.join(folder, "params.txt"), values, f"{GENERATOR} at corner {corner}")
    save(os.path.join(folder, "measurements.json"), data, values)

    means, factor, curve, step_ratio = fit.measured_loop(values, data, blocks.PUMP_POINTS)
    records = fit.loop_points(values, means, factor, curve=curve, gain_ratio=step_ratio)
    low, high, peak = fit.worst(records)
    span, span_code, span_side, span_sign = fit.drift_span(values, curve, fit.BANK_CODES)
    spread, spread_code, spread_side = fit.kvco_spread(values, curve, fit.BANK_CODES)

    # the parameter file's curves against the measured ones
    errors = [abs(fit.frequency(values, code, vctrl) - freq)
              for (code, vctrl), freq in data["tuning"].items()]
    law_gain = fit.gain(values, 16, blocks.VMID) / curve.gain(16, blocks.VMID) - 1

    figures = {
        "bw_min_mhz": low["bandwidth"] / 1e6,
        "bw_max_mhz": high["bandwidth"] / 1e6,
        "peaking_db": peak["peaking"],
        "bw_min_code": low["code"],
        "bw_min_band": low["offset"],
        "bw_min_pump_code": low["pump"],
        "bw_max_code": high["code"],
        "bw_max_band": high["offset"],
        "bw_max_pump_code": high["pump"],
        "peaking_code": peak["code"],
        "peaking_band": peak["offset"],
        "tuning_fit_error_mhz": max(errors) / 1e6,
        "kvco_law_error_code16_pct": 100 * law_gain,
        "kvco_centre_code0_mhz_per_v": values["osc_k1_hz_per_v"] / 1e6,
        "kvco_step_mhz_per_v": min(step["gain"] for step in data["step_gain"]) / 1e6,
        "kvco_step_ratio_min": min(step_ratio(step["vctrl"]) for step in data["step_gain"]),
        "kvco_step_ratio_max": max(step_ratio(step["vctrl"]) for step in data["step_gain"]),
        "pfd_gain": values["pfd_gain"],
        "pfd_offset_ps": values["pfd_offset_s"] * 1e12,
        "var_c_mid_pf": values["var_c_mid_f"] * 1e12,
        "osc_tc_ppm_per_c": values["osc_tc_ppm_per_c"],
        "osc_start_mhz": values["osc_start_hz"] / 1e6,
        "osc_start_tau_ns": values["osc_start_tau_s"] * 1e9,
        "drift_span_c": span,
        "drift_span_code": span_code,
        "drift_span_band": span_side,
        "drift_span_direction": span_sign,
        "kvco_spread_pct": 100 * spread,
        "kvco_spread_code": spread_code,
        "kvco_spread_band": spread_side,
    }

    # The jitter is an estimate from simulated sensitivities and device
    # noise, since ngspice has no periodic noise analysis.
    noise_figures, frequencies, spectra = noisedecks.run_budget(
        header, netlist, folder, values, data, lock_reference(corner))
    noisedecks.write_csv(os.path.join(folder, "noise_budget.csv"), frequencies, spectra)
    print("noise: jitter_ps is an estimate from simulated sensitivities and device noise, "
          "not a simulation of noise in time")
    figures.update(noise_figures)
    return figures


def logic_figures(folder, params_path):
    """Corner-dependent cases of the logic bench on this run's own fit, each
    in its own simulator process, as the logic bench runs them."""
    sources = (hdl.plant_sources() + hdl.rtl_sources()
               + hdl.bench_sources("refsource.sv", "tb_logic.sv"))
    program = hdl.build(LOGIC_SIMULATOR, sources, "tb_logic", os.path.join(folder, "logic"))

    # The guard is generous because CI runs every corner's benches side by side.
    def run_case(name):
        return hdl.run(program, [f"params={params_path}", f"case={name}", f"seed={LOGIC_SEED}"],
                       cases=[name], timeout=LOGIC_TIMEOUT)

    with ThreadPoolExecutor(max_workers=len(LOGIC_CASES)) as pool:
        results = list(pool.map(run_case, LOGIC_CASES))
    cases = {}
    for result in results:
        for failure in result.failures:
            print("logic: " + " ".join(f"{key}={value}" for key, value in failure.items()))
        cases.update(result.cases)
    figures = {"logic_failures": sum(case["failures"] for case in cases.values())}

    # A case that never locked prints no time, so its row has no value and fails.
    for name in ("relock_us", "coldstart_us"):
        times = [case[name] for case in cases.values() if name in case]
        if times:
            figures[name] = max(times)
    return figures


def save(path, data, values):
    """Measurements and parameters of this run, for the record."""
    def plain(item):
        if isinstance(item, dict):
            return {str(key): plain(value) for key, value in item.items()}
        if isinstance(item, (list, tuple, np.ndarray)):
            return [plain(value) for value in item]
        if isinstance(item, (np.floating, np.integer)):
            return item.item()
        return item
    with open(path, "w") as handle:
        json.dump({"measurements": plain(data), "params": values}, handle, indent=1)


def reference(text):
    """Reference in Hz from MHz, within the specification's range and on the
    register's step."""
    try:
        value = float(text) * 1e6
    except ValueError:
        raise argparse.ArgumentTypeError(f"reference {text!r} is not a number of MHz") from None
    low, high = REFERENCE_RANGE
    if not low <= value <= high:
        raise argparse.ArgumentTypeError(f"reference {text} MHz is outside {low / 1e6:g} to "
                                         f"{high / 1e6:g} MHz")
    steps = value / REFERENCE_STEP
    if abs(steps - round(steps)) > 1e-6:
        raise argparse.ArgumentTypeError(f"reference {text} MHz is not a whole number of "
                                         f"{REFERENCE_STEP / 1e6:g} MHz register steps")
    return round(steps) * REFERENCE_STEP


def bank_code(text):
    """Bank code 0 to 16."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"bank code {text!r} is not a whole number") from None
    if not 0 <= value <= 16:
        raise argparse.ArgumentTypeError(f"bank code {value} is outside 0 to 16")
    return value


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true",
                        help="go on to the whole transistor loop and the model on the same step")
    parser.add_argument("--reference", type=reference, metavar="MHZ",
                        help="reference of the loop run (default: the corner's lock reference)")
    parser.add_argument("--code", type=bank_code, metavar="CODE",
                        help="bank code of the loop run (default: the law's nearest code)")
    args = parser.parse_args(argv)
    for name in ("reference", "code"):
        if getattr(args, name) is not None and not args.loop:
            parser.error(f"--{name} sets the loop run's {name} and needs --loop")
    return args


def main(argv=None):
    args = arguments(argv)
    header, netlist, folder, corner, temp = spice.bench_environment()

    figures = {}
    if args.loop:
        f_ref = args.reference if args.reference is not None else lock_reference(corner)
        figures.update(looprun.run(header, netlist, folder, f_ref, temp,
                                   f"{GENERATOR} at corner {corner}, loop option, "
                                   f"reference {f_ref / 1e6:g} MHz", code=args.code))
    else:
        wall_start = time.time()
        figures.update(model_figures(header, netlist, folder, corner, temp))
        figures.update(logic_figures(folder, os.path.join(folder, "params.txt")))
        figures.update(looprun.settle_figures(os.path.join(folder, "params.txt"),
                                              os.path.join(folder, "settle"),
                                              lock_reference(corner)))
        figures["bench_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        figures["bench_wall_s"] = time.time() - wall_start
    report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationFailed, banklaw.CalibrationFailed, blocks.MeasurementFailed,
            params.ParamsError, hdl.HdlError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
