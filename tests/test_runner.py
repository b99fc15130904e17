import fcntl
import os
import threading
import time

import pytest

from pll import runner


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(runner, "SLOT_POLL_S", 0.01)
    monkeypatch.setattr(runner, "slot_count", lambda: 2)
    return tmp_path / "slots"


def test_the_pool_holds_no_more_runs_than_slots(pool):
    held, most, guard = [0], [0], threading.Lock()

    def one():
        with runner.run_slot():
            with guard:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.05)
            with guard:
                held[0] -= 1

    threads = [threading.Thread(target=one) for _ in range(7)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert not [path for path in pool.iterdir() if not path.name.startswith(".")]


def test_a_waiting_run_of_class_0_goes_before_an_earlier_one_of_class_1(pool, monkeypatch):
    monkeypatch.setattr(runner, "CLASS_1_SLOTS", 0)
    order = []
    release = threading.Event()

    def holder():
        with runner.run_slot():
            release.wait()

    def waiter(name, slot_class, delay):
        time.sleep(delay)
        runner.set_slot_class(slot_class)
        with runner.run_slot():
            order.append(name)

    holders = [threading.Thread(target=holder) for _ in range(2)]
    for thread in holders:
        thread.start()
    time.sleep(0.1)
    try:
        # the class is the process's own, so both waiters share it unless set in order: the later waiter
        # sets class 0 after the earlier one has queued in class 1
        late = threading.Thread(target=waiter, args=("class 1", 1, 0.0))
        late.start()
        time.sleep(0.1)
        early = threading.Thread(target=waiter, args=("class 0", 0, 0.0))
        early.start()
        time.sleep(0.1)
        release.set()
        for thread in (*holders, late, early):
            thread.join()
    finally:
        runner.set_slot_class(1)
    assert order == ["class 0", "class 1"]


def test_a_place_whose_owner_is_gone_is_removed(pool):
    pool.mkdir(parents=True)
    (pool / "run-1-00000000000000000001-1-1").write_text("")
    (pool / "run-1-00000000000000000002-1-2").write_text("")
    done = []

    def one():
        with runner.run_slot():
            done.append(1)

    thread = threading.Thread(target=one)
    thread.start()
    thread.join(timeout=5)
    assert done == [1]


def test_a_held_place_is_kept(pool):
    pool.mkdir(parents=True)
    place = pool / "run-1-00000000000000000001-1-1"
    handle = os.open(place, os.O_CREAT | os.O_RDWR)
    fcntl.flock(handle, fcntl.LOCK_EX)
    try:
        with runner._pool_mutex():
            running, waiting = runner._live_places()
        assert running == [place.name] and waiting == []
    finally:
        os.close(handle)


def test_class_1_keeps_its_share_of_the_slots(monkeypatch):
    monkeypatch.setattr(runner, "slot_count", lambda: 8)
    waiting = ["wait-0-01-1-1", "wait-0-02-1-2", "wait-1-00-1-3"]
    # class 1 holds fewer than its three slots: its first waiting run goes next, although class 0 waits too
    running = ["run-0-a"] * 5 + ["run-1-a"] * 2
    assert runner._next_in_line(running, waiting) == "wait-1-00-1-3"
    # class 1 holds its three: class 0 goes first
    running = ["run-0-a"] * 4 + ["run-1-a"] * 3
    assert runner._next_in_line(running, waiting) == "wait-0-01-1-1"
    # every slot held: nobody
    assert runner._next_in_line(["run-0-a"] * 8, waiting) is None
    # no class 1 waiting: class 0 in its order
    assert runner._next_in_line(["run-1-a"], waiting[:2]) == "wait-0-01-1-1"


def test_a_requested_stop_is_no_abort_but_other_messages_stay():
    text = ("1 : condition met: stop  when v(held) > 1\ndoAnalyses: pause requested\nrun simulation interrupted\n"
            "timestep too small\n")
    kept = runner.without_requested_stop(text).lower()
    assert "run simulation interrupted" not in kept and "pause requested" not in kept
    assert "timestep too small" in kept
    plain = "doAnalyses: pause requested\nrun simulation interrupted\n"
    assert runner.without_requested_stop(plain) == plain
    # with XSPICE devices ngspice reports the pause under another code's message
    xspice = ("10: condition met: stop  when v(held) > 1\ndoAnalyses: Too many iterations without convergence\n\n"
              "run simulation interrupted\n")
    assert "too many iterations" not in runner.without_requested_stop(xspice).lower()
    late = "10: condition met: stop  when v(held) > 1\n\n\n\n\n\ndoAnalyses: Too many iterations without convergence\n"
    assert "too many iterations" in runner.without_requested_stop(late).lower()
