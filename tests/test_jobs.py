import fcntl
import json
import queue
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from test_wires import copy_project
from zirc import jobs, kits, wires
# the cells' kinds, so that each stamp test covers them too
from zirc.cells import run as cell_run  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
KITS = {name: kits.resolve(name) for name in ("sky130A", "ihp-sg13g2")}


# stamps

def test_stamp_covers_sources_kit_tools_and_packages():
    sky130a, sg13g2 = KITS["sky130A"], KITS["ihp-sg13g2"]
    job = dict(kind="extract", kit="sky130A", corner="tt", layer="met3", width=0.3, length=50.0)
    base = jobs.stamp_of(job, {}, sky130a)
    assert jobs.stamp_of(dict(job, length=100.0), {}, sky130a) != base
    assert jobs.stamp_of(job, {"upstream": 1}, sky130a) != base
    assert jobs.stamp_of(dict(job, run="another label"), {}, sky130a) == base
    assert set(jobs.tool_versions(sky130a)) == {"magic", "ngspice", "sta", "python", "numpy", "scipy", "klayout"}
    assert jobs.tool_versions(sky130a)["python"] == ".".join(map(str, sys.version_info[:3]))
    # the tech data of SG13G2 are read through pdftotext and held to klayout-pex, and Magic is not run
    assert set(jobs.tool_versions(sg13g2)) == {"pdftotext", "kpex", "ngspice", "sta", "python", "numpy", "scipy",
                                               "klayout"}
    other = dict(job, kit="ihp-sg13g2", corner="typ", layer="Metal3", width=0.2)
    assert jobs.stamp_of(other, {}, sg13g2) != jobs.stamp_of(dict(other, layer="Metal1"), {}, sg13g2)


def test_a_job_handed_another_kit_fails():
    job = dict(kind="extract", kit="sky130A", corner="tt", layer="met3", width=0.3, length=50.0)
    with pytest.raises(jobs.JobError, match="the extract job of kit sky130A was handed kit ihp-sg13g2"):
        jobs.execute(job, {}, KITS["ihp-sg13g2"])


def reach_hashes(package, kit):
    # the stamp's source part of each kind that the kit runs, with the kit's module where the kind takes it
    corner = kit.corner_names()[0]
    return {kind: (jobs.sources_hash(kind, package), jobs.kit_hash(kit, corner, package) if entry.takes_kit else None)
            for kind, entry in jobs.KINDS.items() if kind != "peer" or kit.peer_lengths_um}


# every kind that takes the kit object, the cells' netlist job among them
KIT_KINDS = {"sky130A": {"extract", "field", "study", "cell_netlist"},
             "ihp-sg13g2": {"extract", "peer", "field", "study", "cell_netlist"}}
CHANGES = {
    "writers.py": {"sky130A": {"write", "prove"}, "ihp-sg13g2": {"write", "prove"}},
    "decks/grid_tran.sp": {name: kinds | {"fine", "fit", "write", "prove"} for name, kinds in KIT_KINDS.items()},
    "decks/cell_tran.sp": {"sky130A": {"cell_side", "cell_table", "cell_pins", "cell_disable", "cell_enable"},
                           "ihp-sg13g2": {"cell_side", "cell_table", "cell_pins", "cell_disable", "cell_enable"}},
    "decks/cell_enable_check.sp": {"sky130A": {"cell_enable"}, "ihp-sg13g2": {"cell_enable"}},
    "cells/liberty.py": {"sky130A": set(), "ihp-sg13g2": set()},
    "stack.py": KIT_KINDS,
    "field.py": {name: kinds | {"fine"} for name, kinds in KIT_KINDS.items()},
    "peer.py": {"sky130A": set(), "ihp-sg13g2": KIT_KINDS["ihp-sg13g2"]},
    "propagation.py": {"sky130A": {"study", "write", "prove"}, "ihp-sg13g2": {"study", "write", "prove"}},
    "kits/sky130a.py": {"sky130A": KIT_KINDS["sky130A"], "ihp-sg13g2": set()},
    "kits/sg13g2.py": {"sky130A": set(), "ihp-sg13g2": KIT_KINDS["ihp-sg13g2"]},
    "kits/__init__.py": KIT_KINDS,
    "jobs.py": {"sky130A": set(), "ihp-sg13g2": set()},
    "wires.py": {"sky130A": set(), "ihp-sg13g2": set()},
}


