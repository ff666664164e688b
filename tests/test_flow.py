import fcntl
import json
import os
import signal
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from zirc import flow, measure, stack, tools

ROOT = Path(__file__).resolve().parent.parent
JOB = ("from zirc import flow; import json; "
       "job = dict(kind='extract', kit='sky130A', corner='tt', layer='met3', width=0.3, length=50.0); "
       "print(json.dumps(flow.execute(job)))")
FIT = {"cell": {"r1": 0.893, "l1": 0.61e-12, "c1": 84.7e-18}, "per_unit": {"c_end": 1.1e-17},
       "cell_length_um": 160.0, "validity": {"fsep_hz": 2e10, "z0_ohm": 88.0, "ramp_min_s": 1.7e-11,
                                              "source_min_ohm": 88.0}}
WRITE = dict(kind="write", kit="sky130A", corner="tt", layer="met1", width=0.14, run="test")


def copy_project(target):
    # a folder name with a space, as a clone may have
    project = target / "clone with space"
    shutil.copytree(ROOT / "zirc", project / "zirc", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "faults", project / "tests" / "faults")
    return project


def run_job(project):
    done = subprocess.run([sys.executable, "-c", JOB], cwd=project, capture_output=True, text=True, check=True)
    stamp = project / "build/runs/sky130A/tt/met3_w0.3/l50/extract/stamp"
    result, ran = json.loads(done.stdout)
    return result, ran, stamp.read_text()


