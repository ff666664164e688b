import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from test_wires import SKY130A, WRITE, WRITING, build, copy_project, proofs_passing, publishing
from zirc import fit, jobs, kits, publish, tools, wires

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
ITF = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
SPEC = Path("ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf")


# signoff rows

def test_bounds_are_read_through_the_includes():
    assert wires.reference_bounds(kits.resolve("sky130A")) == {"r_ref": ("r_ref_err_pct", 2.0), "c_ref": ("c_ref_err_pct", 10.0),
                                                "r_node": ("r_node_err_ohm", 0.5)}
    # the tech data give no node resistance
    assert wires.reference_bounds(kits.resolve("ihp-sg13g2")) == {"r_ref": ("r_ref_err_pct", 2.0),
                                                   "c_ref": ("c_ref_err_pct", 10.0)}


def configuration(root, main, limits):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff/zirc_sky130.toml").write_text(main)
    (root / "signoff/limits.toml").write_text(limits)


ROWS = {name: f'[[spec]]\nname = "{name}"\nfigure = "extract.{name}_figure"\nmax = 1\n\n'
        for name in ("r_ref", "c_ref", "r_node")}


@pytest.mark.parametrize("main, limits, message", [
    ('include = "signoff/limits.toml"\n' + ROWS["r_node"], ROWS["r_ref"],
     "zirc_sky130.toml with its includes has 0 \\[\\[spec\\]\\] rows named c_ref, expected one"),
    ('include = "signoff/limits.toml"\n' + ROWS["r_node"] + ROWS["c_ref"], ROWS["r_ref"] + ROWS["c_ref"],
     "has 2 \\[\\[spec\\]\\] rows named c_ref"),
    ('include = "signoff/limits.toml"\n' + ROWS["r_node"] + ROWS["c_ref"], ROWS["r_ref"].replace("max = 1", ""),
     "row r_ref of zirc_sky130.toml does not bound an extract figure with a max"),
    ('include = "signoff/limits.toml"\n' + ROWS["r_node"] + ROWS["c_ref"],
     ROWS["r_ref"].replace("extract.", "wires."), "row r_ref of zirc_sky130.toml does not bound an extract figure"),
    ('include = "signoff/limits.toml"\n' + ROWS["r_node"] + ROWS["c_ref"], ROWS["r_ref"] + "max = [",
     "signoff configuration .*limits.toml is not read"),
    ('include = "signoff/missing.toml"\n', "", "signoff configuration .*missing.toml is not read"),
    ('include = "signoff/limits.toml"\n', 'include = "signoff/zirc_sky130.toml"\n', "includes itself"),
])
def test_a_row_not_found_fails(tmp_path, monkeypatch, main, limits, message):
    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    configuration(tmp_path, main, limits)
    with pytest.raises(jobs.UsageError, match=message):
        wires.reference_bounds(kits.resolve("sky130A"))


