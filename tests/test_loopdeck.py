# ----------------------------------------------------------------------------
# test_loopdeck.py    loop deck text and loop figures
# ----------------------------------------------------------------------------

import os
import re

import numpy as np
import pytest

from sim import loopdeck, spice

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOP = os.path.join(ROOT, "circuits", "swathclock.sp")
F_REF = 250e6
PERIOD = 1 / F_REF
KIT_ORDER = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


# ----------------------------------------------------------------------------
# Fixtures and parsing
# ----------------------------------------------------------------------------

@pytest.fixture
def files(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=1.8\n")
    kit = tmp_path / "cells.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
                   ".subckt sky130_fd_sc_hd__buf_2 " + " ".join(KIT_ORDER) + "\n.ends\n")
    blocks = []
    for cell in ("pfd", "cp", "osc"):
        path = tmp_path / f"{cell}.sp"
        path.write_text(f".subckt {cell} a b\n.ends {cell}\n")
        blocks.append(str(path))
    return str(header), str(kit), blocks + [TOP]


def deck_of(files, **options):
    header, kit, netlists = files
    settings = dict(code=7, icp_code=6, vctrl0=0.85, f_ref=F_REF, kit=kit)
    settings.update(options)
    return loopdeck.loop_deck(header, netlists, **settings)


