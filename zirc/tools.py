import ctypes
import shutil
import signal
import subprocess

PR_SET_PDEATHSIG = 1


class SetupError(RuntimeError):
    pass


class RunError(RuntimeError):
    pass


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
    with open(log, "w") as out:
        return subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, preexec_fn=die_with_parent)