@pytest.fixture(scope="module")
def clean_package(tmp_path_factory):
    clean = tmp_path_factory.mktemp("clean") / "zirc"
    shutil.copytree(ROOT / "zirc", clean, ignore=shutil.ignore_patterns("__pycache__"))
    return clean


@pytest.mark.parametrize("name", list(CHANGES))
def test_stamps_hash_the_modules_each_job_runs(tmp_path, clean_package, name):
    copy = tmp_path / "zirc"
    shutil.copytree(clean_package, copy)
    note = "\n* changed\n" if name.endswith(".sp") else "\n# changed\n"
    (copy / name).write_text((copy / name).read_text() + note)
    for kit_name, kit in KITS.items():
        before, after = reach_hashes(clean_package, kit), reach_hashes(copy, kit)
        assert {kind for kind in before if before[kind] != after[kind]} == CHANGES[name][kit_name], kit_name


def test_reach_of_each_kind():
    assert jobs.job_modules("fine") == ("__init__", "decks", "field", "measure", "tools")
    # the extract job names no kit module, so the kit's own reach goes into the stamp of every kind that takes it
    assert jobs.job_modules("extract") == ("__init__", "draw")
    assert {kind for kind, entry in jobs.KINDS.items()
            if entry.takes_kit and entry.folder is wires.wire_folder} == {"extract", "peer", "field", "study"}
    # the cells' netlists come from the kit, so their module is in the kit's reach
    assert jobs.kit_modules(KITS["sky130A"]) == ("__init__", "cells", "cells.netlist", "decks", "extract", "field",
                                                 "kits", "kits.sky130a", "measure", "reference", "stack", "tools")
    assert jobs.kit_modules(KITS["ihp-sg13g2"]) == ("__init__", "decks", "extract", "field", "kits", "kits.sg13g2",
                                                    "measure", "peer", "reference", "stack", "tools")
    # the writer and the job control are outside the reach of the fine decks
    for kind in ("extract", "field", "fine", "fit"):
        assert not {"writers", "jobs", "wires", "publish"} & set(jobs.job_modules(kind)), kind


def test_imports_are_followed_in_every_form(tmp_path, clean_package):
    copy = tmp_path / "zirc"
    shutil.copytree(clean_package, copy)
    field = copy / "field.py"
    text = field.read_text()
    assert jobs.job_modules("fine", copy) == ("__init__", "decks", "field", "measure", "tools")
    for line, module in (("from .writers import ladder", "writers"), ("from . import prove", "prove"),
                         ("from .kits import sky130a", "kits.sky130a"), ("import zirc.claims", "claims"),
                         ("from zirc import readers", "readers")):
        field.write_text(text.replace("from . import tools", f"from . import tools\n{line}"))
        found = jobs.job_modules("fine", copy)
        assert module in found, line
        # a subpackage brings its own start-up module
        assert ("kits" in found) == module.startswith("kits"), line

    # a relative import two levels up reaches the package
    kit = copy / "kits" / "sky130a.py"
    kit.write_text(kit.read_text().replace("from .. import extract, reference, stack",
                                           "from .. import extract, reference, stack, writers"))
    assert "writers" in jobs.kit_modules(KITS["sky130A"], copy)
    assert "writers" not in jobs.kit_modules(KITS["sky130A"], clean_package)


def test_a_module_that_is_not_in_the_copy_fails(tmp_path, clean_package):
    copy = tmp_path / "zirc"
    shutil.copytree(clean_package, copy)
    (copy / "measure.py").unlink()
    with pytest.raises(jobs.JobError, match="module zirc.measure is not in"):
        jobs.job_modules("fine", copy)


def helper_of_this_module(value):
    return value + LIMIT


LIMIT = 3


def kind_of_this_module(job, inputs, work):
    return {"value": helper_of_this_module(inputs["value"])}


