import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zirc import claims, decks, jobs, kits, measure, publish, stack, tools, wires

ROOT = Path(__file__).resolve().parent.parent
JOB = ("from zirc import jobs, kits, wires; import json; "
       "job = dict(kind='extract', kit='sky130A', corner='tt', layer='met3', width=0.3, length=50.0); "
       "print(json.dumps(jobs.execute(job, {}, kits.resolve('sky130A'))))")
FIT = {"cell": {"r1": 0.893, "l1": 0.61e-12, "c1": 84.7e-18},
       "per_unit": {"r": 0.893, "c": 84.7e-18, "r_end": 0.0, "c_end": 1.1e-17}, "cell_length_um": 160.0}
CLAIMS = {form: claim.record() for form, claim in claims.DEFAULT.items()}
WRITE = dict(kind="write", kit="sky130A", corner="tt", layer="met1", width=0.14, run="test")
SKY130A = kits.resolve("sky130A")
WRITING = {"fit": FIT, "claims": CLAIMS, "cells": list(SKY130A.wire_cells), "validity": {"least_source_ohm": 797.0, "least_ramp_s": 17e-12,
                                                    "separation_hz": 20.4e9, "z0_ohm": 88.5, "flight_s_per_um": 7e-15}}


def copy_project(target):
    # a folder name with a space, as a clone may have
    project = target / "clone with space"
    shutil.copytree(ROOT / "zirc", project / "zirc", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "tests" / "faults", project / "tests" / "faults")
    shutil.copytree(ROOT / "signoff", project / "signoff")
    return project


def run_job(project):
    done = subprocess.run([sys.executable, "-c", JOB], cwd=project, capture_output=True, text=True, check=True)
    stamp = project / "build/runs/sky130A/tt/met3_w0.3/l50/extract/stamp"
    result, ran = json.loads(done.stdout)
    return result, ran, stamp.read_text()


@pytest.fixture
def build(tmp_path, monkeypatch):
    # the build folder inside a scratch project root
    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    monkeypatch.setattr(jobs, "BUILD", tmp_path / "build")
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


def test_damaged_staged_model_reruns_its_writer(build):
    result, ran = jobs.execute(WRITE, WRITING, SKY130A)
    staged = jobs.ROOT / result["folder"] / "l100.sp"
    whole = staged.read_bytes()
    with open(staged, "r+b") as stream:
        stream.truncate(100)
    again, ran_again = jobs.execute(WRITE, WRITING, SKY130A)
    assert (ran, ran_again) == (True, True)
    assert staged.read_bytes() == whole and again["files"] == result["files"]
    assert jobs.execute(WRITE, WRITING, SKY130A)[1] is False


def test_model_json_states_the_narrowed_validity(build):
    result, _ = jobs.execute(WRITE, WRITING, SKY130A)
    validity = json.loads((jobs.ROOT / result["folder"] / "model.json").read_text())["validity"]
    assert {key: validity[key] for key in WRITING["validity"]} == WRITING["validity"]
    # 0.35 / 20.4 GHz, and 7 x 7 fs/um
    assert validity["text"].startswith("ramps of 17 ps and more (10 % to 90 %) keep the response close to an RC line "
                                       "but do not hold the unseen bound from every source")
    assert "sources of 797 ohm and more with ramps of seven times the time of flight or more (49 fs/um" \
        in validity["text"]


def test_missing_staged_model_reruns_its_writer(build):
    result, _ = jobs.execute(WRITE, WRITING, SKY130A)
    (jobs.ROOT / result["folder"] / "l5000.spef").unlink()
    assert jobs.execute(WRITE, WRITING, SKY130A)[1] is True