@pytest.fixture
def build(tmp_path, monkeypatch):
    # the flow's build folder inside a scratch project root
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def test_patched_copy_reruns(tmp_path):
    project = copy_project(tmp_path)
    first, ran, stamp = run_job(project)
    again, ran_again, stamp_again = run_job(project)
    assert (ran, ran_again) == (True, False)
    assert (again, stamp_again) == (first, stamp)

    # the planted resistance fault must not be hidden by the stamp of the clean run
    patch = (project / "tests/faults/sheet_resistance_x1000.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=project, check=True)
    patched, ran_patched, stamp_patched = run_job(project)
    assert ran_patched and stamp_patched != stamp
    assert patched["r_ohm"] == pytest.approx(1000 * first["r_ohm"], rel=1e-9, abs=0)


def test_stamp_covers_sources_kit_tools_and_packages():
    job = dict(kind="extract", kit="sky130A", corner="tt", layer="met3", width=0.3, length=50.0)
    base = flow.stamp_of(job, {})
    assert flow.stamp_of(dict(job, length=100.0), {}) != base
    assert flow.stamp_of(job, {"upstream": 1}) != base
    assert flow.stamp_of(dict(job, run="another label"), {}) == base
    assert set(flow.tool_versions()) == {"magic", "ngspice", "sta", "python", "numpy", "scipy", "klayout"}
    assert flow.tool_versions()["python"] == ".".join(map(str, sys.version_info[:3]))


def test_damaged_staged_model_reruns_its_writer(build):
    result, ran = flow.execute(WRITE, {"fit": FIT})
    staged = flow.ROOT / result["folder"] / "l100.sp"
    whole = staged.read_bytes()
    with open(staged, "r+b") as stream:
        stream.truncate(100)
    again, ran_again = flow.execute(WRITE, {"fit": FIT})
    assert (ran, ran_again) == (True, True)
    assert staged.read_bytes() == whole and again["files"] == result["files"]
    assert flow.execute(WRITE, {"fit": FIT})[1] is False


def test_missing_staged_model_reruns_its_writer(build):
    result, _ = flow.execute(WRITE, {"fit": FIT})
    (flow.ROOT / result["folder"] / "l5000.spef").unlink()
    assert flow.execute(WRITE, {"fit": FIT})[1] is True


@pytest.mark.parametrize("damage", ["truncate", "empty", "garble_stamp", "remove_stamp"])
def test_damaged_result_or_stamp_reruns(build, damage):
    flow.execute(WRITE, {"fit": FIT})
    work = flow.folder(WRITE)
    if damage == "truncate":
        text = (work / "result.json").read_text()
        (work / "result.json").write_text(text[: len(text) // 2])
    elif damage == "empty":
        (work / "result.json").write_text("")
    elif damage == "garble_stamp":
        (work / "stamp").write_text("not a stamp")
    else:
        (work / "stamp").unlink()
    result, ran = flow.execute(WRITE, {"fit": FIT})
    assert ran and json.loads((work / "result.json").read_text()) == result


def proofs_passing():
    grid = {point.name: (50e-12, 30e-12) for point in measure.GRID}
    proof = {"reference_grid": grid, "subckt_grid": grid, "spef_grid": grid, "elmore_expected_s": 1e-12,
             "subckt_elmore_s": 1e-12, "spef_elmore_s": 1e-12, "lowfreq_expected": 1.0,
             "subckt_alpha_beta": (1.0, 1.0), "spef_alpha_beta": (1.0, 1.0)}
    return {length: proof for length in flow.fit.UNSEEN_LENGTHS_UM}


def test_publish_refuses_a_file_changed_after_its_proof(build):
    written, _ = flow.execute(WRITE, {"fit": FIT})
    results = {"wires": [("met1", 0.14)], "write": {("met1", 0.14): written},
               "prove": {("met1", 0.14, length): proof for length, proof in proofs_passing().items()}}
    assert flow.publish(results, "sky130A", "tt") == []
    published = build / "models/sky130A/tt/met1_w0.14"
    assert sorted(path.name for path in published.iterdir()) == sorted(Path(path).name for path in written["files"])

    (flow.ROOT / written["folder"] / "l400.spef").write_text("*SPEF\n")
    with pytest.raises(flow.FlowError, match="l400.spef changed after it was proved"):
        flow.publish(results, "sky130A", "tt")


def test_failed_job_names_its_run_folder(build):
    job = dict(kind="fine", kit="sky130A", corner="tt", layer="met1", width=0.14, length=100.0, set="unseen")
    inputs = {"extract": {"r_ohm": 1.0, "c_farad": 1e-15}, "field": {"l_per_um": 0.6e-12},
              "reference": (0.0, 85e-18)}
    with pytest.raises(flow.JobError, match="fine job failed in build/runs/sky130A/tt/met1_w0.14/l100/fine: "
                                            "section count needs positive"):
        flow.execute(job, inputs)


def test_stage_prints_jobs_done_and_rerun(build, capsys):
    items = [(WRITE, {"fit": FIT})]
    flow.run_stage("write", items, 1)
    flow.run_stage("write", items, 1)
    assert capsys.readouterr().err.splitlines() == ["zirc: writers: 1 of 1 jobs done, 1 rerun",
                                                    "zirc: writers: 1 of 1 jobs done, 0 rerun"]


FAILING = """
from zirc import flow
bad = {"extract": {"r_ohm": 1.0, "c_farad": 1e-15}, "field": {"l_per_um": 0.6e-12}, "reference": (0.0, 85e-18)}
items = [(dict(kind="fine", kit="sky130A", corner="tt", layer="met1", width=0.14, length=length, set="unseen"), bad)
         for length in (100.0, 400.0)]
try:
    flow.run_stage("fine", items, 2)
except flow.JobError as error:
    print(error)
"""


def test_parallel_stage_reports_every_failed_folder(tmp_path):
    # in a copy of the project, because spawned workers import the flow with its own build folder
    project = copy_project(tmp_path)
    done = subprocess.run([sys.executable, "-c", FAILING], cwd=project, capture_output=True, text=True, check=True)
    assert done.stdout.startswith("2 of 2 fine decks failed: fine job failed in build/runs/sky130A/tt/met1_w0.14/"
                                  "l100/fine: section count")
    assert "; fine job failed in build/runs/sky130A/tt/met1_w0.14/l400/fine: section count" in done.stdout


KILLED = """
import sys, time
from pathlib import Path
from zirc import flow
flow.BUILD = Path(sys.argv[1])
with flow.locked():
    print("locked", flush=True)
    flow.parallel(time.sleep, [600, 600], 2)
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
    with open(tmp_path / ".flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)


def zirc_run(arguments, **environment):
    return subprocess.run([sys.executable, "-m", "zirc", "run"] + arguments, cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, **environment))


@pytest.mark.parametrize("arguments, environment, message", [
    (["--kit", "nokit"], {}, "zirc: unknown kit 'nokit'; zirc knows sky130A"),
    (["--corner", "nocorner"], {}, "zirc: kit sky130A has no corner nocorner; known: tt"),
    (["--layer", "met5"], {}, "zirc: met5 is not built for sky130A tt; built: met1 0.14 um, met3 0.3 um"),
    (["--width", "0.5"], {}, "zirc: 0.5 um is not built for sky130A tt; built: met1 0.14 um, met3 0.3 um"),
    ([], {"PATH": str(Path(sys.executable).parent)}, "zirc: magic is not on PATH"),
])
def test_user_errors_end_in_one_line(arguments, environment, message):
    done = zirc_run(arguments, **environment)
    assert done.returncode == 2
    assert done.stderr.splitlines() == [message] and done.stdout == ""


def test_missing_kit_file_ends_in_one_line(tmp_path):
    done = zirc_run([], PDK_ROOT=str(tmp_path))
    assert done.returncode == 2
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("zirc: kit file missing: ")


def test_help_explains_every_option():
    done = subprocess.run([sys.executable, "-m", "zirc", "run", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    for option in ("--kit", "--corner", "--stage", "--jobs", "--layer", "--width"):
        line = next(line for line in done.stdout.splitlines() if line.strip().startswith(option))
        assert len(line.split()) > 2 or option == "--stage"


def test_wrong_kit_fails():
    with pytest.raises(stack.KitError):
        flow.run("nokit", "tt")


def test_one_wire_is_chosen_by_layer_and_width():
    assert flow.wires_of("sky130A", "tt", "met3") == [("met3", 0.30)]
    assert flow.wires_of("sky130A", "tt", width=0.14) == [("met1", 0.14)]
    assert flow.wires_of("sky130A", "tt", "met1", 0.14) == [("met1", 0.14)]
    with pytest.raises(tools.SetupError):
        flow.wires_of("sky130A", "tt", "met1", 0.30)


def test_fit_reads_no_unseen_length():
    assert not set(flow.fit.FIT_LENGTHS_UM) & set(flow.fit.UNSEEN_LENGTHS_UM)
    assert max(flow.fit.UNSEEN_LENGTHS_UM) > max(flow.fit.FIT_LENGTHS_UM)


def test_numerical_libraries_run_one_thread():
    # the same figures on two cores and on eight need one BLAS thread in every process
    script = "import os, zirc; print(' '.join(os.environ[name] for name in "
    script += "('OMP_NUM_THREADS', 'OPENBLAS_NUM_THREADS', 'MKL_NUM_THREADS')))"
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True,
                          env=dict(os.environ, OPENBLAS_NUM_THREADS="8"))
    assert done.stdout.split() == ["1", "1", "1"]