def test_helpers_are_found_through_the_job_function_own_globals(monkeypatch):
    # the finder lives in zirc.jobs and still finds the helpers of the module that defines the job
    assert [function.__name__ for function in jobs.own_helpers(wires.fine_job)] == [
        "capacitance_frequency", "conductor_network", "fine_job", "gives_back"]
    assert [function.__name__ for function in jobs.own_helpers(wires.prove_job)] == ["prove_job"]
    assert [function.__name__ for function in jobs.own_helpers(kind_of_this_module)] == [
        "helper_of_this_module", "kind_of_this_module"]
    assert jobs.plain_values(jobs.own_helpers(kind_of_this_module)) == {"LIMIT": "3"}
    assert jobs.plain_values(jobs.own_helpers(wires.fine_job)) == {"GIVE_BACK_C": "0.0001", "GIVE_BACK_R": "1e-06"}


def test_a_changed_helper_or_limit_changes_the_stamp(monkeypatch):
    monkeypatch.setitem(jobs.KINDS, "sample", jobs.Kind("sample", kind_of_this_module, wires.wire_folder))
    before = jobs.sources_hash.__wrapped__("sample")
    real = jobs.inspect.getsource

    def changed(item):
        return real(item) + ("\n# changed\n" if item is helper_of_this_module else "")

    monkeypatch.setattr(jobs.inspect, "getsource", changed)
    assert jobs.sources_hash.__wrapped__("sample") != before
    assert jobs.sources_hash.__wrapped__("prove") == jobs.sources_hash("prove")
    monkeypatch.setattr(jobs.inspect, "getsource", real)
    monkeypatch.setitem(globals(), "LIMIT", 4)
    assert jobs.sources_hash.__wrapped__("sample") != before
    assert "fine" in jobs.KINDS and "sample" in jobs.KINDS


# fault patches against the stamps

STAMPS = """
import json, sys
from zirc import jobs, kits, wires
kit = kits.resolve(sys.argv[1])
corner = kit.corner_names()[0]
layer, width = wires.SAMPLE[kit.name][corner][0]
base = dict(kit=kit.name, corner=corner, layer=layer, width=width, length=400.0)
kinds = [kind for kind in jobs.KINDS if kind != "peer" or kit.peer_lengths_um]
print(json.dumps({kind: jobs.stamp_of(dict(base, kind=kind), {}, kit) for kind in kinds}))
"""


def stamps(project, kit_name):
    done = subprocess.run([sys.executable, "-c", STAMPS, kit_name], cwd=project, capture_output=True, text=True,
                          check=True)
    return json.loads(done.stdout)


# the wire kinds whose stamp changes under each planted fault, for the same inputs; the faults are planted in the
# wires' configurations, which run no cell job
WIRE_KIT_KINDS = {name: kinds - {"cell_netlist"} for name, kinds in KIT_KINDS.items()}
FAULTS = {
    "sheet_resistance_x1000": ("sky130A", WIRE_KIT_KINDS["sky130A"]),
    "far_end_capacitance": ("sky130A", {"write", "prove"}),
    "swapped_layer_rows": ("sky130A", WIRE_KIT_KINDS["sky130A"]),
    "sg13g2_sheet_resistance_x1000": ("ihp-sg13g2", WIRE_KIT_KINDS["ihp-sg13g2"]),
    "sg13g2_far_end_capacitance": ("ihp-sg13g2", {"write", "prove"}),
    "sg13g2_swapped_layer_rows": ("ihp-sg13g2", WIRE_KIT_KINDS["ihp-sg13g2"]),
}


@pytest.fixture(scope="module")
def clean_stamps(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("stamps"))
    return {name: stamps(project, name) for name in KITS}


def test_every_locked_fault_is_listed():
    import tomllib

    locked = [fault["name"] for name in ("zirc_sky130", "zirc_sg13g2")
              for fault in tomllib.loads((ROOT / f"signoff/{name}.limits.toml").read_text())["fault"]]
    assert sorted(locked) == sorted(FAULTS)