@pytest.mark.parametrize("damage", ["truncate", "empty", "garble_stamp", "remove_stamp"])
def test_damaged_result_or_stamp_reruns(build, damage):
    jobs.execute(WRITE, WRITING, SKY130A)
    work = jobs.folder(WRITE)
    if damage == "truncate":
        text = (work / "result.json").read_text()
        (work / "result.json").write_text(text[: len(text) // 2])
    elif damage == "empty":
        (work / "result.json").write_text("")
    elif damage == "garble_stamp":
        (work / "stamp").write_text("not a stamp")
    else:
        (work / "stamp").unlink()
    result, ran = jobs.execute(WRITE, WRITING, SKY130A)
    assert ran and json.loads((work / "result.json").read_text()) == result


def proofs_passing():
    grid = {point.name: (50e-12, 30e-12) for point in measure.POINTS}
    proof = {"reference_grid": grid, "subckt_grid": grid, "spef_grid": grid, "elmore_expected_s": 1e-12,
             "subckt_elmore_s": 1e-12, "spef_elmore_s": 1e-12, "lowfreq_expected": 1.0,
             "subckt_alpha_beta": (1.0, 1.0), "spef_alpha_beta": (1.0, 1.0)}
    return {length: proof for length in wires.fit.UNSEEN_LENGTHS_UM}


def publishing(written, proofs):
    return {"wires": [("met1", 0.14)], "write": {("met1", 0.14): written}, "reference_missed": [],
            "built": wires.wires_of("sky130A", "tt"),
            "prove": {("met1", 0.14, length): proof for length, proof in proofs.items()}}


def test_publish_refuses_a_file_changed_after_its_proof(build):
    written, _ = jobs.execute(WRITE, WRITING, SKY130A)
    results = publishing(written, proofs_passing())
    outcome = wires.publish_wires(results, "sky130A", "tt")
    assert outcome["missed"] == [] and outcome["left_out"] == []
    assert [(row["wire"], row["form"]) for row in outcome["published"]] == [("met1_w0.14", "subckt"),
                                                                           ("met1_w0.14", "spef")]
    published = build / "models/sky130A/tt/met1_w0.14"
    assert sorted(path.name for path in published.iterdir()) == sorted(Path(path).name for path in written["files"])

    (jobs.ROOT / written["folder"] / "l400.spef").write_text("*SPEF\n")
    with pytest.raises(publish.PublishError, match="l400.spef changed after it was proved"):
        wires.publish_wires(results, "sky130A", "tt")


def test_publish_withholds_a_claimed_miss_and_names_it(build):
    written, _ = jobs.execute(WRITE, WRITING, SKY130A)
    proofs = proofs_passing()
    grid = dict(proofs[1600.0]["spef_grid"], rs400_tr15_cl10=(50e-12, 33e-12))
    proofs[1600.0] = dict(proofs[1600.0], spef_grid=grid)
    outcome = wires.publish_wires(publishing(written, proofs), "sky130A", "tt")
    assert outcome["missed"] == [dict(kit="sky130A", corner="tt", wire="met1_w0.14", form="spef", misses=1,
                                      worst="l1600 rs400_tr15_cl10 slew", error=pytest.approx(3.0), unit="ps")]
    published = sorted(path.name for path in (build / "models/sky130A/tt/met1_w0.14").iterdir())
    assert not [name for name in published if name.endswith(".spef")] and "l5000.sp" in published


def test_publish_keeps_to_a_narrowed_claim(build, monkeypatch):
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="5000 um misses")
    monkeypatch.setitem(claims.CLAIMS, ("sky130A", "tt", "met1", 0.14), {"subckt": claims.SUBCKT, "spef": short})
    written, _ = jobs.execute(WRITE, WRITING, SKY130A)
    proofs = proofs_passing()
    proofs[5000.0] = dict(proofs[5000.0], spef_grid=dict(proofs[5000.0]["spef_grid"], rs400_tr15_cl1=(60e-12, 30e-12)))
    outcome = wires.publish_wires(publishing(written, proofs), "sky130A", "tt")
    assert outcome["missed"] == []
    assert outcome["left_out"] == [dict(kit="sky130A", corner="tt", wire="met1_w0.14", form="spef",
                                        reason="5000 um misses", points=174, worst="l5000 rs400_tr15_cl1 delay",
                                        error=pytest.approx(20.0), unit="pct")]
    published = {path.name for path in (build / "models/sky130A/tt/met1_w0.14").iterdir()}
    assert {"l1600.spef", "l50.spef"} <= published and not {"l3200.spef", "l5000.spef"} & published


def test_failed_job_names_its_run_folder(build):
    job = dict(kind="fine", kit="sky130A", corner="tt", layer="met1", width=0.14, length=100.0, set="unseen")
    inputs = {"extract": {"r_ohm": 1.0, "c_farad": 1e-15}, "field": {"l_per_um": 0.6e-12},
              "reference": (0.0, 85e-18)}
    with pytest.raises(jobs.JobError, match="fine job failed in build/runs/sky130A/tt/met1_w0.14/l100/fine: "
                                            "section count needs positive"):
        jobs.execute(job, inputs, SKY130A)


def test_unseen_fine_job_checks_its_grid_on_twice_the_sections(build, monkeypatch):
    # measurements stubbed: this case is about which decks the fine job writes and hands to each check
    network = {"resistance": 0.018, "inductance": 0.54e-12, "branches": [(0.015, 2.6e-14)]}
    monkeypatch.setattr(wires, "conductor_network", lambda found, r_per_um: network)
    monkeypatch.setattr(measure, "resistance", lambda *arguments: 29.0)
    monkeypatch.setattr(measure, "capacitance", lambda *arguments: 1.4e-13)
    grid = {"rs50_tr10_cl1": (1e-11, 2e-11)}
    monkeypatch.setattr(measure, "grid", lambda *arguments: grid)
    monkeypatch.setattr(measure, "step_check", lambda wire, *arguments: [["step", wire]])
    monkeypatch.setattr(measure, "section_check", lambda wire, subckt, work, r, c, l, values: [[wire, values]])
    job = dict(kind="fine", kit="sky130A", corner="tt", layer="met5", width=1.6, length=1600.0, set="unseen")
    inputs = {"extract": {"r_ohm": 29.0, "c_farad": 1.4e-13}, "field": {"l_per_um": 0.54e-12},
              "reference": (0.0178, 88e-18)}
    result, _ = jobs.execute(job, inputs, SKY130A)

    sections = decks.section_count(0.0178, 88e-18, 0.54e-12, 1600.0)
    work = jobs.folder(job)
    ladder = [decks.pi_ladder("fine", count, 0.018 * 1600, 0.54e-12 * 1600, 1.4e-13, foster=[(24.0, 4.16e-11)])
              for count in (sections, 2 * sections)]
    assert (work / "fine.sp").read_text() == ladder[0]
    assert (work / "finer.sp").read_text() == ladder[1]
    assert result["sections"] == sections
    assert result["step_check"] == [["step", "fine.sp"]]
    assert result["section_check"] == [["finer.sp", grid]]


FAILING = """
from zirc import jobs, kits, wires
bad = {"extract": {"r_ohm": 1.0, "c_farad": 1e-15}, "field": {"l_per_um": 0.6e-12}, "reference": (0.0, 85e-18)}
items = [(dict(kind="fine", kit="sky130A", corner="tt", layer="met1", width=0.14, length=length, set="unseen"), bad)
         for length in (100.0, 400.0)]
try:
    jobs.run_stage("fine decks", items, 2, kits.resolve("sky130A"))
except jobs.JobError as error:
    print(error)
"""


def test_parallel_stage_reports_every_failed_folder(tmp_path):
    # in a copy of the project, because spawned workers import the flow with its own build folder
    project = copy_project(tmp_path)
    done = subprocess.run([sys.executable, "-c", FAILING], cwd=project, capture_output=True, text=True, check=True)
    assert done.stdout.startswith("2 of 2 fine decks failed: fine job failed in build/runs/sky130A/tt/met1_w0.14/"
                                  "l100/fine: section count")
    assert "; fine job failed in build/runs/sky130A/tt/met1_w0.14/l400/fine: section count" in done.stdout


def zirc_run(arguments, **environment):
    return subprocess.run([sys.executable, "-m", "zirc", "run"] + arguments, cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, **environment))


