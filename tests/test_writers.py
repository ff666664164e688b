import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zirc import claims, fit, measure, propagation, prove, readers, writers
from zirc.kits import sky130a

ROOT = Path(__file__).resolve().parent.parent

MODEL = {"kit": "sky130A", "corner": "tt", "layer": "met1", "width_um": 0.14, "cell_length_um": 160.0,
         "run": "test", "c_end_f": 1.1e-17, "cell": {"r1": 0.893, "l1": 0.61e-12, "c1": 84.7e-18},
         "claims": {form: claim.record() for form, claim in claims.DEFAULT.items()},
         "validity": propagation.validity(20.42e9, 88.5, 7e-15)}
# driver and load cells of sky130A
CELLS = sky130a.Sky130A.wire_cells


def totals(elements):
    sums = {"R": 0.0, "L": 0.0, "C": 0.0}
    for kind, _, _, _, value in elements:
        sums[kind] += value
    return sums


def elmore_of(elements):
    # sum over resistors of R times the capacitance downstream of it, on a chain near .. far
    chain = [element for element in elements if element[0] == "R"]
    caps = {}
    for kind, _, node, _, value in elements:
        if kind == "C":
            caps[node] = caps.get(node, 0.0) + value
    order = ["near"] + [element[3] for element in chain]
    total = 0.0
    for index, element in enumerate(chain):
        total += element[4] * sum(caps.get(node, 0.0) for node in order[index + 1:])
    return total


@pytest.mark.parametrize("length, cells", [(100.0, 1), (160.0, 1), (161.0, 2), (5000.0, 32)])
def test_cell_count_rounds_up(length, cells):
    assert writers.cells_for(MODEL, length) == cells


def test_ladder_totals_match_per_unit_values():
    length = 1600.0
    sums = totals(writers.ladder(MODEL, length))
    assert sums["R"] == pytest.approx(0.893 * length, rel=1e-12, abs=0)
    assert sums["L"] == pytest.approx(0.61e-12 * length, rel=1e-12, abs=0)
    assert sums["C"] == pytest.approx(84.7e-18 * length + 1.1e-17, rel=1e-12, abs=0)


def test_half_shunt_and_half_end_at_each_end():
    elements = writers.ladder(MODEL, 320.0)
    caps = {element[2]: element[4] for element in elements if element[0] == "C"}
    per_cell = 84.7e-18 * 160.0
    assert caps["near"] == pytest.approx(per_cell / 2 + 1.1e-17 / 2, rel=1e-12, abs=0)
    assert caps["far"] == pytest.approx(per_cell / 2 + 1.1e-17 / 2, rel=1e-12, abs=0)
    assert caps["n1"] == pytest.approx(per_cell, rel=1e-12, abs=0)


def test_elmore_of_written_rc_ladder_against_hand_formula():
    # a far-end lump would double the first term, which this bound catches
    length = 5000.0
    got = elmore_of(writers.ladder(MODEL, length, inductance=False))
    want = prove.elmore_expected(0.893, 84.7e-18, 1.1e-17, length)
    assert got == pytest.approx(want, rel=2e-3, abs=0)
    far_lumped = 0.893 * length * (84.7e-18 * length + 1.1e-17)
    assert abs(far_lumped / want - 1) > 0.5


def test_spef_round_trip(tmp_path):
    path = writers.write_spef(tmp_path / "w.spef", MODEL, 1600.0, "today", CELLS)
    text = path.read_text()
    assert text.startswith('*SPEF "IEEE 1481-1998"')
    assert "*I u_drv:X O *D sky130_fd_sc_hd__buf_8" in text
    subckt = readers.spef_to_subckt(text, "spef")
    resistors = [float(line.split()[3]) for line in subckt.splitlines() if line.startswith("R")]
    capacitors = [float(line.split()[3]) for line in subckt.splitlines() if line.startswith("C")]
    assert sum(resistors) == pytest.approx(0.893 * 1600.0, rel=1e-8, abs=0)
    assert sum(capacitors) == pytest.approx(84.7e-18 * 1600.0 + 1.1e-17, rel=1e-8, abs=0)
    total = float(next(line for line in text.splitlines() if line.startswith("*D_NET")).split()[2])
    assert total * 1e-15 == pytest.approx(sum(capacitors), rel=1e-8, abs=0)


def test_claims_in_the_header_comments(tmp_path):
    short = dict(MODEL, claims=dict(MODEL["claims"], spef=claims.Claim("spef", 1600.0, claims.SPEF.least,
                                                                        reason="test").record()))
    spef = writers.write_spef(tmp_path / "w.spef", short, 1600.0, "today", CELLS).read_text()
    assert f"// claim: {claims.SPEF.text().replace('5000', '1600')}; stronger drivers use the SPICE subcircuit" in spef
    beyond = writers.write_spef(tmp_path / "x.spef", short, 3200.0, "today", CELLS).read_text()
    assert "// no claim at this length: the claim reaches 1600 um;" in beyond
    writers.write_subckt(tmp_path / "w.sp", short, 3200.0)
    assert f"* claim: {claims.SUBCKT.text()}\n" in (tmp_path / "w.sp").read_text()
    empty = dict(MODEL, claims=dict(MODEL["claims"], spef=claims.Claim("spef", 5000.0, (), reason="misses").record()))
    unclaimed = writers.write_spef(tmp_path / "y.spef", empty, 400.0, "x", CELLS).read_text()
    assert "// no claim: nothing is claimed: misses;" in unclaimed
    readers.parse_spef(spef)


