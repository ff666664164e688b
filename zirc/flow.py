import datetime
import fcntl
import functools
import hashlib
import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import decks, draw, extract, field, fit, measure, prove, reference, stack, tools, writers

PACKAGE = Path(__file__).parent
ROOT = PACKAGE.parent
BUILD = ROOT / "build"

# the layers and widths built so far; signoff/pending holds the rest of the specification
BUILT = {"sky130A": {"tt": [("met1", 0.14), ("met3", 0.30)]}}
TOOLS = {"magic": ["magic", "--version"], "ngspice": ["ngspice", "-v"], "sta": ["sta", "-version"]}


class FlowError(tools.RunError):
    pass


@functools.lru_cache(maxsize=None)
def sources_hash():
    digest = hashlib.sha256()
    for path in sorted(PACKAGE.rglob("*")):
        if path.is_file() and path.suffix in (".py", ".sp", ".tcl", ".v"):
            digest.update(str(path.relative_to(PACKAGE)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def kit_hash(kit_name, corner_name):
    chosen = stack.kit(kit_name)
    digest = hashlib.sha256()
    for path in chosen.files() + [chosen.liberty(corner_name)]:
        if not path.is_file():
            raise FlowError(f"kit file missing: {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def tool_versions():
    versions = {}
    for name, command in TOOLS.items():
        if shutil.which(command[0]) is None:
            raise FlowError(f"{command[0]} is not on PATH")
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        versions[name] = (done.stdout + done.stderr).strip().splitlines()[:3]
    return versions


def run_label():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
    except OSError:
        commit = ""
    return f"{datetime.date.today().isoformat()} {commit or 'unversioned'}"


def folder(job):
    base = BUILD / "runs" / job["kit"] / job["corner"] / f"{job['layer']}_w{job['width']:g}"
    if job.get("length") is not None:
        base = base / f"l{job['length']:g}"
    return base / job["kind"]


def stamp_of(job, inputs):
    # the run label only names the run in written files
    job = {key: value for key, value in job.items() if key != "run"}
    text = json.dumps({"job": job, "inputs": inputs, "sources": sources_hash(),
                       "kit": kit_hash(job["kit"], job["corner"]), "tools": tool_versions()},
                      sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()


def execute(job, inputs=None):
    inputs = inputs or {}
    work = folder(job)
    stamp_file, result_file = work / "stamp", work / "result.json"
    stamp = stamp_of(job, inputs)
    if stamp_file.is_file() and result_file.is_file() and stamp_file.read_text() == stamp:
        result = json.loads(result_file.read_text())
        if all((ROOT / path).is_file() for path in result.get("files", [])):
            return result
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    result = JOBS[job["kind"]](job, inputs, work)
    result_file.write_text(json.dumps(result, indent=1, sort_keys=True))
    stamp_file.write_text(stamp)
    return result


# jobs

def extract_job(job, inputs, work):
    layer = stack.layer_table(job["kit"], job["corner"])[job["layer"]]
    gds = draw.draw_wire(work / "wire.gds", layer, job["width"], job["length"])
    found = extract.extract_wire(gds, job["kit"], job["corner"], work, job["length"], job["width"])
    return {"r_ohm": found.r_ohm, "r_node_ohm": found.r_node_ohm, "c_farad": found.c_farad,
            "sheet_mohm": found.sheet_mohm}


def field_job(job, inputs, work):
    layer = stack.layer_table(job["kit"], job["corner"])[job["layer"]]
    solution = field.solve_line(job["width"], layer.thickness_um, layer.height_um)
    closed = field.hammerstad_jensen_inductance(job["width"], layer.thickness_um, layer.height_um)

    # skin effect and internal inductance of the conductor, for the fine deck
    frequencies = field.NETWORK_FREQUENCIES_HZ
    ratio, inductance = field.series_impedance(layer, job["width"], frequencies)
    return {"l_per_um": solution.l_per_um, "c0_per_um": solution.c0_per_um, "hj_l_per_um": closed,
            "frequencies_hz": list(frequencies), "r_ratio": list(ratio), "l_series_per_um": list(inductance)}


def fine_job(job, inputs, work):
    found, l_per_um = inputs["extract"], inputs["field"]["l_per_um"]
    r_ref, c_ref = inputs["reference"]
    length = job["length"]
    sections = decks.section_count(r_ref, c_ref, l_per_um, length)
    r, c = found["r_ohm"], found["c_farad"]

    # series network of the extracted resistance with the skin effect and inductance of the field stage
    network = field.series_network(np.array(inputs["field"]["frequencies_hz"]),
                                   r / length * np.array(inputs["field"]["r_ratio"]),
                                   np.array(inputs["field"]["l_series_per_um"]))
    pairs = [(branch["resistance"], branch["inductance"]) for branch in network["branches"]]
    foster = [(branch_r * length, branch_l * length) for branch_r, branch_l in pairs]
    l = network["inductance"] * length
    (work / "fine.sp").write_text(decks.pi_ladder("fine", sections, network["resistance"] * length, l, c,
                                                  foster=foster))

    # the deck must give back the extraction it was built from
    r_meas = measure.resistance("fine.sp", "fine", work)
    c_meas = measure.capacitance("fine.sp", "fine", work, 1e-3 / (2 * math.pi * r_ref * c_ref * length ** 2))
    if abs(r_meas / r - 1) > 1e-6 or abs(c_meas / c - 1) > 1e-4:
        raise FlowError(f"fine deck of {length} um measures R {r_meas} C {c_meas}, built from R {r} C {c}")

    result = {"sections": sections, "r_ohm": r_meas, "c_farad": c_meas, "l_henry": l,
              "network": {"resistance": network["resistance"], "inductance": network["inductance"],
                          "branches": [list(pair) for pair in pairs]},
              "grid": measure.grid("fine.sp", "fine", work, r, c, l)}
    if job["set"] == "fit":
        for end in ("open", "short"):
            z = measure.impedance("fine.sp", "fine", work, fit.BAND, end, f"z_{end}")
            result[f"z_{end}"] = [[value.real, value.imag] for value in z]
    return result


def fit_job(job, inputs, work):
    lengths = list(fit.FIT_LENGTHS_UM)
    fines = [inputs["fine"][f"{length:g}"] for length in lengths]
    unit = fit.per_unit(lengths, [row["r_ohm"] for row in fines], [row["c_farad"] for row in fines])
    l_field = inputs["field"]["l_per_um"]
    z_open = [np.array([complex(*value) for value in row["z_open"]]) for row in fines]
    z_short = [np.array([complex(*value) for value in row["z_short"]]) for row in fines]

    # asymptotic start, then least squares over the band
    low = fit.asymptote(lengths, [row[0] for row in z_open], [row[0] for row in z_short], fit.BAND[0])
    high = fit.asymptote(lengths, [row[-1] for row in z_open], [row[-1] for row in z_short], fit.BAND[-1])
    start = fit.initial_cell(low, high, top_hz=fit.BAND[-1])
    cell, rms = fit.refine(start, unit.c_end, lengths, z_open, z_short, fit.BAND)
    errors = fit.element_errors(cell, fines[-1]["network"], unit.r, unit.c, (fit.BAND[0], fit.BAND[-1]))
    if any(abs(value) > fit.ELEMENT_AGREEMENT * 100 for value in errors.values()):
        raise fit.FitError(f"fitted cell misses the fine deck's R, L and C by {errors} %")

    grids = {length: row["grid"] for length, row in zip(lengths, fines)}
    low_end = fit.cell_series(cell, fit.BAND[0])
    cell_length, tried = fit.cell_length(cell, unit.c_end, grids, work)
    return {
        "per_unit": unit.__dict__, "low": low, "high": high, "start": start.kept(), "dropped": cell.dropped,
        "cell": cell.kept(), "rms_residual": rms, "element_err_pct": errors,
        "cell_length_um": cell_length, "cell_search": tried,
        "validity": prove.validity(low_end.real, low_end.imag / (2 * math.pi * fit.BAND[0]), cell.c1),
    }


def write_job(job, inputs, work):
    fitted = inputs["fit"]
    model = {"kit": job["kit"], "corner": job["corner"], "layer": job["layer"], "width_um": job["width"],
             "cell": fitted["cell"], "c_end_f": fitted["per_unit"]["c_end"],
             "cell_length_um": fitted["cell_length_um"], "validity": fitted["validity"], "run": job["run"],
             "generator": "zirc.writers, by python -m zirc run"}
    target = BUILD / "staging" / job["kit"] / job["corner"] / f"{job['layer']}_w{job['width']:g}"
    target.mkdir(parents=True, exist_ok=True)
    files = []
    for length in fit.FIT_LENGTHS_UM + fit.UNSEEN_LENGTHS_UM:
        writers.write_subckt(target / f"l{length:g}.sp", model, length)
        writers.write_spef(target / f"l{length:g}.spef", model, length, job["run"])
        files += [f"l{length:g}.sp", f"l{length:g}.spef"]
    (target / "model.json").write_text(json.dumps(model, indent=1, sort_keys=True))
    files.append("model.json")
    # paths relative to the project, so that a copy of the project and its build reads its own files
    folder_name = str(target.relative_to(ROOT))
    return {"model": model, "files": [f"{folder_name}/{name}" for name in files], "folder": folder_name}


def prove_job(job, inputs, work):
    model, reference_grid = inputs["write"]["model"], inputs["fine"]["grid"]
    r_ref, c_ref = inputs["reference"]
    l_field = inputs["field"]["l_per_um"]
    length = job["length"]
    target = ROOT / inputs["write"]["folder"]
    subckt = writers.model_name(model) + f"_l{length:g}"

    # the written subcircuit, and the SPEF expanded to a subcircuit
    shutil.copy(target / f"l{length:g}.sp", work / "subckt.sp")
    (work / "spef.sp").write_text(prove.spef_to_subckt((target / f"l{length:g}.spef").read_text(), "spef"))
    total_r = model["cell"]["r1"] * length
    total_c = model["cell"]["c1"] * length + model["c_end_f"]
    total_l = model["cell"]["l1"] * length

    result = {"elmore_expected_s": prove.elmore_expected(r_ref, c_ref, model["c_end_f"], length)}
    frequency = prove.lowfreq_frequency(r_ref, c_ref, l_field, length)
    result["lowfreq_hz"] = frequency
    result["lowfreq_expected"] = prove.lowfreq_expected(r_ref, c_ref, frequency)
    for form, wire, name, inductance in (("subckt", "subckt.sp", subckt, total_l), ("spef", "spef.sp", "spef", 0.0)):
        place = work / form
        place.mkdir()
        shutil.copy(work / wire, place / wire)
        result[f"{form}_grid"] = measure.grid(wire, name, place, total_r, total_c, inductance)
        result[f"{form}_elmore_s"] = measure.elmore(wire, name, place, total_r, total_c, inductance)
        result[f"{form}_alpha_beta"] = measure.lowfreq_alpha_beta(wire, name, place, frequency, length)
    result["reference_grid"] = reference_grid
    return result


JOBS = {"extract": extract_job, "field": field_job, "fine": fine_job, "fit": fit_job,
        "write": write_job, "prove": prove_job}


def _run(item):
    job, inputs = item
    return execute(job, inputs)


def run_stage(items, workers):
    if workers <= 1 or len(items) <= 1:
        return [execute(job, inputs) for job, inputs in items]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_run, items))


def default_workers():
    return len(os.sched_getaffinity(0))


def wires_of(kit_name, corner_name, only=None):
    stack.kit(kit_name).corner(corner_name)
    built = BUILT.get(kit_name, {}).get(corner_name)
    if not built:
        raise FlowError(f"nothing is built for {kit_name} {corner_name} yet")
    chosen = built if only is None else [wire for wire in built if wire in only]
    if only is not None and len(chosen) != len(only):
        raise FlowError(f"not built: {sorted(set(only) - set(built))}")
    return chosen


def run(kit_name, corner_name, stage="prove", workers=None, only=None):
    workers = workers or default_workers()
    wires = wires_of(kit_name, corner_name, only)
    lengths = [("fit", length) for length in fit.FIT_LENGTHS_UM] + [("unseen", length) for length in fit.UNSEEN_LENGTHS_UM]
    base = {"kit": kit_name, "corner": corner_name}
    results = {"build": str(BUILD), "wires": wires, "extract": {}, "field": {}, "reference": {}, "fine": {}, "fit": {}, "write": {}, "prove": {}}

    BUILD.mkdir(exist_ok=True)
    with open(BUILD / ".flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # draw, extract and solve the field
        items = []
        for layer, width in wires:
            results["reference"][(layer, width)] = reference.per_unit(kit_name, layer, width)
            items.append((dict(base, kind="field", layer=layer, width=width), {}))
            items += [(dict(base, kind="extract", layer=layer, width=width, length=length), {}) for _, length in lengths]
        for (job, _), result in zip(items, run_stage(items, workers)):
            key = (job["layer"], job["width"])
            if job["kind"] == "field":
                results["field"][key] = result
            else:
                results["extract"][key + (job["length"],)] = result
        if stage == "extract":
            return results

        # fine decks
        items = []
        for layer, width in wires:
            key = (layer, width)
            for name, length in lengths:
                inputs = {"extract": results["extract"][key + (length,)], "field": results["field"][key],
                          "reference": results["reference"][key]}
                items.append((dict(base, kind="fine", layer=layer, width=width, length=length, set=name), inputs))
        for (job, _), result in zip(items, run_stage(items, workers)):
            results["fine"][(job["layer"], job["width"], job["length"])] = result

        # fit and write, from the fit lengths alone
        label = run_label()
        items = []
        for layer, width in wires:
            key = (layer, width)
            inputs = {"fine": {f"{length:g}": results["fine"][key + (length,)] for length in fit.FIT_LENGTHS_UM},
                      "field": results["field"][key]}
            items.append((dict(base, kind="fit", layer=layer, width=width), inputs))
        for (job, _), result in zip(items, run_stage(items, workers)):
            results["fit"][(job["layer"], job["width"])] = result
        for layer, width in wires:
            job = dict(base, kind="write", layer=layer, width=width, run=label)
            results["write"][(layer, width)] = execute(job, {"fit": results["fit"][(layer, width)]})

        # proofs at the unseen lengths
        items = []
        for layer, width in wires:
            key = (layer, width)
            for length in fit.UNSEEN_LENGTHS_UM:
                inputs = {"write": results["write"][key], "fine": results["fine"][key + (length,)],
                          "reference": results["reference"][key], "field": results["field"][key]}
                items.append((dict(base, kind="prove", layer=layer, width=width, length=length), inputs))
        for (job, _), result in zip(items, run_stage(items, workers)):
            results["prove"][(job["layer"], job["width"], job["length"])] = result
        results["withheld"] = publish(results, kit_name, corner_name)
    return results


def format_misses(results, layer, width, form):
    # every miss of one written format as (what, error, unit, bound): grid points, elmore, alpha and beta
    misses = []
    for length in fit.UNSEEN_LENGTHS_UM:
        proof = results["prove"][(layer, width, length)]
        for name, quantity, kind, error, _, _ in measure.compare_grids(proof["reference_grid"], proof[f"{form}_grid"]):
            if not measure.within(kind, error):
                misses.append((f"l{length:g} {name} {quantity}", error, kind,
                               measure.BOUND_PCT if kind == "pct" else measure.BOUND_S * 1e12))
        errors = prove.written_errors(proof, form)
        if abs(errors["elmore"]) > prove.ELMORE_BOUND_PCT:
            misses.append((f"l{length:g} elmore", abs(errors["elmore"]), "pct", prove.ELMORE_BOUND_PCT))
        for which in ("alpha", "beta"):
            if abs(errors[which]) > prove.LOWFREQ_BOUND_PCT:
                misses.append((f"l{length:g} lowfreq {which}", abs(errors[which]), "pct", prove.LOWFREQ_BOUND_PCT))
    return misses


def publish(results, kit_name, corner_name):
    # a format of a wire is published only where its proof holds at every point
    published = BUILD / "models" / kit_name / corner_name
    if published.exists():
        shutil.rmtree(published)
    withheld = []
    for layer, width in results["wires"]:
        written = results["write"][(layer, width)]
        target = published / f"{layer}_w{width:g}"
        target.mkdir(parents=True)
        shutil.copy(ROOT / written["folder"] / "model.json", target / "model.json")
        for form, suffix in (("subckt", ".sp"), ("spef", ".spef")):
            misses = format_misses(results, layer, width, form)
            if misses:
                worst = max(misses, key=lambda miss: miss[1] / miss[3])
                withheld.append({"kit": kit_name, "corner": corner_name, "wire": f"{layer}_w{width:g}", "form": form,
                                 "misses": len(misses), "worst": worst[0], "error": worst[1], "unit": worst[2]})
                continue
            for path in written["files"]:
                if path.endswith(suffix):
                    shutil.copy(ROOT / path, target / Path(path).name)
    return withheld
