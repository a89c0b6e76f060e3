import fcntl
import os
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from kuntap import spice


def test_title_line_is_not_a_failure():
    log = "Circuit: * pdcp_transfer: charge against the P0-to-P8 error\n\nNo. of Data Rows : 120\n"
    assert spice.fatal_lines(log) == []


def test_errors_are_read():
    log = ("Circuit: * line bench\n"
           "Error: unknown subckt: x1 a b kt_nothing\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n")
    assert len(spice.fatal_lines(log)) == 2


def most_at_once(runs, threads):
    """The largest number of runs that held a slot at once, of runs started from threads."""
    lock = threading.Lock()
    running, most = [0], [0]

    def hold(_):
        with spice.simulator_slot():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.05)
            with lock:
                running[0] -= 1

    with ThreadPoolExecutor(threads) as pool:
        list(pool.map(hold, range(runs)))
    return most[0]


def test_runs_side_by_side_never_outnumber_the_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", 2)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    assert most_at_once(12, 6) == 2
    assert not list((tmp_path / "queue").iterdir())


def test_a_dead_process_ticket_does_not_hold_the_queue(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", 1)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    dead = subprocess.Popen(["true"])
    dead.wait()
    (tmp_path / "queue").mkdir()
    (tmp_path / "queue" / f"0-{1:020d}-{dead.pid}-1").touch()
    with spice.simulator_slot():
        pass
    assert not list((tmp_path / "queue").iterdir())


def test_the_cost_lines_name_every_run(monkeypatch):
    monkeypatch.setattr(spice, "RUNS", [("bands", 120.0, 118.0), ("short", 600.0, 590.0)])
    lines = spice.cost_lines("loop")
    assert lines[0] == "loop: deck bands 2.00 min wall, 1.97 core-min"
    assert lines[-1].startswith("loop: 2 ngspice runs, 11.8 core-min, bench ")


def test_a_bench_that_queues_ahead_goes_first(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", 1)
    (tmp_path / "queue").mkdir()
    # a live ticket of the ordinary rank, older than ours
    (tmp_path / "queue" / f"1-{1:020d}-{os.getpid()}-1").touch()
    monkeypatch.setattr(spice, "AHEAD", True)
    with spice.simulator_slot():
        pass
    assert [t.name for t in (tmp_path / "queue").iterdir()] == [f"1-{1:020d}-{os.getpid()}-1"]


def locked_slots(folder, count):
    """Which slot files of the folder another opener finds locked."""
    taken = []
    for index in range(count):
        with open(folder / f"slot{index}", "a") as probe:
            try:
                fcntl.flock(probe, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                taken.append(index)
            else:
                fcntl.flock(probe, fcntl.LOCK_UN)
    return taken


def test_held_slots_serve_the_runs_of_their_process(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", 3)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    with spice.held_slots(2) as held:
        assert len(locked_slots(tmp_path, 3)) == 2
        assert most_at_once(1, 1) == 1
        assert len(locked_slots(tmp_path, 3)) == 2
        held.give_back(1)
        assert len(locked_slots(tmp_path, 3)) == 1
    assert locked_slots(tmp_path, 3) == []
    assert spice.HELD is None


def test_runs_past_the_held_slots_queue_on_the_machine(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path)
    monkeypatch.setattr(spice, "SLOT_COUNT", 3)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    with spice.held_slots(1):
        assert most_at_once(6, 4) == 3
        assert len(locked_slots(tmp_path, 3)) == 1
        assert not list((tmp_path / "queue").iterdir())
    assert locked_slots(tmp_path, 3) == []