def joined(deck):
    """Deck lines with continuations folded in."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element(deck, name):
    found = [line.split() for line in joined(deck) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def pwl_points(words):
    text = " ".join(words)
    body = text[text.index("pwl(") + 4:text.rindex(")")].split()
    times = [float(value[:-1]) * 1e-12 for value in body[0::2]]
    return np.array(times), body[1::2]


def edge_midpoints(words, rising):
    times, levels = pwl_points(words)
    start, end = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return np.array([0.5 * (times[index] + times[index + 1]) for index in range(len(times) - 1)
                     if levels[index] == start and levels[index + 1] == end])


# ----------------------------------------------------------------------------
# Code lines and wiring
# ----------------------------------------------------------------------------

def test_every_code_line_goes_through_a_kit_buffer(files):
    deck = deck_of(files)
    for name in loopdeck.CODE_LINES:
        words = element(deck, f"xbuf_{name}")
        nodes = dict(zip(KIT_ORDER, words[1:7]))
        assert words[7] == "sky130_fd_sc_hd__buf_2"
        assert nodes["X"] == name and nodes["A"] == f"{name}_in"
        assert nodes["VPWR"] == nodes["VPB"] == "vbench"
        assert nodes["VGND"] == nodes["VNB"] == "0"
        # nothing but the buffer and the IP touches the line
        touching = [line.split()[0] for line in joined(deck)
                    if line and line[0] not in "*." and name in line.split()[1:]]
        assert sorted(touching) == sorted([f"xbuf_{name}", "xip"])


def test_buffer_ports_follow_the_kit_file(files, tmp_path):
    header, _, netlists = files
    kit = tmp_path / "reordered.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__buf_2 X VPWR VPB\n+ VNB VGND A\n.ends\n")
    deck = loopdeck.loop_deck(header, netlists, 7, 6, 0.85, F_REF, kit=str(kit))
    assert element(deck, "xbuf_pre")[1:7] == ["pre", "vbench", "vbench", "0", "0", "pre_in"]


def test_bench_supply_is_separate(files):
    deck = deck_of(files)
    assert element(deck, "vdd")[1:] == ["vdd", "0", "{vdd}"]
    assert element(deck, "vbench")[1:] == ["vbench", "0", "{vdd}"]


def test_ip_ports_follow_the_top_level(files):
    deck = deck_of(files)
    ports = loopdeck.subckt_ports(TOP, "swathclock")
    words = element(deck, "xip")
    assert words[-1] == "swathclock"
    assert words[1:-1] == ["0" if port == "vss" else port for port in ports]


@pytest.mark.parametrize("code, icp", [(7, 6), (0, 15), (16, 9), (3, 0)])
def test_presets_set_the_right_lines(files, code, icp):
    deck = deck_of(files, code=code, icp_code=icp)
    for index in range(16):
        expected = "{vdd}" if index < code else "0"
        assert element(deck, f"vb{index}")[3] == expected
    for bit in range(4):
        expected = "{vdd}" if (icp >> bit) & 1 else "0"
        assert element(deck, f"vicp{bit}")[3] == expected
    for name in ["pre", "presel0", "presel1", "ldclr"] + loopdeck.POWER_DOWNS:
        assert element(deck, f"v{name}")[3] == "0"


def test_includes(files):
    header, kit, netlists = files
    includes = [line.split()[1] for line in deck_of(files).splitlines() if line.startswith(".include")]
    assert includes[0] == header
    assert kit in includes
    assert sorted(includes[2:]) == sorted(netlists)


def test_kit_path_comes_from_pdk_root(files, monkeypatch):
    header, _, netlists = files
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    with pytest.raises(OSError):
        loopdeck.loop_deck(header, netlists, 7, 6, 0.85, F_REF)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        loopdeck.loop_deck(header, netlists, 7, 6, 0.85, F_REF)


def test_loads_and_presets(files):
    deck = deck_of(files, vctrl0=0.9123)
    assert element(deck, "rterm")[1:] == ["outp", "outn", "100"]
    assert element(deck, "ctermp")[1:] == ["outp", "0", "300f"]
    assert element(deck, "ctermn")[1:] == ["outn", "0", "300f"]
    assert element(deck, "cld")[1:] == ["ld", "0", "5f"]
    assert element(deck, "rref")[1:] == ["refsrc", "refin", "50"]
    assert ".ic v(xip.vctrl)=0.912300 v(xip.vz)=0.912300" in deck
    tp = float(re.search(r"v\(xip\.tp\)=([0-9.]+)", deck).group(1))
    tn = float(re.search(r"v\(xip\.tn\)=([0-9.]+)", deck).group(1))
    assert tp > tn


def test_further_presets(files):
    deck = deck_of(files, presets={"xip.xosc.xcore.vb2": 1.4534, "xip.xosc.xcore.vb3": 1.1})
    assert ".ic v(xip.xosc.xcore.vb2)=1.453400" in deck
    assert ".ic v(xip.xosc.xcore.vb3)=1.100000" in deck
    for bad in ({"xip.vb2 x": 1.0}, {"xip.vb2": 3.0}, {"xip.vb2": float("nan")}):
        with pytest.raises(ValueError):
            deck_of(files, presets=bad)


def test_control_block(files):
    deck = deck_of(files, tstep_ps=4, stop_ns=300, wrdata="/tmp/x.data")
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "set num_threads=1" in control
    assert "option method=trap" in control
    assert "tran 4p 300n 0 4p" in control
    assert "wrdata /tmp/x.data v(xip.ref) v(fb) i(vdd) v(xip.vctrl)" in control
    assert "rusage" in control


def test_recorded_vectors_name_ports_at_the_top():
    # a port of swathclock is a bench node, so xip.<port> does not exist
    ports = set(loopdeck.subckt_ports(TOP, "swathclock"))
    for vector in loopdeck.WRDATA_VECTORS + loopdeck.PROBE_VECTORS:
        node = re.fullmatch(r"v\((.+)\)|i\((.+)\)", vector)
        name = node.group(1) or node.group(2)
        if name.startswith("xip."):
            assert name[4:] not in ports, vector
        else:
            assert name in ports | {"hold", "vdd"}, vector


# ----------------------------------------------------------------------------
# Reference step and release
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step_ps", [100.0, 37.0, -60.0])
def test_reference_step(files, step_ps):
    deck = deck_of(files, step_ps=step_ps, step_ns=100.0, ref_start_ns=4.0, stop_ns=200.0)
    rises = edge_midpoints(element(deck, "vref"), rising=True)
    falls = edge_midpoints(element(deck, "vref"), rising=False)
    grid = 4e-9 + PERIOD * np.arange(rises.size)
    late = grid >= 100e-9
    assert rises.size == 50
    assert np.allclose(rises[~late], grid[~late], atol=1e-15)
    assert np.allclose(rises[late] - grid[late], step_ps * 1e-12, atol=1e-15)
    fall_grid = grid[:falls.size] + PERIOD / 2
    fall_late = fall_grid >= 100e-9
    assert np.allclose(falls - fall_grid, np.where(fall_late, step_ps * 1e-12, 0.0), atol=1e-15)
    assert np.allclose(np.diff(rises[late]), PERIOD, atol=1e-15)


def test_reference_edges_are_100_ps(files):
    times, levels = pwl_points(element(deck_of(files), "vref"))
    ramps = [times[i + 1] - times[i] for i in range(len(times) - 1) if levels[i] != levels[i + 1]]
    assert np.allclose(ramps, 100e-12)


def test_release_leads_the_first_reference_edge(files):
    deck = deck_of(files, ref_start_ns=4.0)
    release = edge_midpoints(element(deck, "vhold"), rising=False)
    assert release.size == 1
    lead = 1 / (16 * F_REF) + 200e-12
    assert release[0] == pytest.approx(4e-9 - lead, abs=1e-15)
    rises = edge_midpoints(element(deck, "vref"), rising=True)
    assert rises[0] == pytest.approx(4e-9, abs=1e-15)
    times, levels = pwl_points(element(deck, "vref"))
    assert set(levels[:2]) == {"0"} and times[1] > release[0]

    deck = deck_of(files, ref_start_ns=6.0, release_ns=5.3)
    assert edge_midpoints(element(deck, "vhold"), rising=False)[0] == pytest.approx(5.3e-9, abs=1e-15)


@pytest.mark.parametrize("options", [
    dict(code=17), dict(code=-1), dict(code=2.5), dict(icp_code=16), dict(vctrl0=1.9),
    dict(ref_start_ns=0.2), dict(step_ns=600.0), dict(step_ns=2.0), dict(release_ns=4.5),
])
def test_bad_settings_are_refused(files, options):
    with pytest.raises(ValueError):
        deck_of(files, **options)


def test_missing_buffer_or_top_is_refused(files, tmp_path):
    header, kit, netlists = files
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        loopdeck.loop_deck(header, netlists, 7, 6, 0.85, F_REF, kit=str(empty))
    with pytest.raises(ValueError):
        loopdeck.loop_deck(header, [str(empty)], 7, 6, 0.85, F_REF, kit=kit)


# ----------------------------------------------------------------------------
# Probe and alignment
# ----------------------------------------------------------------------------

def test_probe_deck_holds_the_reference_low(files):
    header, kit, netlists = files
    deck = loopdeck.probe_deck(header, netlists, 7, 6, 0.85, earliest_ns=4.0, kit=kit)
    rises = edge_midpoints(element(deck, "vref"), rising=True)
    assert rises == pytest.approx([6.5e-9], abs=1e-15)
    assert edge_midpoints(element(deck, "vref"), rising=False).size == 0
    release = edge_midpoints(element(deck, "vhold"), rising=False)
    assert release[0] == pytest.approx(5e-9, abs=1e-15)
    assert "tran 5p 7n 0 5p" in deck
    assert "wrdata probe.data v(hold) v(xip.div2) v(xip.div4) v(fb) v(xip.ref)" in deck
    assert element(deck, "xbuf_hold")[-1] == "sky130_fd_sc_hd__buf_2"


def write_probe(path, div2_phase, buffer=80e-12, chain=60e-12, ref_delay=70e-12, stop=7e-9,
                missed=False, stage=20e-12):
    """div2 at 2 GHz with a rising edge at div2_phase, hold released at 5 ns + buffer,
    and ref rising ref_delay after the source edge at 6.5 ns.  With missed, the
    first stage skips the first div2 edge after the release."""
    time = np.arange(0.0, stop, 1e-12)
    period = 0.5e-9
    rises = div2_phase + period * np.arange(-1, int(stop / period) + 1)
    div2 = square(time, rises, width=period / 2, ramp=10e-12)
    released = 5e-9 + buffer
    hold = np.interp(time, [0, released - 10e-12, released + 10e-12, stop], [1.8, 1.8, 0.0, 0.0])
    trigger = rises[rises > released][1 if missed else 0]
    div4 = square(time, [trigger + stage], width=period, ramp=10e-12)
    fb = square(time, [trigger + chain], width=2e-9, ramp=10e-12)
    ref = square(time, [6.5e-9 + ref_delay], width=2e-9, ramp=30e-12)
    columns = [time, hold, time, div2, time, div4, time, fb, time, ref]
    np.savetxt(path, np.column_stack(columns))
    return rises


def expected_alignment(rises, chain, ref_delay, buffer):
    trigger = rises[rises + chain >= 4e-9][0]
    return trigger + chain - ref_delay, trigger - 0.25e-9 - buffer


@pytest.mark.parametrize("phase, ref_delay", [(0.013e-9, 70e-12), (0.26e-9, 15e-12),
                                              (0.49e-9, 130e-12)])
def test_align_known_answer(tmp_path, phase, ref_delay):
    path = tmp_path / "probe.data"
    rises = write_probe(path, phase, buffer=80e-12, chain=60e-12, ref_delay=ref_delay)
    ref_start, release = loopdeck.align(str(path), 1.8, earliest_ns=4.0)
    start, middle = expected_alignment(rises, 60e-12, ref_delay, 80e-12)
    assert ref_start * 1e-9 == pytest.approx(start, abs=0.1e-12)
    assert ref_start * 1e-9 + ref_delay - 4e-9 < 0.5e-9
    # released midway between the two div2 edges before the trigger, less the buffer delay
    assert release * 1e-9 == pytest.approx(middle, abs=0.1e-12)


@pytest.mark.parametrize("chain", [390e-12, 620e-12])
def test_align_edge_missed_just_after_the_release(tmp_path, chain):
    # release 16 ps before a div2 edge that the first stage misses, as at ss with 256 MHz
    path = tmp_path / "probe.data"
    phase = 0.080e-9 + 0.016e-9
    rises = write_probe(path, phase, buffer=80e-12, chain=chain, missed=True, stage=120e-12)
    ref_start, release = loopdeck.align(str(path), 1.8, earliest_ns=4.0)
    start, middle = expected_alignment(rises, chain, 70e-12, 80e-12)
    assert ref_start * 1e-9 == pytest.approx(start, abs=0.1e-12)
    assert release * 1e-9 == pytest.approx(middle, abs=0.1e-12)


    # first div2 edge after the loop's release, through the chain, meets ref at the PFD
    first = rises[rises > release * 1e-9 + 80e-12][0]
    assert first + chain == pytest.approx(ref_start * 1e-9 + 70e-12, abs=0.1e-12)


@pytest.mark.parametrize("phase", [0.013e-9, 0.26e-9, 0.49e-9, 0.096e-9])
def test_align_release_stays_clear_of_div2_edges(tmp_path, phase):
    path = tmp_path / "probe.data"
    rises = write_probe(path, phase, buffer=80e-12, chain=390e-12, missed=phase == 0.096e-9)
    _, release = loopdeck.align(str(path), 1.8, earliest_ns=4.0)
    at_stage = release * 1e-9 + 80e-12
    assert np.min(np.abs(rises - at_stage)) == pytest.approx(0.25e-9, abs=0.1e-12)


def test_align_refuses_bad_probes(tmp_path):
    path = tmp_path / "probe.data"
    write_probe(path, 0.1e-9)
    time, hold, _, div2, _, div4, _, fb, _, ref = np.loadtxt(path, unpack=True)
    cases = {
        "flat_fb": [hold, div2, div4, np.zeros_like(fb), ref],
        "flat_div4": [hold, div2, np.zeros_like(div4), fb, ref],
        "never_released": [np.full_like(hold, 1.8), div2, div4, fb, ref],
        "no_ref": [hold, div2, div4, fb, np.zeros_like(ref)],
        "no_div2": [hold, np.zeros_like(div2), div4, fb, ref],
    }
    for name, columns in cases.items():
        broken = tmp_path / f"{name}.data"
        np.savetxt(broken, np.column_stack([c for column in columns for c in (time, column)]))
        with pytest.raises(ValueError):
            loopdeck.align(str(broken), 1.8)
    with pytest.raises(spice.SimulationFailed):
        loopdeck.align(str(tmp_path / "missing.data"), 1.8)


def test_align_refuses_an_edge_missed_far_from_the_release(tmp_path):
    # 300 ps after the release the first stage must take the edge
    path = tmp_path / "probe.data"
    write_probe(path, 0.080e-9 + 0.300e-9, missed=True)
    with pytest.raises(ValueError, match="missed"):
        loopdeck.align(str(path), 1.8)


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def square(time, rises, width=PERIOD / 2, ramp=20e-12, high=1.8):
    corners_t, corners_v = [time[0]], [0.0]
    for rise in rises:
        corners_t += [rise - ramp / 2, rise + ramp / 2, rise + width - ramp / 2, rise + width + ramp / 2]
        corners_v += [0.0, high, high, 0.0]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def write_loop_data(path, errors, supply_current, stop=200e-9):
    time = np.arange(0.0, stop + 1e-13, 2e-12)
    rises = 2e-9 + PERIOD * np.arange(len(errors))
    ref = square(time, rises)
    fb = square(time, rises + np.asarray(errors))
    current = -supply_current(time)
    vctrl = np.full_like(time, 0.85)
    columns = [time, ref, time, fb, time, current, time, vctrl]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("where", ["early", "late"])
def test_measure_loop_known_answer(tmp_path, where):
    errors = np.full(49, 3e-12)
    errors[:10] = 400e-12                   # settling, outside the last 32
    errors[18 if where == "early" else 47] = -11e-12
    path = tmp_path / "loop.data"
    write_loop_data(path, errors, lambda t: np.where(t > 100e-9, 10e-3, 5e-3))
    figures = loopdeck.measure_loop(str(path), 1.8, 200e-9)
    assert figures["phase_error_ps"] == pytest.approx(11.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)


def test_measure_loop_uses_only_the_last_32_cycles(tmp_path):
    errors = np.full(49, 2e-12)
    errors[16] = 50e-12                     # 33rd edge from the end
    path = tmp_path / "loop.data"
    write_loop_data(path, errors, lambda t: np.full_like(t, 1e-3))
    assert loopdeck.measure_loop(str(path), 1.8, 200e-9)["phase_error_ps"] == pytest.approx(2.0, abs=0.05)


def test_measure_loop_refuses_bad_files(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        loopdeck.measure_loop(str(tmp_path / "missing.data"), 1.8, 200e-9)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(spice.SimulationFailed):
        loopdeck.measure_loop(str(garbled), 1.8, 200e-9)
    short = tmp_path / "short.data"
    write_loop_data(short, np.zeros(49), lambda t: np.full_like(t, 1e-3))
    with pytest.raises(ValueError):
        loopdeck.measure_loop(str(short), 1.8, 400e-9)


def test_cpu_time_and_header_supply(tmp_path):
    log = "Total analysis time (seconds) = 93.25\nTotal elapsed time (seconds) = 95.1\n"
    assert loopdeck.cpu_seconds(log) == 93.25
    with pytest.raises(ValueError):
        loopdeck.cpu_seconds("no rusage here")
    header = tmp_path / "ss.spice"
    header.write_text("* ss\n.temp 105\n.param vdd=1.71\n")
    assert loopdeck.header_vdd(str(header)) == 1.71
    header.write_text("* none\n")
    with pytest.raises(ValueError):
        loopdeck.header_vdd(str(header))


# ----------------------------------------------------------------------------
# Oscillator settling
# ----------------------------------------------------------------------------

def test_settle_deck(files):
    header, _, netlists = files
    deck = loopdeck.settle_deck(header, netlists, 5, 0.7312, stop_ns=240)
    for index in range(16):
        assert element(deck, f"rb{index}")[1:] == [f"b{index}", "vdd" if index < 5 else "0", "500"]
    assert element(deck, "xosc")[-1] == "osc"
    assert element(deck, "xosc")[3] == "vctrl"
    assert element(deck, "vset")[3] == "0.731200"
    assert element(deck, "rset")[1:] == ["vset", "vz", "1"]
    assert ".ic v(tp)=0.95 v(tn)=0.85 v(vctrl)=0.731200 v(vz)=0.731200" in deck
    control = deck[deck.index(".control"):deck.index(".endc")]
    assert "set num_threads=1" in control and "tran 5p 240n 0 5p" in control
    assert "v(xosc.xcore.vb2)" in control and "v(xosc.xcore.g4n)" in control
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert includes == [header] + netlists
    for options in (dict(code=17), dict(vctrl=0.0), dict(stop_ns=20)):
        settings = dict(code=5, vctrl=0.7, stop_ns=240)
        settings.update(options)
        with pytest.raises(ValueError):
            loopdeck.settle_deck(header, netlists, **settings)


def write_settle(path, f_start, f_end, levels, stop=150e-9, tau=40e-9):
    """Tank with frequency f_end - (f_end - f_start) exp(-t/tau) and nodes
    settling to `levels` with the same time constant."""
    time = np.arange(0.0, stop, 5e-12)
    freq = f_end - (f_end - f_start) * np.exp(-time / tau)
    phase = 2 * np.pi * np.cumsum(freq) * 5e-12
    columns = [time, 0.9 + 0.4 * np.sin(phase), time, 0.9 - 0.4 * np.sin(phase)]
    for level in levels:
        columns += [time, level + 0.07 * np.exp(-time / tau)]
    np.savetxt(path, np.column_stack(columns))


def test_settled_levels_known_answer(tmp_path):
    path = tmp_path / "settle.data"
    levels = [1.45, 1.1, 0.75] + [1.0] * 8
    write_settle(path, 3.993e9, 4.0e9, levels)
    freq, drift, found, tank_cm = loopdeck.settled_levels(str(path))
    assert tank_cm == pytest.approx(0.9, abs=1e-3)
    assert freq == pytest.approx(4.0e9 - 7e6 * np.exp(-135 / 40), abs=0.05e6)
    assert 0 < drift < 0.2e6
    assert found["xcore.vb2"] == pytest.approx(1.45 + 0.07 * np.exp(-135 / 40), abs=0.3e-3)
    assert found["xcore.vb4"] == pytest.approx(0.75 + 0.07 * np.exp(-135 / 40), abs=0.3e-3)
    assert sorted(found) == sorted(loopdeck.LADDER_NODES)

    falling = tmp_path / "falling.data"
    write_settle(falling, 4.007e9, 4.0e9, levels)
    assert loopdeck.settled_levels(str(falling))[1] < 0


@pytest.mark.parametrize("cm", [0.85, 1.05])
def test_settled_tank_common_mode(tmp_path, cm):
    # the mean of tp and tn, not of either alone: tp rides 0.03 V above tn
    path = tmp_path / "settle.data"
    time = np.arange(0.0, 150e-9, 5e-12)
    phase = 2 * np.pi * 4.0e9 * time
    columns = [time, cm + 0.03 + 0.4 * np.sin(phase), time, cm - 0.03 - 0.4 * np.sin(phase)]
    for level in [1.45, 1.1, 0.75] + [1.0] * 8:
        columns += [time, level + 0 * time]
    np.savetxt(path, np.column_stack(columns))
    assert loopdeck.settled_levels(str(path))[3] == pytest.approx(cm, abs=2e-3)


@pytest.mark.parametrize("cm", [0.9, 1.0487])
def test_kick_is_set_about_the_tank_common_mode(files, cm):
    deck = deck_of(files, tank_cm=cm)
    tp = float(re.search(r"v\(xip\.tp\)=([0-9.]+)", deck).group(1))
    tn = float(re.search(r"v\(xip\.tn\)=([0-9.]+)", deck).group(1))
    assert (tp + tn) / 2 == pytest.approx(cm, abs=1e-4)
    assert tp - tn == pytest.approx(0.1, abs=1e-4)
    for bad in (0.02, 1.79):
        with pytest.raises(ValueError):
            deck_of(files, tank_cm=bad)


def test_settled_levels_refuses_bad_files(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        loopdeck.settled_levels(str(tmp_path / "missing.data"))
    short = tmp_path / "short.data"
    write_settle(short, 3.993e9, 4.0e9, [1.0] * 3)
    with pytest.raises(spice.SimulationFailed):
        loopdeck.settled_levels(str(short))
    flat = tmp_path / "flat.data"
    write_settle(flat, 0.0, 0.0, [1.0] * len(loopdeck.LADDER_NODES))
    with pytest.raises(ValueError):
        loopdeck.settled_levels(str(flat))
