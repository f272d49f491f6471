# ----------------------------------------------------------------------------
# test_stress.py    device voltage measurement on known answers
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from sim import stress

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("osc_stress",
                                              os.path.join(ROOT, "benches", "osc_stress.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

TIME = np.linspace(0.0, 2e-9, 2001)
PHASE = 2 * np.pi * 4e9 * TIME


def const(value):
    return np.full_like(TIME, value)


def sine(mean, amplitude, shift=0.0):
    return mean + amplitude * np.sin(PHASE + shift)


# ----------------------------------------------------------------------------
# Transistor pairs
# ----------------------------------------------------------------------------

def test_gate_drain_worst():
    # off switch: gate low, drain swinging above the supply
    values = stress.transistor_stress("n", sine(1.5, 0.7), const(0.0), const(0.2),
                                      const(0.3), const(0.5))
    assert values["gate-drain"] == pytest.approx(2.2, abs=1e-4)
    assert values["gate-source"] == pytest.approx(0.2)
    assert values["gate-bulk"] == pytest.approx(0.3)
    assert values["drain-source"] == pytest.approx(2.0, abs=1e-4)
    assert values["drain-bulk"] == pytest.approx(1.9, abs=1e-4)
    assert stress.worst_pair(values) == ("gate-drain", pytest.approx(2.2, abs=1e-4))


def test_amplitude_counts_once():
    # peak, not peak to peak and not half of it
    values = stress.transistor_stress("n", sine(1.0, 0.5), const(0.0), const(0.0),
                                      const(0.0), const(0.5))
    assert values["gate-drain"] == pytest.approx(1.5, abs=1e-4)


def test_drain_bulk_worst():
    values = stress.transistor_stress("n", sine(2.0, 0.4), const(1.2), const(1.0),
                                      const(0.0), const(0.5))
    assert values["drain-bulk"] == pytest.approx(2.4, abs=1e-4)
    assert values["gate-bulk"] == pytest.approx(1.2)
    assert values["gate-drain"] == pytest.approx(1.2, abs=1e-4)
    assert stress.worst_pair(values)[0] == "drain-bulk"


def test_source_bulk_worst():
    # the same device with source and drain swapped
    values = stress.transistor_stress("n", const(1.0), const(1.2), sine(2.0, 0.4),
                                      const(0.0), const(0.5))
    assert values["source-bulk"] == pytest.approx(2.4, abs=1e-4)
    assert values["drain-bulk"] == pytest.approx(1.0)
    assert stress.worst_pair(values)[0] == "source-bulk"


def test_inverted_varactor_judged_gate_to_channel():
    # gate 1.5 to 2.3 V over a channel at 0.4 V with vth 0.8 V: always inverted
    values = stress.transistor_stress("n", const(0.4), sine(1.9, 0.4), const(0.4),
                                      const(0.0), const(0.8))
    assert values["gate-bulk"] == 0.0
    assert values["gate-source"] == pytest.approx(1.9, abs=1e-4)
    assert stress.worst_pair(values) == ("gate-source", pytest.approx(1.9, abs=1e-4))


def test_open_varactor_judged_gate_to_bulk():
    # the same gate over a channel at 1.3 V with vth 1.0 V is never inverted
    values = stress.transistor_stress("n", const(1.3), sine(1.9, 0.3), const(1.3),
                                      const(0.0), const(1.0))
    assert values["gate-bulk"] == pytest.approx(2.2, abs=1e-4)
    assert values["gate-source"] == pytest.approx(0.9, abs=1e-4)
    assert stress.worst_pair(values)[0] == "gate-bulk"


def test_gate_bulk_only_where_open():
    # inverted while the gate is at 2.4 V, open while it is at 1.4 V
    gate = np.where(TIME < 1e-9, 2.4, 1.4)
    values = stress.transistor_stress("n", const(1.0), gate, const(1.0), const(0.0),
                                      const(0.5))
    assert values["gate-bulk"] == pytest.approx(1.4)
    assert values["gate-source"] == pytest.approx(1.4)


def test_threshold_follows_time():
    # the same gate, open while the threshold is high, inverted after it drops
    threshold = np.where(TIME < 1e-9, 1.5, 0.3)
    gate = np.where(TIME < 1e-9, 2.0, 2.3)
    values = stress.transistor_stress("n", const(1.0), gate, const(1.0), const(0.0), threshold)
    assert values["gate-bulk"] == pytest.approx(2.0)


def test_pmos_inversion_uses_threshold_magnitude():
    # gate 1.5 V below a channel at 1.5 V, kit vth given negative
    values = stress.transistor_stress("p", const(1.5), const(0.0), const(1.5), const(1.89),
                                      const(-0.6))
    assert values["gate-bulk"] == 0.0
    assert stress.worst_pair(values) == ("gate-source", pytest.approx(1.5))
    opened = stress.transistor_stress("p", const(1.5), const(1.2), const(1.5), const(1.89),
                                      const(-0.6))
    assert opened["gate-bulk"] == pytest.approx(0.69)


def test_nmos_source_end_is_the_lower():
    # drain below source: the channel end at the drain decides inversion
    values = stress.transistor_stress("n", const(0.2), const(0.9), const(1.5), const(0.0),
                                      const(0.5))
    assert values["gate-bulk"] == 0.0


def test_unequal_lengths_and_bad_samples_fail():
    with pytest.raises(stress.WaveformError):
        stress.transistor_stress("n", const(0.0)[:-1], const(0.0), const(0.0), const(0.0),
                                 const(0.5))
    bad = const(0.0)
    bad[10] = np.nan
    with pytest.raises(stress.WaveformError):
        stress.transistor_stress("n", bad, const(0.0), const(0.0), const(0.0), const(0.5))
    with pytest.raises(ValueError):
        stress.inverted("mim", const(0.0), const(0.0), const(0.0), const(0.5))


# ----------------------------------------------------------------------------
# Picking the worst
# ----------------------------------------------------------------------------

def test_worst_pair_both_orders():
    assert stress.worst_pair({"gate-drain": 1.0, "drain-bulk": 2.0}) == ("drain-bulk", 2.0)
    assert stress.worst_pair({"gate-drain": 2.0, "drain-bulk": 1.0}) == ("gate-drain", 2.0)
    with pytest.raises(ValueError):
        stress.worst_pair({})


def result(name, code, gate_drain, source_bulk):
    device = stress.Device(f"xosc{code}.xbank.{name}", "sky130_fd_pr__nfet_01v8_lvt", "n",
                           ("a", "b", "c", "0"))
    peaks = {pair: (0.1, 1e-9) for pair in stress.PAIRS}
    peaks.update({"gate-drain": (gate_drain, 30e-9), "source-bulk": (source_bulk, 1e-9)})
    return (0.4, stress.Instance(f"{code}r", code, True), device, peaks)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_worst_in_both_orders(order):
    results = [result("xs0", 0, 2.3, 1.0), result("xs1", 8, 1.0, 2.1)][::order]
    best = bench.worst(results, bench.TRANSISTOR, stress.PAIRS)
    assert best[0] == 2.3 and best[3].path == "xosc0.xbank.xs0" and best[4] == "gate-drain"
    assert best[5] == 30e-9
    junction = bench.worst(results, bench.TRANSISTOR, ("source-bulk", "drain-bulk"))
    assert junction[0] == 2.1 and junction[2].code == 8


def test_bench_names_the_moment():
    best = bench.worst([result("xs0", 0, 2.3, 1.0)], bench.TRANSISTOR, stress.PAIRS)
    assert "code 0, vctrl 0.40 V" in bench.describe(best)
    assert f"{1e9 * (30e-9 - stress.RELEASE):.1f} ns after release" in bench.describe(best)
    early = bench.worst([result("xs0", 0, 0.2, 1.0)], bench.TRANSISTOR, stress.PAIRS)
    assert "in power-down" in bench.describe(early)
    vctrl, _, device, peaks = result("xs0", 0, 2.3, 1.0)
    kicked = (vctrl, stress.Instance("0k", 0, False), device, peaks)
    settled = bench.worst([kicked], bench.TRANSISTOR, stress.PAIRS)
    assert "settled after a kick" in bench.describe(settled)


def test_bench_worst_of_a_cell():
    results = [result("xs0", 0, 2.3, 1.0)]
    with pytest.raises(ValueError):
        bench.worst(results, bench.TRANSISTOR, stress.PAIRS, cell="xcore")


# ----------------------------------------------------------------------------
# Devices on recorded waves
# ----------------------------------------------------------------------------

def switch():
    return stress.Device("xosc0.xbank.xs0", "sky130_fd_pr__nfet_01v8_lvt", "n",
                         ("xosc0.xbank.a0", "b0_0", "xosc0.xbank.c0", "0"))


def switch_waves():
    return {"time": TIME,
            "v(xosc0.xbank.a0)": sine(1.89, 0.5),
            "v(b0_0)": const(0.0),
            "v(xosc0.xbank.c0)": sine(1.89, 0.3, np.pi),
            "@m.xosc0.xbank.xs0.msky130_fd_pr__nfet_01v8_lvt[vth]": const(0.4)}


def test_device_reads_terminals_in_order():
    values = stress.device_stress(switch(), switch_waves())
    assert values["gate-drain"] == pytest.approx(2.39, abs=1e-4)
    assert values["gate-source"] == pytest.approx(2.19, abs=1e-4)
    assert values["drain-bulk"] == pytest.approx(2.39, abs=1e-4)
    assert values["drain-source"] == pytest.approx(0.8, abs=1e-4)


def test_device_with_swapped_terminals():
    # gate and drain nets exchanged: the plate is now the gate, over a grounded channel
    swapped = stress.Device("xosc0.xbank.xs0", "sky130_fd_pr__nfet_01v8_lvt", "n",
                            ("b0_0", "xosc0.xbank.a0", "xosc0.xbank.c0", "0"))
    values = stress.device_stress(swapped, switch_waves())
    assert values["drain-bulk"] == 0.0
    assert values["gate-drain"] == pytest.approx(2.39, abs=1e-4)


@pytest.mark.parametrize("vector", ["v(xosc0.xbank.a0)", "v(b0_0)",
                                    "@m.xosc0.xbank.xs0.msky130_fd_pr__nfet_01v8_lvt[vth]"])
def test_missing_node_fails(vector):
    waves = switch_waves()
    del waves[vector]
    with pytest.raises(stress.WaveformError):
        stress.device_stress(switch(), waves)


def test_capacitor():
    cap = stress.Device("xosc0.xcore.xc1", "sky130_fd_pr__cap_mim_m3_1", "mim",
                        ("xosc0.xbank.a0", "xosc0.xbank.c0"))
    values = stress.device_stress(cap, switch_waves())
    assert values == {"top-bottom": pytest.approx(0.8, abs=1e-4)}


def test_peak_times():
    # the drain's first crest of 4 GHz lies at 62.5 ps
    peaks = stress.device_peaks(switch(), switch_waves())
    assert peaks["gate-drain"][0] == pytest.approx(2.39, abs=1e-4)
    assert peaks["gate-drain"][1] == pytest.approx(62.5e-12, abs=1.5e-12)
    assert peaks["gate-source"][1] == pytest.approx(187.5e-12, abs=1.5e-12)


def test_largest_and_windows():
    time = np.linspace(0.0, 8e-9, 801)
    growing = 1.89 + (0.3 + 0.05 * time / 8e-9) * np.sin(2 * np.pi * 4e9 * time)
    waves = {"time": time, "v(xosc0.xbank.a0)": growing, "v(b0_0)": np.zeros_like(time),
             "v(xosc0.xbank.c0)": np.full_like(time, 1.89),
             "@m.xosc0.xbank.xs0.msky130_fd_pr__nfet_01v8_lvt[vth]": np.full_like(time, 0.4)}
    before, last = stress.windows(time, 3e-9)
    assert np.count_nonzero(last) == 300 and np.count_nonzero(before) == 300
    rise = stress.largest([switch()], waves, last) - stress.largest([switch()], waves, before)
    assert rise == pytest.approx(0.05 * 3 / 8, abs=2e-3)
    with pytest.raises(stress.WaveformError):
        stress.windows(time, 5e-9)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return str(path)


def test_read_named(tmp_path):
    path = write(tmp_path, " time  v(a)  @m.x1.mfet[vth]\n"
                           " 0.0   1.0   0.5\n"
                           " 1e-12 2.0   0.6\n")
    waves = stress.read_named(path)
    assert list(waves) == ["time", "v(a)", "@m.x1.mfet[vth]"]
    assert waves["v(a)"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("text", [
    "",
    " v(a) v(b)\n 0.0 1.0\n 1e-12 2.0\n",                       # no time column
    " time v(a)\n 0.0 1.0 3.0\n 1e-12 2.0 4.0\n",               # more data than names
    " time v(a)\n 0.0 1.0\n 1e-12 garbage\n",
    " time v(a)\n 0.0 1.0\n",                                   # one sample
    " time v(a)\n 1e-12 1.0\n 0.0 2.0\n",                       # time runs back
    " time v(a)\n 0.0 1.0\n 1e-12 nan\n",
    " time v(a) v(a)\n 0.0 1.0 1.0\n 1e-12 2.0 2.0\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(stress.WaveformError):
        stress.read_named(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(stress.WaveformError):
        stress.read_named(str(tmp_path / "absent.txt"))


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------

HIERARCHY = """\
* two levels
.subckt cell a b vdd vss
xm1  a  g  n1  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ inline note
xm2  g  a  vdd
+ vdd  sky130_fd_pr__pfet_01v8 w = {2 * 1} l= 0.15
xc1  n1 b  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1  g  vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
c1   n1 vss 1f
.ends cell

.subckt top p q vdd vss
xu1  p  q  vdd vss cell
xu2  q  p  vdd vss cell
.ends top
"""


def test_hierarchy_is_followed():
    subcircuits = stress.read_subcircuits([HIERARCHY])
    found = stress.devices(subcircuits, "top", ("tp0", "tn0", "vdd", "0"), "xosc0")
    by_path = {device.path: device for device in found}
    assert sorted(by_path) == ["xosc0.xu1.xc1", "xosc0.xu1.xm1", "xosc0.xu1.xm2",
                               "xosc0.xu2.xc1", "xosc0.xu2.xm1", "xosc0.xu2.xm2"]
    assert by_path["xosc0.xu1.xm1"].nets == ("tp0", "xosc0.xu1.g", "xosc0.xu1.n1", "0")
    assert by_path["xosc0.xu2.xm1"].nets == ("tn0", "xosc0.xu2.g", "xosc0.xu2.n1", "0")
    assert by_path["xosc0.xu1.xm2"].nets == ("xosc0.xu1.g", "tp0", "vdd", "vdd")
    assert by_path["xosc0.xu1.xm2"].kind == "p"
    assert by_path["xosc0.xu2.xc1"].kind == "mim"
    assert by_path["xosc0.xu2.xc1"].nets == ("xosc0.xu2.n1", "tp0")
    assert stress.threshold_vector(by_path["xosc0.xu1.xm1"]) == \
        "@m.xosc0.xu1.xm1.msky130_fd_pr__nfet_01v8[vth]"
    assert stress.strip_top("xosc0.xu1.xm1") == "xu1.xm1"


def test_vectors_list_each_once():
    subcircuits = stress.read_subcircuits([HIERARCHY])
    found = stress.devices(subcircuits, "top", ("tp0", "tn0", "vdd", "0"), "xosc0")
    names = stress.vectors(found)
    assert len(names) == len(set(names))
    assert "v(0)" not in names and "v(tp0)" in names
    assert sum(name.startswith("@m.") for name in names) == 4


@pytest.mark.parametrize("element", [
    "xq1 a b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",        # kit device not mapped
    "xu9 a b missing_cell",                                    # undefined subcircuit
    "d1 a vss diode",                                          # element kind not mapped
    "xm9 a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",            # three pins
    "xu9 a b cell",                                            # port count
])
def test_unmapped_device_fails(element):
    text = HIERARCHY.replace(".ends top", f"{element}\n.ends top")
    subcircuits = stress.read_subcircuits([text])
    with pytest.raises(stress.NetlistError):
        stress.devices(subcircuits, "top", ("tp0", "tn0", "vdd", "0"), "xosc0")


@pytest.mark.parametrize("text", [
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",
    ".subckt a x\nr1 x 0 1\n",
    ".ends\n",
    "+ continued\n",
    ".subckt a x\n.ends\n.subckt a y\n.ends\n",
])
def test_malformed_netlist_fails(text):
    with pytest.raises(stress.NetlistError):
        stress.read_subcircuits([text])


def test_circuits_are_read_whole(tmp_path):
    # every kit transistor line of the oscillator's cells is found in each instance
    texts = [open(os.path.join(ROOT, "circuits", f"{cell}.sp")).read()
             for cell in ("vco", "bank", "coil")]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(texts))
    expected = sum(1 for text in texts for line in stress.logical_lines(text)
                   if any(token in stress.TRANSISTORS for token in line.split()))
    found = bench.find_devices(str(netlist), os.path.join(ROOT, "circuits", "osc.sp"))
    assert expected > 0 and set(found) == set(bench.INSTANCES)
    for devices in found.values():
        assert sum(device.kind != "mim" for device in devices) == expected
        assert len({device.path for device in devices}) == len(devices)


def run_bench(tmp_path, netlist):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CORNER="ff", SIGNOFF_TEMP="-20")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "osc_stress.py")],
                          env=environment, capture_output=True, text=True)


def test_bench_fails_on_missing_netlist(tmp_path):
    completed = run_bench(tmp_path, tmp_path / "absent.spice")
    assert completed.returncode != 0 and "device_voltage_v" not in completed.stdout


def test_bench_fails_on_unmapped_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco tp tn vctrl ibias pd vdd vss\n"
                       "d1 tp vss diode\n.ends\n"
                       ".subckt bank tp tn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15"
                       " vdd vss\n.ends\n.subckt coil tp tn ct\n.ends\n")
    completed = run_bench(tmp_path, netlist)
    assert completed.returncode == 1 and "cannot map" in completed.stderr


