import ast
import contextlib
import datetime
import dis
import functools
import hashlib
import importlib.metadata
import inspect
import json
import math
import multiprocessing
import os
import platform
import re
import shutil
import signal
import subprocess
import sys
import time
import types
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import tools

PACKAGE = Path(__file__).parent
PACKAGE_NAME = __name__.rpartition(".")[0]
ROOT = PACKAGE.parent
BUILD = ROOT / "build"
PACKAGES = ("numpy", "scipy", "klayout")
TEMPLATE = re.compile(r"[\"']([\w.]+\.(?:sp|tcl|v))[\"']")
TEMPLATE_FOLDERS = ("decks", "sta")
# The job control runs every kind alike and computes no figure, so a change to it reruns no job.
OUTSIDE_REACH = (f"{PACKAGE_NAME}.jobs",)


class JobError(tools.RunError):
    pass


class UsageError(tools.SetupError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    # function(job, inputs, work) or, for a kind that takes the kit object, function(job, inputs, work, kit)
    function: object
    # run folder of a job below build/runs
    folder: object
    takes_kit: bool = False


KINDS = {}


def register(name, function, folder, takes_kit=False):
    KINDS[name] = Kind(name, function, folder, takes_kit)
    return KINDS[name]


# stamp reach

def code_names(code):
    # global names that the code and the functions defined inside it load; attribute names are not among them
    names = {step.argval for step in dis.get_instructions(code) if step.opname in ("LOAD_GLOBAL", "LOAD_NAME")}
    for constant in code.co_consts:
        if isinstance(constant, types.CodeType):
            names |= code_names(constant)
    return names


def own_helpers(function):
    # the function and the functions of its own module that it reaches, found through its own globals
    found, todo = {}, [function]
    while todo:
        current = todo.pop()
        if current.__qualname__ in found:
            continue
        found[current.__qualname__] = current
        for name in sorted(code_names(current.__code__)):
            value = current.__globals__.get(name)
            if inspect.isfunction(value) and value.__module__ == function.__module__:
                todo.append(value)
    return [found[name] for name in sorted(found)]


def in_package(module):
    return module == PACKAGE_NAME or module.startswith(PACKAGE_NAME + ".")


def named_modules(functions):
    # package modules that the functions name, or whose functions and classes they name
    found = set()
    for function in functions:
        for name in code_names(function.__code__):
            value = function.__globals__.get(name)
            if isinstance(value, types.ModuleType):
                module = value.__name__
            elif inspect.isfunction(value) or inspect.isclass(value):
                module = value.__module__
            else:
                continue
            if in_package(module) and module != function.__module__ and module not in OUTSIDE_REACH:
                found.add(module)
    return found


def plain(value):
    if isinstance(value, (bool, int, float, str, type(None))):
        return True
    return isinstance(value, (tuple, frozenset)) and all(plain(item) for item in value)


def plain_values(functions):
    # numbers and texts of their own module that the functions read
    values = {}
    for function in functions:
        for name in sorted(code_names(function.__code__)):
            if name in function.__globals__ and plain(function.__globals__[name]):
                values[name] = repr(function.__globals__[name])
    return values


def module_file(name, package):
    parts = name.split(".")[1:]
    base = package.joinpath(*parts)
    if (base / "__init__.py").is_file():
        return base / "__init__.py"
    if parts and base.with_suffix(".py").is_file():
        return base.with_suffix(".py")
    return None


def imported_modules(name, path):
    # package modules that a module file imports, relative imports included
    parts = name.split(".")
    base = parts if path.name == "__init__.py" else parts[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(base):
                    continue
                source = base[:len(base) - node.level + 1] + (node.module.split(".") if node.module else [])
            else:
                source = node.module.split(".")
            found.add(".".join(source))
            found |= {".".join(source + [alias.name]) for alias in node.names}
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
    return {module for module in found if in_package(module) and module not in OUTSIDE_REACH}


def module_reach(names, package):
    # the modules with every package module they import, and the package above each
    found, todo = set(), list(names) + [PACKAGE_NAME]
    while todo:
        name = todo.pop()
        if name in found:
            continue
        path = module_file(name, package)
        if path is None:
            raise JobError(f"module {name} is not in {package}")
        found.add(name)
        parts = name.split(".")
        todo += [".".join(parts[:count]) for count in range(1, len(parts))]
        todo += [module for module in imported_modules(name, path) if module_file(module, package)]
    return found


def short_name(name):
    return name.partition(".")[2] or "__init__"


def reach_files(names, package):
    modules = [module_file(name, package) for name in sorted(names)]
    named = {template for path in modules for template in TEMPLATE.findall(path.read_text())}
    templates = sorted(path for folder in TEMPLATE_FOLDERS for path in (package / folder).glob("*")
                       if path.name in named)
    return modules + templates


def job_reach(kind_name, package=PACKAGE):
    return module_reach(named_modules(own_helpers(KINDS[kind_name].function)), package)


def job_modules(kind_name, package=PACKAGE):
    return tuple(sorted(short_name(name) for name in job_reach(kind_name, package)))


def hash_files(digest, paths, package):
    for path in paths:
        digest.update(str(path.relative_to(package)).encode())
        digest.update(path.read_bytes())


@functools.lru_cache(maxsize=None)
def sources_hash(kind_name, package=PACKAGE):
    digest = hashlib.sha256()
    functions = own_helpers(KINDS[kind_name].function)
    for function in functions:
        digest.update(inspect.getsource(function).encode())
    digest.update(json.dumps(plain_values(functions), sort_keys=True).encode())
    hash_files(digest, reach_files(job_reach(kind_name, package), package), package)
    return digest.hexdigest()


def kit_modules(kit, package=PACKAGE):
    return tuple(sorted(short_name(name) for name in module_reach([type(kit).__module__], package)))


@functools.lru_cache(maxsize=None)
def kit_hash(kit, corner_name, package=PACKAGE):
    # the kit's module with its imports, and the kit's files
    digest = hashlib.sha256()
    hash_files(digest, reach_files(module_reach([type(kit).__module__], package), package), package)
    for path in kit.files() + [kit.liberty(corner_name)]:
        if not path.is_file():
            raise tools.SetupError(f"kit file missing: {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def tool_versions(kit):
    versions = {}
    for name, command in kit.tools().items():
        tools.require(command[0])
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        versions[name] = (done.stdout + done.stderr).strip().splitlines()[:3]
    versions["python"] = platform.python_version()
    for name in PACKAGES:
        versions[name] = importlib.metadata.version(name)
    return versions


def stamp_of(job, inputs, kit):
    kind = KINDS[job["kind"]]
    # the run label only names the run in written files
    job = {key: value for key, value in job.items() if key != "run"}
    text = json.dumps({"job": job, "inputs": inputs, "sources": sources_hash(kind.name),
                       "kit": kit_hash(kit, job["corner"]) if kind.takes_kit else None,
                       "tools": tool_versions(kit)}, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()


# run folders and records

def folder(job):
    return BUILD / "runs" / KINDS[job["kind"]].folder(job)


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def written_files(work, result):
    return [work / "result.json"] + [ROOT / path for path in result.get("files", [])]


def intact(record):
    for path, digest in record.items():
        try:
            if file_hash(ROOT / path) != digest:
                return False
        except OSError:
            return False
    return True


def reusable(work, stamp):
    try:
        record = json.loads((work / "stamp").read_text())
        result = json.loads((work / "result.json").read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict) or record.get("stamp") != stamp or not intact(record.get("files", {})):
        return None
    return result


def execute(job, inputs, kit):
    kind = KINDS[job["kind"]]
    if job["kit"] != kit.name:
        raise JobError(f"the {kind.name} job of kit {job['kit']} was handed kit {kit.name}")
    work = folder(job)
    stamp = stamp_of(job, inputs, kit)
    result = reusable(work, stamp)
    if result is not None:
        return result, False

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    place = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    try:
        result = kind.function(job, inputs, work, kit) if kind.takes_kit else kind.function(job, inputs, work)
    except tools.RunError as error:
        raise JobError(f"{kind.name} job failed in {place}: {error}") from None
    except Exception as error:
        error.add_note(f"in the {kind.name} job of run folder {place}")
        raise
    tools.write_whole(work / "result.json", json.dumps(result, indent=1, sort_keys=True))
    record = {str(path.relative_to(ROOT)): file_hash(path) for path in written_files(work, result)}
    tools.write_whole(work / "stamp", json.dumps({"stamp": stamp, "files": record}, indent=1, sort_keys=True))
    return result, True


# worker pool

def _worker_start(parent):
    tools.die_with_parent()
    if os.getppid() != parent:
        os._exit(1)

    # the run's own process ends the workers on an interrupt
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, tools.HELD)


def _run(item):
    # the kind travels with the job, so that a spawned worker imports the module that registers it
    kind, job, inputs, kit = item
    return execute(job, inputs, kit)


def parallel(function, items, workers, finished=None):
    # spawned workers hold no handle on the lock, and die with the process that started them
    context = multiprocessing.get_context("spawn")
    pool = ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=_worker_start,
                               initargs=(os.getpid(),))
    try:
        # workers start with the signals held, so that an interrupt reaches this process alone
        with tools.signals_held():
            futures = [pool.submit(function, item) for item in items]
        waiting = set(futures)
        while waiting:
            tools.check_interrupt()
            done, waiting = wait(waiting, timeout=tools.POLL_SECONDS, return_when=FIRST_COMPLETED)
            for future in done:
                if finished is not None:
                    finished(None if future.exception() else future.result())
        tools.check_interrupt()
    except BaseException:
        # end workers, cancel queued jobs
        tools.end_processes(list(pool._processes))
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    pool.shutdown()
    return futures


def elapsed_text(seconds):
    minutes, seconds = divmod(round(seconds), 60)
    return f"{minutes} min {seconds} s" if minutes else f"{seconds} s"


class Progress:
    # progress at every tenth
    def __init__(self, label, total):
        self.label, self.total = label, total
        self.marks = {math.ceil(tenth * total / 10) for tenth in range(1, 11)}
        self.done = self.rerun = 0
        self.start = time.monotonic()

    def __call__(self, outcome):
        self.done += 1
        self.rerun += bool(outcome and outcome[1])
        if self.done in self.marks:
            print(f"zirc: {self.label}: {self.done} of {self.total} jobs done, {self.rerun} rerun, "
                  f"{elapsed_text(time.monotonic() - self.start)}", file=sys.stderr)


def run_stage(label, items, workers, kit):
    progress = Progress(label, len(items))
    if workers <= 1 or len(items) <= 1:
        outcomes = []
        for job, inputs in items:
            tools.check_interrupt()
            outcomes.append(execute(job, inputs, kit))
            progress(outcomes[-1])
        tools.check_interrupt()
    else:
        futures = parallel(_run, [(KINDS[job["kind"]], job, inputs, kit) for job, inputs in items], workers, progress)
        failed = [future.exception() for future in futures if future.exception() is not None]
        for error in failed:
            if not isinstance(error, JobError):
                raise error
        if failed:
            raise JobError(f"{len(failed)} of {len(items)} {label} failed: "
                           + "; ".join(str(error) for error in failed))
        outcomes = [future.result() for future in futures]
    return [result for result, _ in outcomes]


def default_workers():
    return len(os.sched_getaffinity(0))


# the build folder's lock, held once per process and counted
held = 0
held_by = None
held_stream = None


@contextlib.contextmanager
def locked():
    global held, held_by, held_stream
    if held and held_by != os.getpid():
        # a forked child does not hold its parent's count
        held, held_stream = 0, None
    if not held:
        BUILD.mkdir(exist_ok=True)
        path = BUILD / ".lock"
        stream = open(path, "w")
        try:
            tools.lock(stream, f"zirc: waiting for the run that holds {path}")
        except BaseException:
            stream.close()
            raise
        held_stream, held_by = stream, os.getpid()
    held += 1
    try:
        yield
    finally:
        held -= 1
        if not held:
            held_stream.close()
            held_stream = None


def run_label():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
    except OSError:
        commit = ""
    return f"{datetime.date.today().isoformat()} {commit or 'unversioned'}"


def writable(places):
    # every level from the build folder down to each place, before the first job
    levels = [BUILD] + [BUILD.joinpath(*place.relative_to(BUILD).parts[:count]) for place in places
                        for count in range(1, len(place.relative_to(BUILD).parts) + 1)]
    for level in dict.fromkeys(levels):
        try:
            level.mkdir(exist_ok=True)
            probe = level / f".probe{os.getpid()}"
            probe.write_text("")
            probe.unlink()
        except OSError as error:
            raise UsageError(f"build folder {level} cannot be written: {error.strerror}") from None
