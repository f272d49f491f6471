# ----------------------------------------------------------------------------
# test_spice.py    ngspice batch runs
# ----------------------------------------------------------------------------

import contextlib
import os
import sys
import threading
import tomllib

import pytest

from sim import spice

RC_DECK = """rc charge
v1 in 0 pwl(0 0 1n 1)
v2 ac 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
r2 ac 0 1k
.control
set num_threads=1
tran 10p {stop}
meas tran vend find v(out) at={stop}
.endc
.end
"""


@pytest.fixture(autouse=True)
def own_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_SLOT_FOLDER", str(tmp_path / "own-slots"))
    monkeypatch.delenv(spice.CACHE_VARIABLE, raising=False)


def test_run_timed_gives_figures_and_the_run_s_own_cpu(tmp_path):
    short, short_cpu = spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path / "a"), "rc",
                                       ("vend",))
    assert short["vend"] == pytest.approx(1.0, abs=1e-3)
    long_figures, long_cpu = spice.run_timed(RC_DECK.format(stop="2u"), str(tmp_path / "b"),
                                             "rc", ("vend",))
    assert long_figures["vend"] == pytest.approx(1.0, abs=1e-3)
    assert 0 <= short_cpu < long_cpu


def test_run_timed_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path), "rc", ("vmissing",))


def test_run_timed_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.run_timed("broken\nx1 a 0 nosuch\n.control\nset num_threads=1\ntran 1p 1n\n"
                        ".endc\n.end\n", str(tmp_path), "broken")


# ----------------------------------------------------------------------------
# Run cache
# ----------------------------------------------------------------------------

def include_deck(path, comment="* bench a"):
    return f"{comment}\n.include {path}\n" + RC_DECK.format(stop="20n")


def test_deck_key_reads_project_includes_and_skips_comments(tmp_path):
    root = tmp_path / "root"
    (root / "x").mkdir(parents=True)
    (root / "y").mkdir()
    for folder in ("x", "y"):
        (root / folder / "cells.spice").write_text(f"* the cells of bench {folder}\nr9 a 0 1k\n")
    key_x = spice.deck_key(include_deck(root / "x" / "cells.spice"), "rc", str(root))
    key_y = spice.deck_key(include_deck(root / "y" / "cells.spice", "* bench b"), "rc", str(root))
    assert key_x == key_y
    assert key_x != spice.deck_key(include_deck(root / "x" / "cells.spice"), "rc2", str(root))
    (root / "y" / "cells.spice").write_text("r9 a 0 2k\n")
    assert key_x != spice.deck_key(include_deck(root / "y" / "cells.spice"), "rc", str(root))
    # a file outside the project is taken by its path, as the kit's models are
    outside = tmp_path / "kit.spice"
    outside.write_text("r8 b 0 1k\n")
    first = spice.deck_key(include_deck(outside), "rc", str(root))
    outside.write_text("r8 b 0 3k\n")
    assert spice.deck_key(include_deck(outside), "rc", str(root)) == first


def test_deck_key_fails_on_a_missing_include(tmp_path):
    with pytest.raises(spice.SimulationFailed):
        spice.deck_key(include_deck(tmp_path / "none.spice"), "rc", str(tmp_path))


def count_runs(monkeypatch):
    """A list that gets the deck path of every ngspice run started from now."""
    runs = []
    ngspice = spice._ngspice

    def counted(*args):
        runs.append(args[0])
        return ngspice(*args)

    monkeypatch.setattr(spice, "_ngspice", counted)
    return runs


def test_a_repeated_deck_is_taken_from_the_cache(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    runs = count_runs(monkeypatch)
    first, first_cpu = spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path / "a"), "rc",
                                       ("vend",))
    again, again_cpu = spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path / "b"), "rc",
                                       ("vend",))
    # a taken run spent no CPU; the first one's may round to 0 as well
    assert again == first and again_cpu == 0.0 <= first_cpu
    assert len(runs) == 1
    assert sorted(os.listdir(tmp_path / "b")) == sorted(os.listdir(tmp_path / "a"))
    # another stop is another deck, and runs
    longer, _ = spice.run_timed(RC_DECK.format(stop="40n"), str(tmp_path / "c"), "rc", ("vend",))
    assert len(runs) == 2 and longer["vend"] == pytest.approx(1.0, abs=1e-3)