def test_rows_found_in_both_files(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    configuration(tmp_path, 'include = "signoff/limits.toml"\n' + ROWS["r_node"], ROWS["r_ref"] + ROWS["c_ref"])
    assert wires.reference_bounds(kits.resolve("sky130A")) == {name: (f"{name}_figure", 1.0) for name in ("r_ref", "c_ref", "r_node")}


# verdicts

def extracted(r_per_um, c_per_um, node_offset_ohm=None):
    # straight lines through the origin at the fit lengths
    rows = {}
    for length in fit.FIT_LENGTHS_UM + fit.UNSEEN_LENGTHS_UM:
        row = {"r_ohm": r_per_um * length, "c_farad": c_per_um * length}
        if node_offset_ohm is not None:
            row["r_node_ohm"] = row["r_ohm"] + (node_offset_ohm if length == 400.0 else 0.0)
        rows[("met1", 0.14, length)] = row
    return rows


def verdict_results(r_scale, c_scale, node_offset_ohm=None):
    r, c = 0.9, 80e-18
    return {"wires": [("met1", 0.14)], "extract": extracted(r * r_scale, c * c_scale, node_offset_ohm),
            "references": {("met1", 0.14): [{"source": "reference", "r_per_um": r, "c_per_um": c}]}}


BOUNDS = {"r_ref": ("r_ref_err_pct", 2.0), "c_ref": ("c_ref_err_pct", 10.0), "r_node": ("r_node_err_ohm", 0.5)}


@pytest.mark.parametrize("r_scale, c_scale, node, missed", [
    (1.0199, 1.0999, 0.499, []),
    (0.9801, 0.9001, -0.499, []),
    (1.0201, 1.0, 0.0, [("r_ref", 2.01)]),
    (0.9799, 1.0, 0.0, [("r_ref", 2.01)]),
    (1.0, 1.1001, 0.0, [("c_ref", 10.01)]),
    (1.0, 0.8999, 0.0, [("c_ref", 10.01)]),
    (1.0, 1.0, 0.501, [("r_node", 0.501)]),
    (1.0, 1.0, -0.501, [("r_node", 0.501)]),
    (1.03, 1.2, 0.6, [("r_ref", 3.0), ("c_ref", 20.0), ("r_node", 0.6)]),
])
def test_each_reference_row_just_inside_and_just_past(r_scale, c_scale, node, missed):
    found = wires.reference_verdicts(verdict_results(r_scale, c_scale, node), BOUNDS)
    assert [(row["row"], row["value"]) for row in found] == [(row, pytest.approx(value, rel=1e-3))
                                                             for row, value in missed]
    assert all(row["wire"] == "met1_w0.14" and row["bound"] == BOUNDS[row["row"]][1] for row in found)


def test_worst_reference_of_two_in_both_orders():
    for order in (1, -1):
        results = verdict_results(1.0, 1.0)
        near = {"source": "near", "r_per_um": 0.9, "c_per_um": 80e-18}
        far = {"source": "far", "r_per_um": 0.9 * 1.05, "c_per_um": 80e-18}
        results["references"][("met1", 0.14)] = [near, far][::order]
        found = wires.reference_verdicts(results, {"r_ref": BOUNDS["r_ref"]})
        assert [(row["row"], row["value"]) for row in found] == [("r_ref", pytest.approx(100 / 1.05 * 0.05, rel=1e-6))]


def test_a_row_without_its_figure_fails():
    # the tech data give no node resistance, so a node row cannot be judged
    with pytest.raises(wires.WireError, match="no figure r_node_err_ohm of met1_w0.14 for row r_node"):
        wires.reference_verdicts(verdict_results(1.0, 1.0), BOUNDS)


# publishing

def test_a_wire_that_misses_a_reference_is_withdrawn(build):
    written, _ = jobs.execute(WRITE, WRITING, SKY130A)
    old = build / "models/sky130A/tt/met1_w0.14"
    old.mkdir(parents=True)
    (old / "model.json").write_text("{}")
    results = publishing(written, proofs_passing())
    results["reference_missed"] = [{"wire": "met1_w0.14", "row": "c_ref", "figure": "c_ref_err_pct", "value": 25.0,
                                    "bound": 10.0}]
    outcome = wires.publish_wires(results, "sky130A", "tt")
    assert outcome["published"] == [] and not old.exists()
    assert outcome["withdrawn"] == [dict(kit="sky130A", corner="tt", wire="met1_w0.14", reason="c_ref 25 over 10")]
    assert sorted(path.name for path in old.parent.iterdir()) == []


def test_no_model_json_without_a_form(build):
    written, _ = jobs.execute(WRITE, WRITING, SKY130A)
    proofs = proofs_passing()
    proofs[1600.0] = dict(proofs[1600.0], spef_grid=dict(proofs[1600.0]["spef_grid"], rs400_tr15_cl10=(50e-12, 33e-12)),
                          subckt_grid=dict(proofs[1600.0]["subckt_grid"], rs50_tr10_cl1=(50e-12, 33e-12)))
    outcome = wires.publish_wires(publishing(written, proofs), "sky130A", "tt")
    assert [row["form"] for row in outcome["missed"]] == ["subckt", "spef"]
    assert outcome["withdrawn"] == [dict(kit="sky130A", corner="tt", wire="met1_w0.14",
                                         reason="no claimed form passed its proof")]
    assert not (build / "models/sky130A/tt/met1_w0.14").exists()


def test_stale_folders_leave_and_built_wires_stay(build):
    written, _ = jobs.execute(WRITE, WRITING, SKY130A)
    place = build / "models/sky130A/tt"
    for name in ("met1_w0.5", "met3_w0.3"):
        (place / name).mkdir(parents=True)
        (place / name / "model.json").write_text("{}")
    outcome = wires.publish_wires(publishing(written, proofs_passing()), "sky130A", "tt")
    assert sorted(path.name for path in place.iterdir()) == ["met1_w0.14", "met3_w0.3"]
    assert outcome["withdrawn"] == [dict(kit="sky130A", corner="tt", wire="met1_w0.5", reason="not in the built set")]


# atomic replacement

def folder_with(place, text, names=("a.sp", "model.json")):
    place.mkdir(parents=True)
    for name in names:
        (place / name).write_text(f"{text} {name}\n")


def sources(tmp_path):
    fresh = tmp_path / "fresh"
    folder_with(fresh, "new", ("a.sp", "b.spef", "model.json"))
    return [(path, jobs.file_hash(path)) for path in sorted(fresh.iterdir())]


def contents(place):
    return {path.name: path.read_text() for path in place.iterdir()}


OLD = {"a.sp": "old a.sp\n", "model.json": "old model.json\n"}
NEW = {"a.sp": "new a.sp\n", "b.spef": "new b.spef\n", "model.json": "new model.json\n"}


@pytest.mark.parametrize("failing_call, whole", [(1, OLD), (2, OLD), (None, NEW)])
def test_a_failure_between_the_renames_leaves_one_copy_whole(build, monkeypatch, failing_call, whole):
    target = build / "models/sky130A/tt/met1_w0.14"
    folder_with(target, "old")
    files = sources(build.parent)
    calls = []

    def rename(source, destination):
        calls.append((source, destination))
        if len(calls) == failing_call:
            raise OSError("injected")
        os.replace(source, destination)

    monkeypatch.setattr(publish.os, "rename", rename)
    if failing_call:
        with pytest.raises(OSError, match="injected"):
            publish.replace_folder(target, files)
    else:
        publish.replace_folder(target, files)
    monkeypatch.undo()
    publish.repair(target.parent)
    assert contents(target) == whole
    assert [path.name for path in target.parent.iterdir()] == ["met1_w0.14"]


def test_a_failure_while_copying_leaves_the_old_copy(build, monkeypatch):
    target = build / "models/sky130A/tt/met1_w0.14"
    folder_with(target, "old")
    files = sources(build.parent)
    copies = []

    def copy(source, destination):
        copies.append(source)
        if len(copies) == 2:
            raise OSError("injected")
        return shutil.copyfile(source, Path(destination))

    monkeypatch.setattr(publish.shutil, "copy", copy)
    with pytest.raises(OSError, match="injected"):
        publish.replace_folder(target, files)
    monkeypatch.undo()
    assert contents(target) == OLD
    publish.repair(target.parent)
    assert [path.name for path in target.parent.iterdir()] == ["met1_w0.14"]


def test_a_withdrawal_cut_short_is_finished_at_start_up(build, monkeypatch):
    target = build / "models/sky130A/tt/met1_w0.14"
    folder_with(target, "old")
    monkeypatch.setattr(publish.shutil, "rmtree", lambda path: (_ for _ in ()).throw(OSError("injected")))
    with pytest.raises(OSError, match="injected"):
        publish.withdraw(target)
    monkeypatch.undo()
    publish.repair(target.parent)
    assert list(target.parent.iterdir()) == []


def test_a_replacement_cut_short_after_its_second_rename_keeps_the_new_copy(build):
    # both renames done, the old copy not yet removed
    target = build / "models/sky130A/tt/met1_w0.14"
    folder_with(target, "new", ("a.sp", "b.spef", "model.json"))
    folder_with(target.with_name(".met1_w0.14.old"), "old")
    publish.repair(target.parent)
    assert contents(target) == NEW
    assert [path.name for path in target.parent.iterdir()] == ["met1_w0.14"]


def test_an_interrupt_during_the_renames_waits_for_both(build, monkeypatch):
    target = build / "models/sky130A/tt/met1_w0.14"
    folder_with(target, "old")
    files = sources(build.parent)

    seen = []

    def rename(source, destination):
        os.kill(os.getpid(), signal.SIGINT)
        seen.append(tools.received)
        os.replace(source, destination)

    monkeypatch.setattr(publish.os, "rename", rename)
    with tools.interrupts_recorded():
        publish.replace_folder(target, files)
        # held through both renames, recorded once they are done
        assert seen == [None, None]
        assert tools.received == signal.SIGINT
        with pytest.raises(tools.Interrupted, match="SIGINT"):
            tools.check_interrupt()
    assert contents(target) == NEW


# one publisher per tree

def test_each_publisher_leaves_the_other_tree_whole(build, tmp_path):
    # a wire model and a Liberty of the same kit and corner, each published by its own tree
    models = build / "models/sky130A/tt"
    liberty = build / "liberty/sky130A"
    files = sources(tmp_path)
    publish.MODELS.replace(("sky130A", "tt"), "met1_w0.14", files)
    publish.LIBERTY.replace(("sky130A",), "tt", files)
    assert contents(models / "met1_w0.14") == contents(liberty / "tt") == NEW

    # each publisher alone, with a built set that holds nothing of the other tree
    assert publish.MODELS.reconcile(("sky130A", "tt"), {"met1_w0.14"}) == []
    assert publish.LIBERTY.reconcile(("sky130A",), {"tt"}) == []
    assert publish.MODELS.reconcile(("sky130A", "tt"), set()) == ["met1_w0.14"]
    assert contents(liberty / "tt") == NEW and list(models.iterdir()) == []
    publish.MODELS.replace(("sky130A", "tt"), "met1_w0.14", files)
    assert publish.LIBERTY.reconcile(("sky130A",), set()) == ["tt"]
    assert contents(models / "met1_w0.14") == NEW and list(liberty.iterdir()) == []


def test_a_tree_leaves_its_leftovers_to_the_repair(build, tmp_path):
    place = build / "models/sky130A/tt"
    folder_with(place / ".met1_w0.14.old", "old")
    folder_with(place / "met3_w0.3", "new")
    assert publish.MODELS.reconcile(("sky130A", "tt"), set()) == ["met3_w0.3"]
    assert [path.name for path in place.iterdir()] == [".met1_w0.14.old"]
    publish.MODELS.repair("sky130A", "tt")
    assert [path.name for path in place.iterdir()] == ["met1_w0.14"]


def test_each_tree_has_its_own_staging(build):
    assert publish.MODELS.staging("sky130A", "tt") == build / "staging/models/sky130A/tt"
    assert publish.LIBERTY.staging("sky130A", "tt") == build / "staging/liberty/sky130A/tt"
    assert publish.MODELS.place("sky130A") != publish.LIBERTY.place("sky130A")


# the reference gate in a run

def kit_copy(root, replaced):
    # the kit under another root, with links to every file but the replaced ones
    for relative, text in replaced.items():
        source = KIT / relative
        parts = relative.parts
        for depth in range(len(parts)):
            here, mirror = KIT.joinpath(*parts[:depth]), root.joinpath(*parts[:depth])
            mirror.mkdir(parents=True, exist_ok=True)
            for entry in here.iterdir():
                copy = mirror / entry.name
                if entry.name != parts[depth] and not copy.exists() and not copy.is_symlink():
                    copy.symlink_to(entry)
        (root / relative).unlink(missing_ok=True)
        (root / relative).write_bytes(text if isinstance(text, bytes) else text.encode())
        assert source.is_file()
    return root


def itf_with(old, new):
    text = (KIT / ITF).read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def zirc_run(project, arguments, **environment):
    return subprocess.run([sys.executable, "-m", "zirc", "run"] + arguments, cwd=project, capture_output=True,
                          text=True, env=dict(os.environ, **environment))


def test_a_changed_dielectric_fails_the_run_and_withdraws_the_wire(tmp_path):
    # ox1 at twice its permittivity moves C' of Metal1 far from klayout-pex, which reads its own stack
    root = kit_copy(tmp_path / "pdk", {ITF: itf_with("DIELECTRIC ox1 \t            {THICKNESS=0.920  ER=4.1 }",
                                                     "DIELECTRIC ox1 \t            {THICKNESS=0.920  ER=8.2 }")})
    project = copy_project(tmp_path)
    published = project / "build/models/ihp-sg13g2/typ/Metal1_w0.16"
    published.mkdir(parents=True)
    (published / "model.json").write_text("{}\n")
    done = zirc_run(project, ["--kit", "ihp-sg13g2", "--layer", "Metal1", "--width", "0.16", "--stage", "extract"],
                    PDK_ROOT=str(root))
    assert done.returncode == 1, done.stderr
    assert "zirc: missed: Metal1_w0.16: c_ref " in done.stderr.splitlines()[-1]
    assert "over its bound of 10 (c_ref_err_pct), withdrawn from build/models" in done.stderr.splitlines()[-1]
    assert not published.exists() and list(published.parent.iterdir()) == []