def test_deck_releases_from_power_down():
    instance = stress.Instance("0r", 0, True)
    text = stress.deck("h.spice", "cells.spice", "osc.sp", 0.4, [instance],
                       {"rec.txt": ["v(tp0r)", "v(tn0r)"]})
    assert f"tran {stress.STEP:g} {stress.RELEASE_STOP:g} 0 {stress.STEP:g}" in text
    assert "save v(tp0r) v(tn0r)" in text and "wrdata rec.txt v(tp0r) v(tn0r)" in text
    assert ".ic" not in text and "ikick0r tn0r tp0r pwl(0 0 2.025e-09 0 " in text
    assert "rpd0r pds0r pd0r 500" in text and "vpd0r pds0r 0 pwl(0 {vdd}" in text
    assert " ibv0r pd0r vdd 0 osc" in text and "set num_threads=1" in text


def test_deck_kicks_at_operating_point():
    instance = stress.Instance("8k", 8, False)
    text = stress.deck("h.spice", "cells.spice", "osc.sp", 1.3, [instance], {"rec.txt": []})
    assert f"tran {stress.STEP:g} {stress.KICK_STOP:g} {stress.KICK_RECORD:g}" in text
    assert "vpd8k pds8k 0 0" in text and "ikick8k tn8k tp8k pwl(0 0 5e-11 0.002 " in text
    assert "rb8k_7 b8k_7 vdd 500" in text and "rb8k_8 b8k_8 0 500" in text