def test_two_benches_at_once_run_a_deck_once(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    runs = count_runs(monkeypatch)
    found = {}

    def bench(folder):
        found[folder] = spice.run_timed(RC_DECK.format(stop="200n"), str(tmp_path / folder),
                                        "rc", ("vend",))[0]

    threads = [threading.Thread(target=bench, args=(folder,)) for folder in ("a", "b")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(runs) == 1 and found["a"] == found["b"]


def test_a_failed_run_is_not_cached(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, str(tmp_path / "cache"))
    broken = "broken\nx1 a 0 nosuch\n.control\nset num_threads=1\ntran 1p 1n\n.endc\n.end\n"
    for folder in ("a", "b"):
        with pytest.raises(spice.SimulationFailed):
            spice.run_timed(broken, str(tmp_path / folder), "broken")
    assert [item for item in os.listdir(tmp_path / "cache") if not item.endswith(".lock")] == []


def test_an_empty_cache_variable_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(spice.CACHE_VARIABLE, " ")
    with pytest.raises(spice.SimulationFailed):
        spice.run_timed(RC_DECK.format(stop="20n"), str(tmp_path / "a"), "rc", ("vend",))


def test_block_decks_run_below_the_loop_run():
    assert spice.command("d.sp") == ["nice", "-n", str(spice.BACKGROUND), "ngspice", "-b", "d.sp"]
    assert spice.command("d.sp", spice.FOREGROUND) == ["ngspice", "-b", "d.sp"]
    assert spice.BACKGROUND > spice.FOREGROUND
    with pytest.raises(ValueError):
        spice.command("d.sp", -5)


def bench_variables(tmp_path, **changes):
    environ = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
               "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "ss",
               "SIGNOFF_TEMP": "-20"}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def test_bench_environment_gives_paths_corner_and_temperature(tmp_path):
    header, netlist, folder, corner, temp = spice.bench_environment(bench_variables(tmp_path))
    assert header.endswith("h.spice") and header.startswith("/")
    assert netlist.endswith("n.spice")
    assert folder == str(tmp_path / "run") and (tmp_path / "run").is_dir()
    assert corner == "ss"
    assert temp == -20.0


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                  "SIGNOFF_CORNER", "SIGNOFF_TEMP"])
def test_bench_environment_fails_on_a_missing_variable(tmp_path, name):
    with pytest.raises(spice.BenchEnvironmentError, match=name):
        spice.bench_environment(bench_variables(tmp_path, **{name: None}))


@pytest.mark.parametrize("text", ["cold", "", "nan"])
def test_bench_environment_fails_on_a_garbled_temperature(tmp_path, text):
    with pytest.raises(spice.BenchEnvironmentError):
        spice.bench_environment(bench_variables(tmp_path, SIGNOFF_TEMP=text))


# ----------------------------------------------------------------------------
# Run slots
# ----------------------------------------------------------------------------

# Stands in for ngspice: notes its start, waits up to a second for a second
# run to start beside it, notes its end and exits with the given code.
FAKE_RUN = """import sys, time
journal, code = sys.argv[1], int(sys.argv[2])
with open(journal, "a") as handle:
    handle.write("start\\n")
for _ in range(100):
    with open(journal) as handle:
        if handle.read().count("start") >= 2:
            break
    time.sleep(0.01)
with open(journal, "a") as handle:
    handle.write("end\\n")
print("done = 1")
sys.exit(code)
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Slots of their own, one a pool, and a fake ngspice writing to a journal."""
    script = tmp_path / "fake_run.py"
    script.write_text(FAKE_RUN)
    journal = tmp_path / "journal.txt"
    journal.write_text("")
    monkeypatch.setenv("SPICE_SLOT_FOLDER", str(tmp_path / "slots"))
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "1")
    monkeypatch.setenv("SPICE_FOREGROUND_SLOTS", "1")
    state = {"code": 0}
    monkeypatch.setattr(spice, "command", lambda deck_path, nice=spice.BACKGROUND:
                        [sys.executable, str(script), str(journal), str(state["code"])])
    state["journal"] = journal
    state["folder"] = tmp_path
    return state


