import contextlib
import fcntl
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from test_wires import copy_project
from zirc import fit
from test_publish import KIT, SPEC, ITF, itf_with, kit_copy, zirc_run

STOPPED = ("zirc: stopped by {name}: queued jobs cancelled and running tools ended; the next run resumes from the "
           "finished jobs")
PROGRESS = "zirc: extraction and field: "
ONE_WIRE = ["--layer", "met1", "--width", "0.14", "--stage", "extract"]


def stamps(project):
    return sorted((project / "build/runs").rglob("stamp"))


def state(pid):
    try:
        return (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return None


def under(project):
    # processes whose command line or folder lies in the project copy
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        with contextlib.suppress(OSError):
            where = os.readlink(entry / "cwd")
            if state(entry.name) not in (None, "Z") and (where.startswith(str(project))
                                                         or str(project).encode() in (entry / "cmdline").read_bytes()):
                found.append(int(entry.name))
    return found


def bare_environment(home):
    # an empty HOME leaves the kit's start-up file no kit of its own to fall back on, and the default root is taken
    home.mkdir(exist_ok=True)
    return dict({name: value for name, value in os.environ.items() if name != "PDK_ROOT"}, HOME=str(home))


def interrupted_run(project, jobs, number, to_group):
    started = subprocess.Popen([sys.executable, "-m", "zirc", "run", "--jobs", str(jobs)] + ONE_WIRE, cwd=project,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                               env=bare_environment(project.parent / "home"))
    for _ in range(1200):
        if stamps(project) or started.poll() is not None:
            break
        time.sleep(0.025)
    assert started.poll() is None and stamps(project)
    if to_group:
        os.killpg(started.pid, number)
    else:
        os.kill(started.pid, number)
    _, errors = started.communicate(timeout=60)
    return started.returncode, errors.splitlines()


@pytest.mark.parametrize("jobs, number, to_group", [(2, signal.SIGINT, True), (1, signal.SIGTERM, False)])
def test_an_interrupted_run_ends_in_one_line_and_the_next_resumes(tmp_path, jobs, number, to_group):
    # the runs take the default kit root with an empty HOME
    project = copy_project(tmp_path)
    code, lines = interrupted_run(project, jobs, number, to_group)
    assert code == 128 + number
    assert lines[-1] == STOPPED.format(name=signal.Signals(number).name)
    assert all(line.startswith(PROGRESS) for line in lines[:-1]), lines
    assert under(project) == []

    # every job record is whole, and the finished jobs are not run again
    finished = stamps(project)
    for path in finished:
        json.loads(path.read_text())
        json.loads((path.parent / "result.json").read_text())
    if number == signal.SIGTERM:
        # the resumed run of the SIGINT case holds for both
        return
    done = subprocess.run([sys.executable, "-m", "zirc", "run"] + ONE_WIRE, cwd=project, capture_output=True,
                          text=True, env=bare_environment(tmp_path / "home"))
    assert done.returncode == 0, done.stderr
    progress = [line for line in done.stderr.splitlines() if line.startswith(PROGRESS)]
    total = len(fit.FIT_LENGTHS_UM + fit.UNSEEN_LENGTHS_UM) + 1
    assert 0 < len(finished) < total
    assert progress[-1].startswith(f"{PROGRESS}{total} of {total} jobs done, {total - len(finished)} rerun, ")


# the interrupt in the parent's after-fork hooks of a tool's start, where a raised exception is discarded
AT_TOOL_START = """
import os
import sys

from zirc import __main__

target, number = int(sys.argv[1]), int(sys.argv[2])
starts = 0


def started():
    global starts
    starts += 1
    if starts == target:
        os.kill(os.getpid(), number)


os.register_at_fork(after_in_parent=started)
code = __main__.main(sys.argv[3:])
print(starts)
sys.exit(code)
"""
# the first and the second tool start of a run, with both signals; each run resumes the one before
TOOL_STARTS = [(1, signal.SIGTERM), (1, signal.SIGINT), (2, signal.SIGTERM), (2, signal.SIGINT)]


def test_an_interrupt_at_a_tool_start_ends_the_run_every_time(tmp_path):
    project = copy_project(tmp_path)
    outcomes = []
    for start, number in TOOL_STARTS:
        done = subprocess.run([sys.executable, "-c", AT_TOOL_START, str(start), str(int(number)), "run", "--jobs", "1"]
                              + ONE_WIRE, cwd=project, capture_output=True, text=True, timeout=300,
                              env=bare_environment(tmp_path / "home"))
        outcomes.append((done.returncode, done.stdout.strip(), done.stderr.splitlines()[-1:]))
        assert under(project) == []
        for path in stamps(project):
            json.loads(path.read_text())
            json.loads((path.parent / "result.json").read_text())
    assert outcomes == [(128 + number, str(start), [STOPPED.format(name=number.name)]) for start, number in TOOL_STARTS]
    assert stamps(project)


def worker_signals(item):
    return signal.getsignal(signal.SIGINT), signal.getsignal(signal.SIGTERM), signal.pthread_sigmask(signal.SIG_BLOCK, [])


def test_pool_workers_ignore_sigint_and_take_the_stop_signals_unblocked():
    from zirc import jobs

    [asked] = jobs.parallel(worker_signals, [None], 1)
    sigint, sigterm, blocked = asked.result()
    assert (sigint, sigterm) == (signal.SIG_IGN, signal.SIG_DFL)
    assert blocked & {signal.SIGINT, signal.SIGTERM} == set()


ENDING = """
import json
import os
import subprocess
import time
from multiprocessing import resource_tracker

from zirc import tools

resource_tracker.ensure_running()
tracker = resource_tracker._resource_tracker._pid
plain = subprocess.Popen(["sleep", "600"])
shell = subprocess.Popen(["sh", "-c", "sleep 600 & wait"])
for _ in range(400):
    below = [pid for pid in tools.tree([shell.pid]) if pid != shell.pid]
    if below:
        break
    time.sleep(0.025)
tools.end_tools()
plain.wait(timeout=60)
shell.wait(timeout=60)
alive = os.waitpid(tracker, os.WNOHANG) == (0, 0)
print(json.dumps({"tracker": alive, "plain": plain.returncode, "shell": shell.returncode, "below": below}))
"""


def test_ending_the_tools_ends_every_tool_below_and_spares_the_resource_tracker(tmp_path):
    done = subprocess.run([sys.executable, "-c", ENDING], cwd=copy_project(tmp_path), capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    ended = json.loads(done.stdout)
    assert ended["plain"] == ended["shell"] == -signal.SIGKILL
    # the sleep below the shell was killed too, and the tracker lives on
    assert len(ended["below"]) == 1 and state(ended["below"][0]) in (None, "Z")
    assert ended["tracker"] is True
    assert "resource_tracker" not in done.stderr and "leaked" not in done.stderr, done.stderr


def test_a_run_waiting_for_the_lock_says_so(tmp_path):
    project = copy_project(tmp_path)
    (project / "build").mkdir()
    with open(project / "build/.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        started = subprocess.Popen([sys.executable, "-m", "zirc", "run"] + ONE_WIRE, cwd=project,
                                   stderr=subprocess.PIPE, text=True, start_new_session=True)
        first = started.stderr.readline().rstrip("\n")
        os.killpg(started.pid, signal.SIGTERM)
        rest = started.stderr.read().splitlines()
        started.wait(timeout=60)
    assert first == f"zirc: waiting for the run that holds {project}/build/.lock"
    assert rest == [STOPPED.format(name="SIGTERM")] and started.returncode == 143


@contextlib.contextmanager
def read_only(path):
    # root writes into any folder whose mode forbids it, but not into an immutable one
    path.mkdir(parents=True, exist_ok=True)
    command = ["chattr", "+i", str(path)] if os.geteuid() == 0 else ["chmod", "a-w", str(path)]
    subprocess.run(command, check=True)
    try:
        yield
    finally:
        subprocess.run(["chattr", "-i", str(path)] if os.geteuid() == 0 else ["chmod", "u+w", str(path)], check=True)


def in_process(monkeypatch, capsys, build, arguments, **environment):
    # the command in this process, with the build folder in a scratch place and the caches emptied
    from zirc import __main__, jobs

    monkeypatch.setattr(jobs, "BUILD", build)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    caches = (jobs.tool_versions, jobs.kit_hash)
    for cache in caches:
        cache.cache_clear()
    try:
        code = __main__.main(["run"] + arguments)
    finally:
        for cache in caches:
            cache.cache_clear()
    printed = capsys.readouterr()
    assert printed.out == ""
    return code, printed.err.splitlines()


@pytest.mark.parametrize("place", ["build", "build/models", "build/models/sky130A/tt/met1_w0.14"])
def test_a_build_folder_that_cannot_be_written_ends_in_one_line(monkeypatch, capsys, tmp_path, place):
    with read_only(tmp_path / place):
        code, lines = in_process(monkeypatch, capsys, tmp_path / "build", ONE_WIRE)
    assert code == 2
    assert lines == [f"zirc: build folder {tmp_path / place} cannot be written: Operation not permitted"
                     if os.geteuid() == 0 else f"zirc: build folder {tmp_path / place} cannot be written: Permission denied"]
    assert not (tmp_path / "build/runs/sky130A/tt/met1_w0.14").exists()


def test_a_peer_that_is_not_executable_ends_in_one_line(monkeypatch, capsys, tmp_path):
    plain = tmp_path / "kpex"
    plain.write_text("#!/bin/sh\n")
    code, lines = in_process(monkeypatch, capsys, tmp_path / "build", ["--kit", "ihp-sg13g2", "--stage", "extract"],
                             ZIRC_KPEX=str(plain))
    assert code == 2
    assert lines == [f"zirc: ZIRC_KPEX names {plain}, which is not an executable file"]


def test_an_unreadable_process_specification_ends_before_the_first_job(monkeypatch, capsys, tmp_path):
    root = kit_copy(tmp_path / "pdk", {SPEC: b"%PDF-1.4\nnot a document\n"})
    code, lines = in_process(monkeypatch, capsys, tmp_path / "build", ["--kit", "ihp-sg13g2", "--stage", "extract"],
                             PDK_ROOT=str(root))
    assert code == 2
    [line] = lines
    assert line.startswith(f"zirc: pdftotext cannot read {root / SPEC}")
    runs = tmp_path / "build/runs/ihp-sg13g2/typ"
    assert [path.name for path in runs.iterdir()] == ["references"]


def test_an_itf_error_names_the_file_and_line_before_the_first_job(monkeypatch, capsys, tmp_path):
    root = kit_copy(tmp_path / "pdk", {ITF: itf_with("DIELECTRIC ox1 \t            {THICKNESS=0.920  ER=4.1 }",
                                                     "DIELECTRIC ox1 \t            {THICKNESS=0.920  ER=four }")})
    code, lines = in_process(monkeypatch, capsys, tmp_path / "build", ["--kit", "ihp-sg13g2", "--stage", "extract"],
                             PDK_ROOT=str(root))
    assert code == 2
    assert lines == [f"zirc: ITF {root / ITF} line 36: ox1 ER 'four' is not a number"]
    assert not (tmp_path / "build/runs").exists()