@pytest.mark.parametrize("arguments, environment, message", [
    (["--kit", "nokit"], {}, "zirc: unknown kit 'nokit'; zirc knows sky130A, ihp-sg13g2"),
    (["--corner", "nocorner"], {}, "zirc: kit sky130A has no corner nocorner; known: tt"),
    (["--layer", "met4"], {}, "zirc: met4 is not built for sky130A tt; built: met1 0.14 um, met1 0.28 um, met1 1 um, m"
                                "et3 0.3 um, met3 0.6 um, met3 2 um, met5 1.6 um, met5 3.2 um, met5 10 um"),
    (["--width", "0.5"], {}, "zirc: 0.5 um is not built for sky130A tt; built: met1 0.14 um, met1 0.28 um, met1 1 um, m"
                               "et3 0.3 um, met3 0.6 um, met3 2 um, met5 1.6 um, met5 3.2 um, met5 10 um"),
    ([], {"PATH": str(Path(sys.executable).parent)}, "zirc: magic is not on PATH"),
])
def test_user_errors_end_in_one_line(monkeypatch, capsys, arguments, environment, message):
    # in this process, so that the suite does not start an interpreter for each case
    from zirc import __main__

    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    jobs.tool_versions.cache_clear()
    try:
        assert __main__.main(["run"] + arguments) == 2
    finally:
        jobs.tool_versions.cache_clear()
    printed = capsys.readouterr()
    assert printed.err.splitlines() == [message] and printed.out == ""