@pytest.mark.parametrize("fault", list(FAULTS))
def test_each_fault_reruns_the_expected_kinds_and_never_the_fine_decks(tmp_path, clean_stamps, fault):
    kit_name, expected = FAULTS[fault]
    project = copy_project(tmp_path)
    patch = (project / "tests" / "faults" / f"{fault}.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=project, check=True)
    after, before = stamps(project, kit_name), clean_stamps[kit_name]
    changed = {kind for kind in before if after[kind] != before[kind]}
    assert changed == expected
    assert "fine" not in changed


STAGES = """
import json
from zirc import field, jobs, kits, wires
kit = kits.resolve("sky130A")
base = dict(kit="sky130A", corner="tt", layer="met1", width=0.14)
frequencies = [float(value) for value in field.NETWORK_FREQUENCIES_HZ]
# a conductor without skin effect
conductor = {"l_per_um": 0.6e-12, "frequencies_hz": frequencies, "r_ratio": [1.0] * len(frequencies),
             "l_series_per_um": [0.6e-12] * len(frequencies)}
inputs = {"extract": {"r_ohm": 0.893 * 50.0, "c_farad": 84.7e-18 * 50.0 + 1.1e-17}, "field": conductor,
          "reference": (0.893, 84.7e-18)}
_, fine_ran = jobs.execute(dict(base, kind="fine", length=50.0, set="fit"), inputs, kit)
_, extract_ran = jobs.execute(dict(base, kind="extract", length=50.0), {}, kit)
print(json.dumps([extract_ran, fine_ran]))
"""


def run_stages(project):
    done = subprocess.run([sys.executable, "-c", STAGES], cwd=project, capture_output=True, text=True, check=True)
    return json.loads(done.stdout)


def test_patched_writer_keeps_fine_deck_stamps_and_patched_template_reruns_them(tmp_path):
    project = copy_project(tmp_path)
    assert run_stages(project) == [True, True]
    assert run_stages(project) == [False, False]

    # the planted writer fault reaches the write and prove jobs only
    patch = (project / "tests/faults/far_end_capacitance.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=project, check=True)
    assert run_stages(project) == [False, False]

    # the swapped rows reach the extraction through the kit module, and not the fine deck
    patch = (project / "tests/faults/swapped_layer_rows.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=project, check=True)
    assert run_stages(project) == [True, False]

    # a changed deck template reruns the fine deck
    template = project / "zirc/decks/grid_tran.sp"
    template.write_text(template.read_text().replace(".options noinit klu", ".options noinit klu abstol=1e-13"))
    assert run_stages(project)[1] is True


# progress

def test_stage_prints_jobs_done_and_rerun(tmp_path, monkeypatch, capsys):
    from test_wires import SKY130A, WRITE, WRITING

    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    monkeypatch.setattr(jobs, "BUILD", tmp_path / "build")
    items = [(WRITE, WRITING)]
    jobs.run_stage("writers", items, 1, SKY130A)
    jobs.run_stage("writers", items, 1, SKY130A)
    lines = capsys.readouterr().err.splitlines()
    assert [line.rsplit(", ", 1)[0] for line in lines] == ["zirc: writers: 1 of 1 jobs done, 1 rerun",
                                                           "zirc: writers: 1 of 1 jobs done, 0 rerun"]
    assert all(line.rsplit(", ", 1)[1].endswith(" s") for line in lines)


@pytest.mark.parametrize("total, marks", [
    (72, [8, 15, 22, 29, 36, 44, 51, 58, 65, 72]), (25, [3, 5, 8, 10, 13, 15, 18, 20, 23, 25]), (3, [1, 2, 3]),
])
def test_progress_at_every_tenth_of_the_jobs(monkeypatch, capsys, total, marks):
    # the clock moves 7 s at each reading: one at the start and one a line
    clock = iter(range(0, 1000, 7))
    monkeypatch.setattr(jobs.time, "monotonic", lambda: next(clock))
    progress = jobs.Progress("fine decks", total)
    for done in range(total):
        # every other job rerun, and a failed job counts as done
        progress(None if done == 1 else ({}, done % 2 == 0))
    lines = capsys.readouterr().err.splitlines()
    assert [int(line.split()[3]) for line in lines] == marks
    assert lines[-1] == f"zirc: fine decks: {total} of {total} jobs done, {(total + 1) // 2} rerun, " \
                        f"{jobs.elapsed_text(7 * len(marks))}"


@pytest.mark.parametrize("seconds, text", [(0.4, "0 s"), (59.4, "59 s"), (59.6, "1 min 0 s"), (3723.0, "62 min 3 s")])
def test_elapsed_text(seconds, text):
    assert jobs.elapsed_text(seconds) == text


# the build folder's lock

KILLED = """
import sys, time
from pathlib import Path
from zirc import jobs
jobs.BUILD = Path(sys.argv[1])
with jobs.locked():
    print("locked", flush=True)
    jobs.parallel(time.sleep, [600, 600], 2)
"""


def children(pid):
    found = []
    for task in Path(f"/proc/{pid}/task").iterdir():
        found += [int(word) for word in (task / "children").read_text().split()]
    return found


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def test_killed_run_leaves_no_worker_and_frees_the_lock(tmp_path):
    started = subprocess.Popen([sys.executable, "-c", KILLED, str(tmp_path)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.DEVNULL, text=True)
    assert started.stdout.readline().strip() == "locked"
    workers = []
    for _ in range(200):
        workers = [pid for pid in children(started.pid) if "spawn_main" in Path(f"/proc/{pid}/cmdline").read_text()]
        if len(workers) == 2:
            break
        time.sleep(0.05)
    assert len(workers) == 2

    started.send_signal(signal.SIGKILL)
    started.wait()
    for _ in range(200):
        if not any(alive(pid) for pid in workers):
            break
        time.sleep(0.05)
    assert not any(alive(pid) for pid in workers)
    with open(tmp_path / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)




NESTED = """
import sys, time
from pathlib import Path
from zirc import jobs, kits, wires
go = Path(sys.argv[1])
with jobs.locked():
    print("outer", flush=True)
    while not go.exists():
        time.sleep(0.05)
    # a run inside a run takes the lock again without waiting on itself
    results = wires.run(kits.resolve("sky130A"), "tt", "extract", workers=1, layer="met1", width=0.14)
    print("nested", len(results["extract"]), jobs.held, flush=True)
print("released", jobs.held, flush=True)
"""
SECOND = """
from zirc import jobs
with jobs.locked():
    print("second", flush=True)
"""


class Lines:
    # a process that hangs fails the test instead of stopping the suite
    def __init__(self, stream):
        self.queue = queue.Queue()
        threading.Thread(target=lambda: [self.queue.put(line) for line in stream] + [self.queue.put("")],
                         daemon=True).start()

    def next(self, seconds=120):
        try:
            return self.queue.get(timeout=seconds)
        except queue.Empty:
            raise AssertionError(f"no line within {seconds} s") from None


def test_a_nested_run_finishes_while_a_second_process_waits(tmp_path):
    # in a copy of the project, whose build folder is its own
    project = copy_project(tmp_path)
    build, go = project / "build", tmp_path / "go"
    first = subprocess.Popen([sys.executable, "-c", NESTED, str(go)], cwd=project, stdout=subprocess.PIPE,
                             stderr=subprocess.DEVNULL, text=True)
    second = None
    try:
        printed = Lines(first.stdout)
        assert printed.next() == "outer\n"
        second = subprocess.Popen([sys.executable, "-c", SECOND], cwd=project, stdout=subprocess.PIPE,
                                  stderr=subprocess.PIPE, text=True)
        waiting = Lines(second.stderr)
        assert waiting.next() == f"zirc: waiting for the run that holds {build}/.lock\n"
        go.write_text("")
        assert printed.next() == "nested 8 1\n"
        assert printed.next() == "released 0\n"
        assert first.wait(timeout=60) == 0
        assert (second.wait(timeout=60), second.stdout.read(), waiting.next()) == (0, "second\n", "")
    finally:
        for process in (first, second):
            if process is not None and process.poll() is None:
                process.kill()


def lock_at_once(stream, waiting=None):
    # a hold that would wait fails at once, so that a lock waiting on its own process ends the test
    fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_the_count_rises_and_falls_with_each_hold(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    monkeypatch.setattr(jobs.tools, "lock", lock_at_once)
    seen = []
    with jobs.locked():
        seen.append(jobs.held)
        with jobs.locked():
            seen.append(jobs.held)
            # another open file of the same lock is refused while this process holds it
            with open(tmp_path / ".lock", "w") as other, pytest.raises(BlockingIOError):
                fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
        seen.append(jobs.held)
    seen.append(jobs.held)
    assert seen == [1, 2, 1, 0]
    with open(tmp_path / ".lock", "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)


def test_a_failure_inside_a_nested_hold_releases_the_lock(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    monkeypatch.setattr(jobs.tools, "lock", lock_at_once)
    with pytest.raises(RuntimeError, match="inner"):
        with jobs.locked():
            with jobs.locked():
                raise RuntimeError("inner")
    assert jobs.held == 0 and jobs.held_stream is None
    with open(tmp_path / ".lock", "w") as other:
        fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
