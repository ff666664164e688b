import fcntl
import os
import signal
import subprocess

import pytest

from test_stop import STOPPED, under
from zirc import figures, tools


def test_the_handlers_before_come_back_and_a_new_run_starts_clean():
    before = {number: signal.getsignal(number) for number in tools.HELD}
    with tools.interrupts_recorded():
        assert {signal.getsignal(number) for number in tools.HELD} == {tools.record_signal}
        os.kill(os.getpid(), signal.SIGTERM)
        assert tools.received == signal.SIGTERM
    assert {number: signal.getsignal(number) for number in tools.HELD} == before
    # outside a run nothing is recorded, so a tool called after it runs
    assert tools.received is None
    tools.check_interrupt()
    with tools.interrupts_recorded():
        assert tools.received is None
        tools.check_interrupt()


@pytest.mark.parametrize("order", [(signal.SIGINT, signal.SIGTERM), (signal.SIGTERM, signal.SIGINT)])
def test_the_first_signal_is_the_one_acted_on(order):
    with tools.interrupts_recorded():
        for number in order:
            os.kill(os.getpid(), number)
        with pytest.raises(tools.Interrupted) as caught:
            tools.check_interrupt()
    assert caught.value.number == order[0] and caught.value.exit_code == 128 + order[0]


def test_a_tool_runs_and_gives_its_exit_code(tmp_path):
    with tools.interrupts_recorded():
        done = tools.run(["sh", "-c", "echo ran; exit 3"], tmp_path, tmp_path / "tool.log")
    assert done.returncode == 3
    assert (tmp_path / "tool.log").read_text() == "ran\n"


def test_a_signal_while_a_tool_runs_ends_the_tool_and_its_children(tmp_path):
    # the tool signals this process and waits on a child of its own, a sleep found by its argument
    marker = f"{os.getpid()}.5"
    seen = subprocess.Popen(["sleep", marker])
    assert under(marker) == [seen.pid]
    seen.kill()
    seen.wait()
    with tools.interrupts_recorded():
        with pytest.raises(tools.Interrupted, match="SIGTERM"):
            tools.run(["sh", "-c", f"sleep {marker} & kill -TERM $PPID; wait"], tmp_path, tmp_path / "tool.log")
    assert under(marker) == []


def test_a_signal_during_a_tool_that_then_ends_is_acted_on_when_it_returns(tmp_path):
    with tools.interrupts_recorded():
        with pytest.raises(tools.Interrupted, match="SIGINT"):
            tools.run(["sh", "-c", "kill -INT $PPID"], tmp_path, tmp_path / "tool.log")


def test_a_tool_is_not_started_after_a_signal(tmp_path):
    with tools.interrupts_recorded():
        os.kill(os.getpid(), signal.SIGTERM)
        with pytest.raises(tools.Interrupted):
            tools.run(["sh", "-c", "touch started"], tmp_path, tmp_path / "tool.log")
    assert not (tmp_path / "started").exists()


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(tools.SetupError, match="nokit-tool is not on PATH"):
        tools.run(["nokit-tool"], tmp_path, tmp_path / "tool.log")


def held(path):
    holder = open(path, "w")
    fcntl.flock(holder, fcntl.LOCK_EX)
    return holder


def test_a_lock_wait_says_so_once_and_takes_the_lock_when_it_is_freed(tmp_path, monkeypatch, capsys):
    holder = held(tmp_path / "lock")
    sleeps = []

    def sleep(seconds):
        sleeps.append(seconds)
        if len(sleeps) == 3:
            holder.close()

    monkeypatch.setattr(tools.time, "sleep", sleep)
    with tools.interrupts_recorded(), open(tmp_path / "lock", "w") as stream:
        tools.lock(stream, "zirc: waiting")
    assert len(sleeps) == 3
    assert capsys.readouterr().err == "zirc: waiting\n"


def test_a_signal_ends_a_lock_wait(tmp_path, monkeypatch, capsys):
    holder = held(tmp_path / "lock")
    monkeypatch.setattr(tools.time, "sleep", lambda seconds: os.kill(os.getpid(), signal.SIGTERM))
    with tools.interrupts_recorded(), open(tmp_path / "lock", "w") as stream:
        with pytest.raises(tools.Interrupted, match="SIGTERM"):
            tools.lock(stream)
    holder.close()
    assert capsys.readouterr().err == ""


def test_a_free_lock_is_taken_without_a_word(tmp_path, capsys):
    with open(tmp_path / "lock", "w") as stream:
        tools.lock(stream, "zirc: waiting")
    assert capsys.readouterr().err == ""


def produce_then(action):
    def produce():
        os.kill(os.getpid(), signal.SIGTERM)
        if action == "fails":
            raise tools.RunError("a tool failed because it was stopped")
        if action == "setup":
            raise tools.SetupError("a set-up error")
        return {"some_figure": 1.0}, [], None
    return produce


@pytest.mark.parametrize("action", ["fails", "setup", "finishes"])
def test_a_signal_recorded_during_a_run_wins_over_its_outcome(capsys, action):
    assert figures.emit(produce_then(action)) == 143
    printed = capsys.readouterr()
    assert printed.err.splitlines() == [STOPPED.format(name="SIGTERM")]
    assert printed.out == ""


def test_a_run_without_a_signal_prints_its_figures_and_failure(capsys):
    assert figures.emit(lambda: ({"some_figure": 1.0}, ["zirc: a note"], "a claimed model missed")) == 1
    printed = capsys.readouterr()
    assert printed.err.splitlines() == ["zirc: a note", "zirc: a claimed model missed"]
    assert printed.out.splitlines() == ["some_figure = 1"]