def test_root_without_the_kit_ends_in_one_line(tmp_path):
    done = zirc_run([], PDK_ROOT=str(tmp_path))
    assert done.returncode == 2
    assert done.stderr.splitlines() == [f"zirc: PDK_ROOT {tmp_path} does not hold sky130A "
                                        f"(no {tmp_path}/sky130A/libs.tech/magic/sky130A.tech)"]
    assert done.stdout == ""


def test_help_explains_every_option():
    done = subprocess.run([sys.executable, "-m", "zirc", "run", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    for option in ("--kit", "--corner", "--stage", "--jobs", "--layer", "--width"):
        line = next(line for line in done.stdout.splitlines() if line.strip().startswith(option))
        assert len(line.split()) > 2 or option == "--stage"


def test_wrong_kit_fails():
    with pytest.raises(stack.KitError, match="unknown kit 'nokit'"):
        kits.resolve("nokit")


def test_one_wire_is_chosen_by_layer_and_width():
    assert wires.wires_of("sky130A", "tt", "met3") == [("met3", 0.30), ("met3", 0.60), ("met3", 2.0)]
    assert wires.wires_of("sky130A", "tt", width=0.14) == [("met1", 0.14)]
    assert wires.wires_of("sky130A", "tt", "met3", sample=True) == [("met3", 0.30)]
    assert wires.wires_of("sky130A", "tt", "met5", sample=True) == [("met5", 1.60), ("met5", 10.0)]
    assert wires.wires_of("sky130A", "tt", "met1", 0.14) == [("met1", 0.14)]
    with pytest.raises(tools.SetupError):
        wires.wires_of("sky130A", "tt", "met1", 0.30)


def test_fit_reads_no_unseen_length():
    assert not set(wires.fit.FIT_LENGTHS_UM) & set(wires.fit.UNSEEN_LENGTHS_UM)
    assert max(wires.fit.UNSEEN_LENGTHS_UM) > max(wires.fit.FIT_LENGTHS_UM)


def test_numerical_libraries_run_one_thread():
    # the same figures on two cores and on eight need one BLAS thread in every process
    script = "import os, zirc; print(' '.join(os.environ[name] for name in "
    script += "('OMP_NUM_THREADS', 'OPENBLAS_NUM_THREADS', 'MKL_NUM_THREADS')))"
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True,
                          env=dict(os.environ, OPENBLAS_NUM_THREADS="8"))
    assert done.stdout.split() == ["1", "1", "1"]


@pytest.mark.parametrize("kit, corner", [("sky130A", "tt"), ("ihp-sg13g2", "typ")])
def test_the_first_wire_built_is_the_thin_layer_at_its_least_width(kit, corner):
    # the inductance check is held there
    built = wires.BUILT[kit][corner]
    first = built[0][0]
    assert built[0] == (first, min(width for layer, width in built if layer == first))
    assert first == min((layer for layer, _ in built), key=lambda layer: kits.resolve(kit).layer_table(corner)[layer]
                        .height_um)


@pytest.mark.parametrize("kit, corner", [("sky130A", "tt"), ("ihp-sg13g2", "typ")])
def test_sample_is_the_rule_of_the_plan(kit, corner):
    # every layer at its least width, the top layer at its widest, and every wire with a narrowed claim
    built = wires.BUILT[kit][corner]
    layers = list(dict.fromkeys(layer for layer, _ in built))
    widths = {layer: [width for name, width in built if name == layer] for layer in layers}
    expected = {(layer, min(widths[layer])) for layer in layers} | {(layers[-1], max(widths[layers[-1]]))}
    expected |= {(layer, width) for layer, width in built if claims.left_out(claims.of(kit, corner, layer, width))}
    assert set(wires.SAMPLE[kit][corner]) == expected
    assert len(wires.SAMPLE[kit][corner]) == len(expected)
