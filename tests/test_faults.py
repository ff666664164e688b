import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from zirc import claims, decks, measure, prove, writers

ROOT = Path(__file__).resolve().parent.parent
LOCKED = [fault for name in ("zirc_sky130", "zirc_sg13g2")
          for fault in tomllib.loads((ROOT / f"signoff/{name}.limits.toml").read_text())["fault"]]


@pytest.mark.parametrize("fault", LOCKED, ids=[fault["name"] for fault in LOCKED])
def test_patch_applies_and_says_so(fault):
    path = ROOT / fault["patch"]
    text = path.read_text()
    assert text.splitlines()[0].startswith("This is a deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force"], input=text, text=True, cwd=ROOT,
                          capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(fuzz|offset|Hunk #\d+ FAILED)", done.stdout), done.stdout


def faulted_copy(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "zirc", copy / "zirc", ignore=shutil.ignore_patterns("__pycache__"))
    patch = (ROOT / "tests/faults/far_end_capacitance.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    return copy


def test_far_end_fault_fails_elmore_and_unseen_delay_on_value(tmp_path):
    # met1-like cell of 160 um at 1600 um, written by the clean and by the patched writer
    model = {"kit": "sky130A", "corner": "tt", "layer": "met1", "width_um": 0.14, "cell_length_um": 160.0,
             "run": "test", "c_end_f": 1.1e-17, "cell": {"r1": 0.893, "l1": 0.61e-12, "c1": 84.7e-18},
             "claims": {form: claim.record() for form, claim in claims.DEFAULT.items()}}
    length = 1600.0
    script = ("import json, sys; from zirc import writers; "
              "writers.write_subckt(sys.argv[2], json.loads(sys.argv[1]), 1600.0)")
    subprocess.run([sys.executable, "-c", script, json.dumps(model), str(tmp_path / "faulted.sp")],
                   cwd=faulted_copy(tmp_path), check=True)
    name = writers.write_subckt(tmp_path / "clean.sp", model, length)

    # the fine deck of the same values
    r, l, c = 0.893 * length, 0.61e-12 * length, 84.7e-18 * length + 1.1e-17
    (tmp_path / "fine.sp").write_text(decks.pi_ladder(name, 400, r, l, 84.7e-18 * length, c_end=1.1e-17))
    points = [measure.Point(500, 100e-12, 10e-15), measure.Point(2000, 10e-12, 1e-15)]
    fine = measure.grid(str(tmp_path / "fine.sp"), name, tmp_path / "fine", r, c, l, points)
    want = prove.elmore_expected(0.893, 84.7e-18, 1.1e-17, length)
    errors = {}
    for which in ("clean", "faulted"):
        wire = str(tmp_path / f"{which}.sp")
        elmore = measure.elmore(wire, name, tmp_path / which, r, c, l)
        grid = measure.grid(wire, name, tmp_path / which, r, c, l, points)
        delays = [(kind, error) for _, quantity, kind, error, reference, _ in measure.compare_grids(fine, grid)
                  if quantity == "delay" and kind == "pct"]
        assert len(delays) == 2
        errors[which] = (abs(elmore / want - 1) * 100, max(error for _, error in delays))
    assert errors["clean"][0] < prove.ELMORE_BOUND_PCT and errors["clean"][1] < measure.BOUND_PCT
    # a far-end lump doubles the distributed term of the Elmore delay
    assert errors["faulted"][0] > 90 and errors["faulted"][1] > 2 * measure.BOUND_PCT
