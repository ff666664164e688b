import contextlib
import ctypes
import fcntl
import os
import select
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

PR_SET_PDEATHSIG = 1
HELD = {signal.SIGINT, signal.SIGTERM}


class SetupError(RuntimeError):
    pass


class RunError(RuntimeError):
    pass


class Interrupted(BaseException):
    # a BaseException, so that no handler of job errors takes it for a failed job
    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number

    @property
    def exit_code(self):
        return 128 + self.number


# the first stop signal of a run, or None
received = None
# how often a wait looks for a recorded signal
POLL_SECONDS = 0.1


def record_signal(number, frame):
    # A raise here would land wherever the main thread is, and Python discards an exception raised inside some hooks
    # (the logging module's after-fork hook while a tool starts), so the signal is only recorded. The flow acts on it
    # where it waits and after each tool returns.
    global received
    if received is None:
        received = number


def check_interrupt():
    if received is not None:
        raise Interrupted(received)


@contextlib.contextmanager
def interrupts_recorded():
    global received
    received = None
    before = {number: signal.signal(number, record_signal) for number in HELD}
    try:
        yield
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)
        received = None


@contextlib.contextmanager
def signals_held():
    # a signal that arrives in between is delivered when the block ends
    signal.pthread_sigmask(signal.SIG_BLOCK, HELD)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_UNBLOCK, HELD)


def parents():
    found = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                found[int(entry.name)] = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
            except (OSError, IndexError, ValueError):
                continue
    return found


def tree(roots):
    owners, found, todo = parents(), list(roots), list(roots)
    while todo:
        parent = todo.pop()
        children = [child for child, owner in owners.items() if owner == parent]
        found += children
        todo += children
    return found


def end_processes(roots):
    # tools started by a tool do not die with the worker, so every process below the roots ends too
    for pid in tree(roots):
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, signal.SIGKILL)


def end_tools():
    # the tracker of the worker pool's semaphores stays, because it cleans up at exit
    from multiprocessing import resource_tracker

    tracker = getattr(resource_tracker._resource_tracker, "_pid", None)
    end_processes([pid for pid, owner in parents().items() if owner == os.getpid() and pid != tracker])


def write_whole(path, text):
    # a reader sees the old file or the new one, never a part
    path = Path(path)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def die_with_parent():
    # a tool or worker left behind by a killed run would keep writing into the run folders
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def require(name):
    path = shutil.which(name)
    if path is None:
        raise SetupError(f"{name} is not on PATH")
    return path


def run(command, cwd, log, env=None):
    require(command[0])
    check_interrupt()
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, preexec_fn=die_with_parent)
        try:
            code = wait_for(process)
        except BaseException:
            end_processes([process.pid])
            process.wait()
            raise
    check_interrupt()
    return subprocess.CompletedProcess(command, code)


def wait_for(process):
    # the tool's end wakes the wait at once, and a recorded signal is seen within the poll
    descriptor = os.pidfd_open(process.pid)
    try:
        while not select.select([descriptor], [], [], POLL_SECONDS)[0]:
            check_interrupt()
    finally:
        os.close(descriptor)
    return process.wait()


def lock(stream, waiting=None):
    # an exclusive lock on an open file; a wait for another process says so once and ends on a recorded signal
    while True:
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return
        except BlockingIOError:
            if waiting:
                print(waiting, file=sys.stderr, flush=True)
                waiting = None
        time.sleep(POLL_SECONDS)
        check_interrupt()