def test_validity_in_the_spef_header(tmp_path):
    spef = writers.write_spef(tmp_path / "w.spef", MODEL, 400.0, "today", CELLS).read_text()
    line = next(line for line in spef.splitlines() if line.startswith("// validity: "))
    # 0.35 / 20.42 GHz, 9 x 88.5 ohm, and 7 times 400 um at 7 fs/um
    assert "ramps of 17 ps and more (10 % to 90 %) keep the response close to an RC line but do not hold the unseen " \
           "bound from every source (sources of 1 ohm and 50 ohm at that ramp can miss it); an RC model holds for " \
           "sources of 796 ohm and more with ramps of 19.6 ps and more at 400 um" in line
    assert "any source" not in line
    assert "20.42 GHz" in line and "Z0 88.5 ohm" in line and "substrate" in line


def test_validity_without_a_length():
    # model.json: 7 x 7 fs/um
    text = propagation.validity_text(MODEL["validity"])
    assert "ramps of 17 ps and more (10 % to 90 %) keep the response close to an RC line but do not hold the unseen " \
           "bound from every source" in text
    assert "sources of 796 ohm and more with ramps of seven times the time of flight or more (49 fs/um of length)" \
           in text and " um;" not in text


def test_subckt_names_and_elements(tmp_path):
    name = writers.write_subckt(tmp_path / "w.sp", MODEL, 400.0)
    text = (tmp_path / "w.sp").read_text()
    assert name == "zirc_sky130A_tt_met1_w0p14_l400"
    assert f".subckt {name} near far" in text and f".ends {name}" in text
    assert sum(1 for line in text.splitlines() if line.startswith("L1_")) == 3


def test_rc_ladder_carries_dc_resistance_of_a_kept_skin_branch():
    model = dict(MODEL, cell=dict(MODEL["cell"], r2=100 * 0.893, l2=1e-12))
    sums = totals(writers.ladder(model, 400.0, inductance=False))
    assert sums["R"] == pytest.approx(400.0 * 0.893 * 100 / 101, rel=1e-12, abs=0)
    assert sums["L"] == 0
    full = totals(writers.ladder(model, 400.0))
    assert full["R"] == pytest.approx(400.0 * 0.893 * 101, rel=1e-12, abs=0)


FULL = dict(MODEL, cell={"r1": 0.9, "l1": 0.6e-12, "c1": 85e-18, "r2": 40.0, "l2": 2e-12, "c2": 900e-18, "g2": 3e-6},
            c_end_f=2e-17)


def elements_of(netlist, rename):
    # element kind and node pair to value, with the internal nodes of one builder named as the other's
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith((".", "*")):
            continue
        nodes = tuple(sorted(rename(node) for node in words[1:3]))
        key = (words[0][0], nodes)
        assert key not in found, line
        found[key] = float(words[3])
    return found


def test_search_ladder_and_written_ladder_agree_element_by_element(tmp_path):
    # the cell-length search builds with decks.pi_ladder, the writer with writers.ladder
    length = 500.0
    writers.write_subckt(tmp_path / "written.sp", FULL, length)
    cell = fit.Cell(**FULL["cell"])
    searched = fit.trial_ladder(cell, FULL["c_end_f"], length, FULL["cell_length_um"])
    written = elements_of((tmp_path / "written.sp").read_text(), lambda node: node)
    trial = elements_of(searched, lambda node: re.sub(r"^m(\d+)_0$", r"m\1", node))
    assert len(written) == 4 * 4 + 5 * 3 + 2
    assert set(written) == set(trial)
    for key, value in written.items():
        assert trial[key] == pytest.approx(value, rel=1e-8, abs=0), key


def test_far_end_fault_is_sound_for_every_cell(tmp_path):
    # the planted fault, applied to a copy, on a cell with C2 and G2 and on one without
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "zirc", copy / "zirc", ignore=shutil.ignore_patterns("__pycache__"))
    patch = (ROOT / "tests/faults/far_end_capacitance.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=copy, check=True)
    script = ("import json, sys; from zirc import writers; "
              "print(json.dumps([writers.ladder(json.loads(model), 500.0) for model in sys.argv[1:]]))")
    done = subprocess.run([sys.executable, "-c", script, json.dumps(FULL), json.dumps(MODEL)], cwd=copy,
                          capture_output=True, text=True, check=True)
    for model, elements in zip((FULL, MODEL), json.loads(done.stdout)):
        capacitors = [element for element in elements if element[0] == "C"]
        assert {element[2] for element in capacitors} == {"far", "q4"} if "c2" in model["cell"] else {"far"}
        grounded = sum(element[4] for element in capacitors if element[3] == "0" and element[2] == "far")
        series = [element[4] for element in capacitors if element[2] == "far" and element[3] != "0"]
        cells = writers.cells_for(model, 500.0)
        if "c2" in model["cell"]:
            assert series == [pytest.approx(model["cell"]["c1"] * 500.0, rel=1e-12)]
            assert grounded == pytest.approx(model["c_end_f"], rel=1e-12)
        else:
            assert grounded == pytest.approx(model["cell"]["c1"] * 500.0 + model["c_end_f"], rel=1e-12)
        assert cells == 4


def test_ngspice_reads_a_written_cell_with_every_branch(tmp_path):
    # at dc L2 shorts, so each cell's series branch is R1 parallel R2
    name = writers.write_subckt(tmp_path / "written.sp", FULL, 500.0)
    got = measure.resistance("written.sp", name, tmp_path)
    r1, r2 = FULL["cell"]["r1"], FULL["cell"]["r2"]
    assert got == pytest.approx(500.0 * r1 * r2 / (r1 + r2), rel=1e-6, abs=0)