def test_deck_of_mixed_starts_fails():
    with pytest.raises(ValueError):
        stress.deck("h.spice", "cells.spice", "osc.sp", 0.4,
                    [stress.Instance("0r", 0, True), stress.Instance("0k", 0, False)], {})


def settling_waves(name, growth):
    time = np.linspace(0.0, 22e-9, 5501)
    tank = 0.5 * np.sin(2 * np.pi * 4e9 * time)
    plate = 1.89 + (0.3 + growth * time / 22e-9) * np.sin(2 * np.pi * 4e9 * time)
    return {"time": time, f"v(tp{name})": tank, f"v(tn{name})": -tank,
            "v(xosc0.xbank.a0)": plate, "v(b0_0)": np.zeros_like(time),
            "v(xosc0.xbank.c0)": np.full_like(time, 1.89),
            "@m.xosc0.xbank.xs0.msky130_fd_pr__nfet_01v8_lvt[vth]": np.full_like(time, 0.4)}


def test_settling_check():
    kicked = stress.Instance("0k", 0, False)
    bench.check_settled(kicked, 0.4, [switch()], settling_waves("0k", 0.0))
    with pytest.raises(stress.WaveformError, match="still rises"):
        bench.check_settled(kicked, 0.4, [switch()], settling_waves("0k", 0.2))
    dead = settling_waves("0k", 0.0)
    dead["v(tp0k)"] = dead["v(tn0k)"] = np.zeros_like(dead["time"])
    with pytest.raises(stress.WaveformError, match="not running"):
        bench.check_settled(kicked, 0.4, [switch()], dead)