def entries(journal):
    return journal.read_text().split()


def no_wait(seconds):
    raise AssertionError("the run waited for a slot")


def run_side_by_side(fake, count):
    errors = []

    def one(index):
        try:
            spice.run(RC_DECK, str(fake["folder"] / f"run{index}"), "fake", ("done",))
        except Exception as error:  # noqa: BLE001
            errors.append(error)

    threads = [threading.Thread(target=one, args=(index,)) for index in range(count)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors


def test_one_slot_keeps_two_runs_apart(fake):
    run_side_by_side(fake, 2)
    assert entries(fake["journal"]) == ["start", "end", "start", "end"]


def test_two_slots_let_two_runs_overlap(fake, monkeypatch):
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    run_side_by_side(fake, 2)
    assert entries(fake["journal"]) == ["start", "start", "end", "end"]


def test_a_failing_run_frees_its_slot(fake, monkeypatch):
    fake["code"] = 1
    with pytest.raises(spice.SimulationFailed, match="exit 1"):
        spice.run(RC_DECK, str(fake["folder"] / "bad"), "fake")
    fake["code"] = 0
    monkeypatch.setattr(spice, "_pause", no_wait)
    assert spice.run(RC_DECK, str(fake["folder"] / "good"), "fake", ("done",)) == {"done": 1.0}


def test_a_foreground_run_does_not_wait_for_background_slots(fake, monkeypatch):
    with spice.slot(spice.BACKGROUND):
        monkeypatch.setattr(spice, "_pause", no_wait)
        spice.run(RC_DECK, str(fake["folder"] / "loop"), "fake", ("done",), nice=spice.FOREGROUND)
    assert entries(fake["journal"]) == ["start", "end"]


def run_once_released(fake, monkeypatch, holds, weight=1):
    """Run while `holds` [(nice, weight)] are taken; they are freed at the
    first pause, so the run must pause exactly once and then start."""
    pauses = []
    with contextlib.ExitStack() as held:
        for nice, taken in holds:
            held.enter_context(spice.slot(nice, weight=taken))

        def release(seconds):
            pauses.append(seconds)
            held.close()

        monkeypatch.setattr(spice, "_pause", release)
        spice.run(RC_DECK, str(fake["folder"] / "block"), "fake", ("done",), weight=weight)
    assert len(pauses) == 1
    assert entries(fake["journal"]) == ["start", "end"]


def test_a_background_run_waits_for_a_held_slot(fake, monkeypatch):
    run_once_released(fake, monkeypatch, [(spice.FOREGROUND, 1), (spice.BACKGROUND, 1)])


def test_a_heavy_run_holds_two_slots(fake, monkeypatch):
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    run_once_released(fake, monkeypatch, [(spice.BACKGROUND, 2)])


def test_a_heavy_run_waits_for_a_second_free_slot(fake, monkeypatch):
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    run_once_released(fake, monkeypatch, [(spice.BACKGROUND, 1)], weight=2)


def test_a_heavy_run_leaves_no_slot_taken_while_it_waits(fake, monkeypatch):
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    with spice.slot(spice.BACKGROUND, weight=1):
        folder, _ = spice.slot_settings()
        paths = [os.path.join(folder, f"background-{index}.lock") for index in range(2)]
        assert spice._take(paths, 2, os.path.join(folder, "background.mutex")) is None
        with spice.slot(spice.BACKGROUND, weight=1):
            pass


@pytest.mark.parametrize("weight", [0, -1, 1.5, True, "2", 3])
def test_a_bad_slot_weight_fails_before_a_run(fake, monkeypatch, weight):
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    with pytest.raises(spice.SlotError, match="slot"):
        spice.run(RC_DECK, str(fake["folder"] / "run"), "fake", weight=weight)
    assert entries(fake["journal"]) == []


@pytest.mark.parametrize("name", ["SPICE_BACKGROUND_SLOTS", "SPICE_FOREGROUND_SLOTS"])
@pytest.mark.parametrize("text", ["two", "", "0", "-1", "1.5", "65"])
def test_a_garbled_slot_count_fails_before_a_run(fake, monkeypatch, name, text):
    monkeypatch.setenv(name, text)
    with pytest.raises(spice.SlotError, match=name):
        spice.run(RC_DECK, str(fake["folder"] / "run"), "fake")
    assert entries(fake["journal"]) == []


@pytest.mark.parametrize("where", ["file", "empty"])
def test_a_slot_folder_that_cannot_be_made_fails(fake, monkeypatch, where):
    blocker = fake["folder"] / "plain"
    blocker.write_text("")
    monkeypatch.setenv("SPICE_SLOT_FOLDER", str(blocker / "slots") if where == "file" else " ")
    with pytest.raises(spice.SlotError):
        spice.run(RC_DECK, str(fake["folder"] / "run"), "fake")
    assert entries(fake["journal"]) == []


def test_slot_settings_default_to_the_project_folder():
    folder, counts = spice.slot_settings({})
    assert folder == os.path.join(spice.ROOT, "build", "spice-slots")
    assert counts == spice.SLOT_COUNTS
    folder, counts = spice.slot_settings({"SPICE_SLOT_FOLDER": "/tmp/s",
                                          "SPICE_BACKGROUND_SLOTS": " 5 ",
                                          "SPICE_FOREGROUND_SLOTS": "2"})
    assert (folder, counts) == ("/tmp/s", {"background": 5, "foreground": 2})


def test_four_whole_loop_runs_hold_slots_together_and_a_fifth_waits(tmp_path):
    environ = {"SPICE_SLOT_FOLDER": str(tmp_path / "slots")}
    assert spice.SLOT_COUNTS["foreground"] == 4
    with contextlib.ExitStack() as held:
        for index in range(4):
            held.enter_context(spice.slot(spice.FOREGROUND, f"loop{index}", environ))
        folder, counts = spice.slot_settings(environ)
        paths = [os.path.join(folder, f"foreground-{index}.lock")
                 for index in range(counts["foreground"])]
        assert spice._take(paths, 1, os.path.join(folder, "foreground.mutex")) is None


def loop_runs(config_path):
    """(bench, corner) of every whole-loop run that a configuration's rows ask for."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(spice.ROOT, config["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits["corner"]]
    loops = {bench["name"] for bench in config["bench"] + limits.get("bench", [])
             if "--loop" in bench.get("command", "").split()}
    runs = set()
    for row in config["spec"] + limits["spec"]:
        bench = row["figure"].split(".")[0]
        if bench in loops:
            runs |= {(bench, corner) for corner in row.get("corners", corners)}
    return runs


def test_every_whole_loop_run_of_a_sign_off_run_has_a_foreground_slot():
    runs = loop_runs(os.path.join(spice.ROOT, "signoff", "swathclock.toml"))
    assert runs == {("loop", "tt"), ("loop", "ss"), ("loop", "ff"), ("loop_mid", "ff")}
    assert spice.SLOT_COUNTS["foreground"] == len(runs)


def test_include_netlist_lists_each_file_in_order(tmp_path):
    path = spice.include_netlist(str(tmp_path / "cells.spice"), "cells", ["/a/vco.sp", "/b/bank.spice"])
    assert path == str(tmp_path / "cells.spice")
    assert (tmp_path / "cells.spice").read_text() == \
        "* cells\n.include /a/vco.sp\n.include /b/bank.spice\n"


def test_a_queued_heavy_run_is_not_passed_over(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_SLOT_FOLDER", str(tmp_path / "fair"))
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "2")
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    folder = tmp_path / "fair"
    paths = [str(folder / f"background-{index}.lock") for index in range(2)]
    mutex, queue = str(folder / "background.mutex"), str(folder / "background.queue")
    order = []
    with contextlib.ExitStack() as first:
        first.enter_context(spice.slot(spice.BACKGROUND, "one"))

        def heavy():
            with spice.slot(spice.BACKGROUND, "heavy", weight=2):
                order.append("heavy")

        thread = threading.Thread(target=heavy)
        thread.start()
        for _ in range(500):
            if os.path.isdir(queue) and os.listdir(queue):
                break
            threading.Event().wait(0.01)
        assert len(os.listdir(queue)) == 1
        # one slot is free, but the queued run needs both: a newcomer waits
        assert spice._take(paths, 1, mutex, queue) is None
        # without the queue it would have taken the free slot
        taken = spice._take(paths, 1, mutex)
        assert taken is not None and len(taken) == 1
        for descriptor in taken:
            os.close(descriptor)
    thread.join(timeout=10)
    assert order == ["heavy"]
    assert os.listdir(queue) == []


def test_a_dead_waiter_s_ticket_is_dropped(tmp_path):
    queue = tmp_path / "background.queue"
    queue.mkdir()
    (queue / "00000000000000000001-1-1-2").write_text("")
    assert spice._waiting(str(queue), None) == 0
    assert os.listdir(queue) == []


def test_only_the_oldest_waiter_for_two_slots_holds_slots_back(tmp_path):
    queue = tmp_path / "background.queue"
    queue.mkdir()
    held = [spice._try_lock(str(queue / name)) for name in
            ("00000000000000000001-1-1-2", "00000000000000000002-1-2-2")]
    try:
        assert spice._waiting(str(queue), None) == 2
        assert spice._waiting(str(queue), "00000000000000000002-1-2-2") == 2
        assert spice._waiting(str(queue), "00000000000000000001-1-1-2") == 0
    finally:
        for descriptor in held:
            os.close(descriptor)


def test_a_garbled_ticket_fails(tmp_path):
    queue = tmp_path / "background.queue"
    queue.mkdir()
    path = queue / "garbled"
    path.write_text("")
    descriptor = spice._try_lock(str(path))
    try:
        with pytest.raises(spice.SlotError):
            spice._waiting(str(queue), None)
    finally:
        os.close(descriptor)


def test_waiters_for_one_slot_do_not_hold_back_a_newcomer(tmp_path):
    queue = tmp_path / "background.queue"
    queue.mkdir()
    held = [spice._try_lock(str(queue / f"0000000000000000000{index}-1-{index}-1"))
            for index in range(3)]
    try:
        assert spice._waiting(str(queue), None) == 0
        heavy = spice._try_lock(str(queue / "00000000000000000005-1-9-2"))
        try:
            assert spice._waiting(str(queue), None) == 2
            assert spice._waiting(str(queue), "00000000000000000004-1-8-1") == 0
        finally:
            os.close(heavy)
    finally:
        for descriptor in held:
            os.close(descriptor)


def test_runs_of_two_slots_hold_at_most_half_the_pool(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_SLOT_FOLDER", str(tmp_path / "half"))
    monkeypatch.setenv("SPICE_BACKGROUND_SLOTS", "8")
    waits = []

    def pause(seconds):
        waits.append(seconds)
        raise TimeoutError

    with contextlib.ExitStack() as held:
        for _ in range(2):
            held.enter_context(spice.slot(spice.BACKGROUND, weight=2))
        monkeypatch.setattr(spice, "_pause", pause)
        # four slots are free, but a third run of two must wait for a pass
        with pytest.raises(TimeoutError):
            held.enter_context(spice.slot(spice.BACKGROUND, weight=2))
        # while runs of one slot take the free ones
        for _ in range(4):
            held.enter_context(spice.slot(spice.BACKGROUND))
    assert len(waits) == 1
