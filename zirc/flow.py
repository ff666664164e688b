import contextlib
import datetime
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
import subprocess
import signal
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import (claims, decks, draw, extract, field, fit, measure, peer, propagation, prove, readers, reference, report,
               stack, tools, writers)

PACKAGE = Path(__file__).parent
ROOT = PACKAGE.parent
BUILD = ROOT / "build"

# built layers and widths
BUILT = {"sky130A": {"tt": [("met1", 0.14), ("met1", 0.28), ("met1", 1.0), ("met3", 0.30), ("met3", 0.60),
                            ("met3", 2.0), ("met5", 1.60), ("met5", 3.20), ("met5", 10.0)]},
         # Metal3 at 2.0 um is left out because its C' misses klayout-pex by 16.4 %
         "ihp-sg13g2": {"typ": [("Metal1", 0.16), ("Metal1", 0.32), ("Metal1", 1.0), ("Metal3", 0.20), ("Metal3", 0.40),
                                ("TopMetal2", 2.0), ("TopMetal2", 4.0), ("TopMetal2", 10.0)]}}
# CI sample: every layer at its least width and the top layer at its widest at the typical corner, and every wire
# with a narrowed claim (TopMetal2 at 2, 4 and 10 um), so that the pending check finds each left-out part measured
SAMPLE = {"sky130A": {"tt": [("met1", 0.14), ("met3", 0.30), ("met5", 1.60), ("met5", 10.0)]},
          "ihp-sg13g2": {"typ": [("Metal1", 0.16), ("Metal3", 0.20), ("TopMetal2", 2.0), ("TopMetal2", 4.0),
                                 ("TopMetal2", 10.0)]}}
# peer fit lengths
PEER_LENGTHS_UM = (200.0, 800.0)
TOOLS = {"ngspice": ["ngspice", "-v"], "sta": ["sta", "-version"]}
KIT_TOOLS = {stack.MAGIC: {"magic": ["magic", "--version"]},
             stack.TECH_DATA: {"pdftotext": ["pdftotext", "-v"], "kpex": [None, "--version"]}}
PACKAGES = ("numpy", "scipy", "klayout")
# signoff configuration per kit
CONFIGS = {"sky130A": "signoff/zirc_sky130.toml", "ihp-sg13g2": "signoff/zirc_sg13g2.toml"}
REFERENCE_ROWS = ("r_ref", "c_ref")
# Magic node resistance only
NODE_ROWS = ("r_node",)
STAGES = {"extract": "extraction and field", "fine": "fine decks", "fit": "fits", "study": "propagation studies",
          "write": "writers", "prove": "proofs"}


class FlowError(tools.RunError):
    pass


class JobError(tools.RunError):
    pass


class UsageError(tools.SetupError):
    pass


IMPORTS = re.compile(r"^from \.(\w*) import ([\w, ]+)$", re.M)
TEMPLATE = re.compile(r"[\"']([\w.]+\.(?:sp|tcl|v))[\"']")
USED = re.compile(r"\b([a-z_]+)\.")


@functools.lru_cache(maxsize=None)
def job_modules(kind, package=PACKAGE):
    # modules a job runs
    modules = {path.stem: path for path in package.glob("*.py")}
    sources = [inspect.getsource(function) for function in [JOBS[kind]] + job_helpers(kind)]
    todo = [name for source in sources for name in USED.findall(source) if name in modules]
    found = {"__init__"}
    while todo:
        name = todo.pop()
        if name not in found:
            found.add(name)
            for module, names in IMPORTS.findall(modules[name].read_text()):
                todo += [module] if module else [part.strip() for part in names.split(",")]
    unknown = found - set(modules)
    if unknown:
        raise FlowError(f"the {kind} job runs modules that are not in {package}: {sorted(unknown)}")
    return tuple(sorted(found))


def job_files(kind, package=PACKAGE):
    # modules and their templates
    modules = [package / f"{name}.py" for name in job_modules(kind, package)]
    named = {name for path in modules for name in TEMPLATE.findall(path.read_text())}
    templates = sorted(path for folder in ("decks", "sta") for path in (package / folder).glob("*")
                       if path.name in named)
    return modules + templates


CALLED = re.compile(r"(?<![\w.])([a-z_]+)\(")


def job_helpers(kind):
    # module functions the job calls
    names = sorted(set(CALLED.findall(inspect.getsource(JOBS[kind]))))
    return [globals()[name] for name in names
            if inspect.isfunction(globals().get(name)) and globals()[name].__module__ == __name__
            and globals()[name] is not JOBS[kind]]


@functools.lru_cache(maxsize=None)
def sources_hash(kind, package=PACKAGE):
    digest = hashlib.sha256()
    digest.update(inspect.getsource(JOBS[kind]).encode())
    for helper in job_helpers(kind):
        digest.update(inspect.getsource(helper).encode())
    for path in job_files(kind, package):
        digest.update(str(path.relative_to(package)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def reads_kit(kind):
    return "stack" in job_modules(kind)


@functools.lru_cache(maxsize=None)
def kit_hash(kit_name, corner_name):
    chosen = stack.kit(kit_name)
    digest = hashlib.sha256()
    for path in chosen.files() + [chosen.liberty(corner_name)]:
        if not path.is_file():
            raise stack.KitError(f"kit file missing: {path}")
        digest.update(path.read_bytes())
    return digest.hexdigest()


@functools.lru_cache(maxsize=None)
def tool_versions(kit_name):
    versions = {}
    for name, command in dict(KIT_TOOLS[stack.kit(kit_name).extraction], **TOOLS).items():
        command = [command[0] or peer.command()] + command[1:]
        tools.require(command[0])
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        versions[name] = (done.stdout + done.stderr).strip().splitlines()[:3]
    versions["python"] = platform.python_version()
    for name in PACKAGES:
        versions[name] = importlib.metadata.version(name)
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
    kit = kit_hash(job["kit"], job["corner"]) if reads_kit(job["kind"]) else None
    text = json.dumps({"job": job, "inputs": inputs, "sources": sources_hash(job["kind"]), "kit": kit,
                       "tools": tool_versions(job["kit"])}, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()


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


def execute(job, inputs=None):
    inputs = inputs or {}
    work = folder(job)
    stamp = stamp_of(job, inputs)
    result = reusable(work, stamp)
    if result is not None:
        return result, False

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    place = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    try:
        result = JOBS[job["kind"]](job, inputs, work)
    except tools.RunError as error:
        raise JobError(f"{job['kind']} job failed in {place}: {error}") from None
    except Exception as error:
        error.add_note(f"in the {job['kind']} job of run folder {place}")
        raise
    tools.write_whole(work / "result.json", json.dumps(result, indent=1, sort_keys=True))
    record = {str(path.relative_to(ROOT)): file_hash(path) for path in written_files(work, result)}
    tools.write_whole(work / "stamp", json.dumps({"stamp": stamp, "files": record}, indent=1, sort_keys=True))
    return result, True


# job functions

def extract_job(job, inputs, work):
    layer = stack.layer_table(job["kit"], job["corner"])[job["layer"]]
    gds = draw.draw_wire(work / "wire.gds", layer, job["width"], job["length"])
    if stack.kit(job["kit"]).extraction == stack.TECH_DATA:
        # ITF sheet and field C'
        c_per_um = line_capacitance(job["width"], layer.thickness_um, layer.height_um, layer.dielectrics)
        found = extract.tech_data_wire(gds, layer, job["length"], job["width"], c_per_um)
        return {"r_ohm": found.r_ohm, "c_farad": found.c_farad, "sheet_mohm": found.sheet_mohm,
                "c_per_um": c_per_um}
    found = extract.extract_wire(gds, job["kit"], job["corner"], work, job["length"], job["width"])
    return {"r_ohm": found.r_ohm, "r_node_ohm": found.r_node_ohm, "c_farad": found.c_farad,
            "sheet_mohm": found.sheet_mohm}


SOLVED = {}


def line_capacitance(width, thickness, height, dielectrics):
    # every length of a wire has the same cross-section, so a worker solves it once; a plain function, so that the
    # stamp of the extract job hashes it
    key = (width, thickness, height, dielectrics)
    if key not in SOLVED:
        SOLVED[key] = field.solve_line(width, thickness, height, layers=dielectrics).c_per_um
    return SOLVED[key]


def peer_job(job, inputs, work):
    layer = stack.layer_table(job["kit"], job["corner"])[job["layer"]]
    gds = draw.draw_wire(work / "wire.gds", layer, job["width"], job["length"])
    found = peer.run(gds, work, stack.kit(job["kit"]).root)
    return {"r_ohm": found.r_ohm, "c_farad": found.c_farad, "resistors": found.resistors,
            "capacitors": found.capacitors}


def field_job(job, inputs, work):
    layer = stack.layer_table(job["kit"], job["corner"])[job["layer"]]
    # vacuum L', the stack's C' being the extraction's
    solution = field.solve_line(job["width"], layer.thickness_um, layer.height_um)

    # skin effect and internal inductance
    frequencies = field.NETWORK_FREQUENCIES_HZ
    ratio, inductance = field.series_impedance(layer, job["width"], frequencies)
    check = field.inductance_error_pct(solution.l_per_um, job["width"], layer.thickness_um, layer.height_um)
    return {"l_per_um": solution.l_per_um, "c0_per_um": solution.c0_per_um, "inductance_error_pct": check,
            "frequencies_hz": list(frequencies), "r_ratio": list(ratio), "l_series_per_um": list(inductance)}


# fine deck give-back tolerances
GIVE_BACK_R = 1e-6
GIVE_BACK_C = 1e-4


def gives_back(length, measured_r, r, measured_c, c):
    if not (r > 0 and c > 0 and abs(measured_r / r - 1) <= GIVE_BACK_R and abs(measured_c / c - 1) <= GIVE_BACK_C):
        raise FlowError(f"fine deck of {length} um measures R {measured_r} C {measured_c}, built from R {r} C {c}")


def capacitance_frequency(r_per_um, c_per_um, l_per_um, length_um):
    return measure.quasi_static_frequency(r_per_um * length_um, c_per_um * length_um, l_per_um * length_um)


def conductor_network(field_result, r_per_um):
    # Foster network, scaled to R'
    fitted = field.series_network(np.array(field_result["frequencies_hz"]), r_per_um * np.array(field_result["r_ratio"]),
                                  np.array(field_result["l_series_per_um"]))
    return {"resistance": fitted["resistance"], "inductance": fitted["inductance"],
            "branches": [(branch["resistance"], branch["inductance"]) for branch in fitted["branches"]]}


def fine_job(job, inputs, work):
    found, l_per_um = inputs["extract"], inputs["field"]["l_per_um"]
    r_ref, c_ref = inputs["reference"]
    length = job["length"]
    sections = decks.section_count(r_ref, c_ref, l_per_um, length)
    r, c = found["r_ohm"], found["c_farad"]

    # series Foster network
    network = conductor_network(inputs["field"], r / length)
    foster = [(branch_r * length, branch_l * length) for branch_r, branch_l in network["branches"]]
    l = network["inductance"] * length

    def ladder(count):
        return decks.pi_ladder("fine", count, network["resistance"] * length, l, c, foster=foster)

    (work / "fine.sp").write_text(ladder(sections))

    # deck gives back its extraction
    measured_r = measure.resistance("fine.sp", "fine", work)
    measured_c = measure.capacitance("fine.sp", "fine", work, capacitance_frequency(r_ref, c_ref, l_per_um, length))
    gives_back(length, measured_r, r, measured_c, c)

    points = measure.POINTS if job["set"] == "unseen" else measure.GRID
    result = {"sections": sections, "r_ohm": measured_r, "c_farad": measured_c, "l_henry": l,
              "network": network,
              "grid": measure.grid("fine.sp", "fine", work, r, c, l, points)}
    if job["set"] == "unseen":
        result["step_check"] = measure.step_check("fine.sp", "fine", work, r, c, l, result["grid"])
        (work / "finer.sp").write_text(ladder(decks.SECTION_CHECK_FACTOR * sections))
        result["section_check"] = measure.section_check("finer.sp", "fine", work, r, c, l, result["grid"])
    else:
        top = measure.BAND[-1]
        ends = []
        for end in ("open", "short"):
            z = measure.impedance("fine.sp", "fine", work, measure.SWEEP, end, f"z_{end}")
            ends.append(measure.impedance("fine.sp", "fine", work, [top], end, f"top_{end}")[0])
            result[f"z_{end}"] = [[value.real, value.imag] for value in list(z) + ends[-1:]]

        # high-frequency alpha check
        series = measure.conductor_series(inputs["field"], r / length, top)
        result["highfreq"] = measure.highfreq_alpha(*ends, length, top, series, c / length)
    return result


def fit_job(job, inputs, work):
    lengths = list(fit.FIT_LENGTHS_UM)
    fines = [inputs["fine"][f"{length:g}"] for length in lengths]
    unit = fit.per_unit(lengths, [row["r_ohm"] for row in fines], [row["c_farad"] for row in fines])
    z_open = [np.array([complex(*value) for value in row["z_open"]]) for row in fines]
    z_short = [np.array([complex(*value) for value in row["z_short"]]) for row in fines]

    # asymptotic start and refinement
    low = fit.asymptote(lengths, [row[0] for row in z_open], [row[0] for row in z_short], measure.BAND[0])
    high = fit.asymptote(lengths, [row[-1] for row in z_open], [row[-1] for row in z_short], measure.BAND[-1])
    start = fit.initial_cell(low, high, top_hz=measure.BAND[-1])
    ends = fit.end_targets(fines[-1]["network"], unit.r, unit.c, (measure.BAND[0], measure.BAND[-1]))
    cell, rms = fit.refine(start, unit.c_end, lengths, z_open, z_short, measure.BAND, ends)
    errors = fit.check_elements(fit.element_errors(cell, fines[-1]["network"], unit.r, unit.c,
                                                   (measure.BAND[0], measure.BAND[-1])))

    grids = {length: row["grid"] for length, row in zip(lengths, fines)}
    cell_length, tried = fit.cell_length(cell, unit.c_end, grids, work)
    return {
        "per_unit": unit.__dict__, "low": low, "high": high, "start": start.kept(), "dropped": cell.dropped,
        "cell": cell.kept(), "rms_residual": rms, "element_err_pct": errors,
        "cell_length_um": cell_length, "cell_search": tried,
    }


def study_job(job, inputs, work):
    unit, found = inputs["fit"]["per_unit"], inputs["field"]
    frequencies = np.array(found["frequencies_hz"])
    conductor_r = unit["r"] * np.array(found["r_ratio"])
    conductor_l = np.array(found["l_series_per_um"])
    network = conductor_network(found, unit["r"])

    # one study line a band
    bands, measured = propagation.plan(network, unit["c"]), []
    for index, band in enumerate(bands):
        place = work / f"band{index}"
        place.mkdir()
        (place / "study.sp").write_text(propagation.study_deck(network, unit["c"], band["length_um"]))
        sweep = propagation.band_frequencies(band["low_hz"], band["high_hz"])
        ends = [measure.impedance("study.sp", "study", place, sweep, end, f"z_{end}") for end in ("open", "short")]
        measured.append((band["length_um"], sweep, *ends))
    rows, continuity = propagation.merge(measured)

    separation_hz = propagation.separation(rows)
    formula_hz = propagation.formula_hz(inputs["reference"][0], conductor_l[0])
    crossing_hz = propagation.reactance_crossing([row["frequency_hz"] for row in rows], [row["r"] for row in rows],
                                                 [row["l"] for row in rows])
    crossing_from = "study lines"
    if crossing_hz is None:
        layer = stack.layer_table(job["kit"], job["corner"])[job["layer"]]
        ratio, inductance = field.series_impedance(layer, job["width"], propagation.ABOVE_BAND_HZ)
        crossing_hz = propagation.reactance_crossing(propagation.ABOVE_BAND_HZ, unit["r"] * ratio, inductance)
        crossing_from = "conductor solution above the study band"
        if crossing_hz is None:
            raise propagation.PropagationError(f"omega L' stays below R' up to {propagation.ABOVE_BAND_HZ[-1]:g} Hz")
    z0 = propagation.characteristic_impedance(rows)
    return {"bands": bands, "rows": rows, "continuity_pct": continuity, "separation_hz": separation_hz,
            "formula_hz": formula_hz, "formula_err_pct": (separation_hz / formula_hz - 1) * 100,
            "formula_r_per_um": inputs["reference"][0], "formula_l_per_um": float(conductor_l[0]),
            "reactance_hz": crossing_hz, "reactance_from": crossing_from, "z0_ohm": z0,
            "validity": propagation.validity(separation_hz, z0, propagation.flight_time(rows)),
            "return_path": propagation.RETURN_PATH,
            "network_err_pct": propagation.network_error_pct(network, frequencies, conductor_r, conductor_l),
            "network_top_hz": float(frequencies[-1])}


def write_job(job, inputs, work):
    fitted = inputs["fit"]
    model = {"kit": job["kit"], "corner": job["corner"], "layer": job["layer"], "width_um": job["width"],
             "cell": fitted["cell"], "c_end_f": fitted["per_unit"]["c_end"],
             "per_unit": {"r_ohm_per_um": fitted["per_unit"]["r"], "c_f_per_um": fitted["per_unit"]["c"]},
             "cell_length_um": fitted["cell_length_um"], "claims": inputs["claims"], "run": job["run"],
             "validity": inputs["validity"], "generator": "zirc.writers, by python -m zirc run"}
    target = BUILD / "staging" / job["kit"] / job["corner"] / f"{job['layer']}_w{job['width']:g}"
    target.mkdir(parents=True, exist_ok=True)
    files = []
    for length in sorted(fit.FIT_LENGTHS_UM + fit.UNSEEN_LENGTHS_UM):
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
    unit = inputs["fit"]["per_unit"]
    l_field = inputs["field"]["l_per_um"]
    length = job["length"]
    target = ROOT / inputs["write"]["folder"]
    subckt = writers.model_name(model) + f"_l{length:g}"

    # subcircuit and expanded SPEF
    shutil.copy(target / f"l{length:g}.sp", work / "subckt.sp")
    (work / "spef.sp").write_text(readers.spef_to_subckt((target / f"l{length:g}.spef").read_text(), "spef"))
    total_r = model["cell"]["r1"] * length
    total_c = model["cell"]["c1"] * length + model["c_end_f"]
    total_l = model["cell"]["l1"] * length

    # targets from extracted values
    result = {"elmore_expected_s": prove.elmore_expected(unit["r"], unit["c"], unit["c_end"], length)}
    frequency = prove.lowfreq_frequency(unit["r"], unit["c"], l_field, length)
    result["lowfreq_hz"] = frequency
    result["lowfreq_expected"] = prove.lowfreq_expected(unit["r"], unit["c"], frequency)
    for form, wire, name, inductance in (("subckt", "subckt.sp", subckt, total_l), ("spef", "spef.sp", "spef", 0.0)):
        place = work / form
        place.mkdir()
        shutil.copy(work / wire, place / wire)
        result[f"{form}_grid"] = measure.grid(wire, name, place, total_r, total_c, inductance, measure.POINTS)
        result[f"{form}_step_check"] = measure.step_check(wire, name, place, total_r, total_c, inductance,
                                                          result[f"{form}_grid"])
        result[f"{form}_elmore_s"] = measure.elmore(wire, name, place, total_r, total_c, inductance)

        # cells without end capacitors
        (place / "cells.sp").write_text(f".include {wire}\n" + prove.without_end_capacitance(name, model["c_end_f"]))
        result[f"{form}_alpha_beta"] = measure.lowfreq_alpha_beta("cells.sp", "cells", place, frequency, length)
    result["reference_grid"] = reference_grid
    return result


JOBS = {"extract": extract_job, "peer": peer_job, "field": field_job, "fine": fine_job, "fit": fit_job, "study": study_job,
        "write": write_job, "prove": prove_job}


def _worker_start(parent):
    tools.die_with_parent()
    if os.getppid() != parent:
        os._exit(1)

    # the run's own process ends the workers on an interrupt
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, tools.HELD)


def _run(item):
    job, inputs = item
    return execute(job, inputs)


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
    def __init__(self, name, total):
        self.name, self.total = name, total
        self.marks = {math.ceil(tenth * total / 10) for tenth in range(1, 11)}
        self.done = self.rerun = 0
        self.start = time.monotonic()

    def __call__(self, outcome):
        self.done += 1
        self.rerun += bool(outcome and outcome[1])
        if self.done in self.marks:
            print(f"zirc: {STAGES[self.name]}: {self.done} of {self.total} jobs done, {self.rerun} rerun, "
                  f"{elapsed_text(time.monotonic() - self.start)}", file=sys.stderr)


def run_stage(name, items, workers):
    progress = Progress(name, len(items))
    if workers <= 1 or len(items) <= 1:
        outcomes = []
        for job, inputs in items:
            tools.check_interrupt()
            outcomes.append(execute(job, inputs))
            progress(outcomes[-1])
        tools.check_interrupt()
    else:
        futures = parallel(_run, items, workers, progress)
        failed = [future.exception() for future in futures if future.exception() is not None]
        for error in failed:
            if not isinstance(error, JobError):
                raise error
        if failed:
            raise JobError(f"{len(failed)} of {len(items)} {STAGES[name]} failed: "
                           + "; ".join(str(error) for error in failed))
        outcomes = [future.result() for future in futures]
    return [result for result, _ in outcomes]


def default_workers():
    return len(os.sched_getaffinity(0))


def wires_of(kit_name, corner_name, layer=None, width=None, sample=False):
    stack.kit(kit_name).corner(corner_name)
    built = (SAMPLE if sample else BUILT).get(kit_name, {}).get(corner_name)
    if not built:
        raise UsageError(f"nothing is built for {kit_name} {corner_name} yet")
    chosen = [(name, size) for name, size in built
              if (layer is None or name == layer) and (width is None or math.isclose(size, width))]
    if not chosen:
        known = ", ".join(f"{name} {size:g} um" for name, size in built)
        asked = " ".join(part for part in (layer, None if width is None else f"{width:g} um") if part)
        raise UsageError(f"{asked} is not built for {kit_name} {corner_name}; built: {known}")
    return chosen


@contextlib.contextmanager
def locked():
    BUILD.mkdir(exist_ok=True)
    path = BUILD / ".flow.lock"
    with open(path, "w") as lock:
        tools.lock(lock, f"zirc: waiting for the run that holds {path}")
        yield


# run set-up

def spec_rows(path, seen=()):
    # [[spec]] rows with includes
    path = Path(path)
    if path in seen:
        raise UsageError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise UsageError(f"signoff configuration {path} is not read: {error}") from None
    included = table.get("include", [])
    rows = list(table.get("spec", []))
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / name, seen + (path,))
    return rows


def reference_bounds(kit_name):
    # bounds from signoff configuration
    path = ROOT / CONFIGS[kit_name]
    rows = spec_rows(path)
    names = REFERENCE_ROWS + (NODE_ROWS if stack.kit(kit_name).extraction == stack.MAGIC else ())
    bounds = {}
    for name in names:
        found = [row for row in rows if row.get("name") == name]
        if len(found) != 1:
            raise UsageError(f"{path.name} with its includes has {len(found)} [[spec]] rows named {name}, expected one")
        figure, bound = found[0].get("figure", ""), found[0].get("max")
        if not figure.startswith("extract.") or isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise UsageError(f"row {name} of {path.name} does not bound an extract figure with a max")
        bounds[name] = (figure.split(".", 1)[1], float(bound))
    return bounds


def writable(kit_name, corner_name):
    # unwritable folders before jobs
    places = [BUILD / part / kit_name / corner_name for part in ("runs", "staging", "models")] + [BUILD / "reports"]
    models = BUILD / "models" / kit_name / corner_name
    if models.is_dir():
        places += sorted(path for path in models.iterdir() if path.is_dir())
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


def setup(kit_name, corner_name):
    tool_versions(kit_name)
    kit_hash(kit_name, corner_name)
    stack.layer_table(kit_name, corner_name)
    writable(kit_name, corner_name)
    return reference_bounds(kit_name)


def run(kit_name, corner_name, stage="prove", workers=None, layer=None, width=None, sample=False):
    workers = workers or default_workers()
    wires = wires_of(kit_name, corner_name, layer, width, sample)
    bounds = setup(kit_name, corner_name)
    lengths = [("fit", length) for length in fit.FIT_LENGTHS_UM] + [("unseen", length) for length in fit.UNSEEN_LENGTHS_UM]
    base = {"kit": kit_name, "corner": corner_name}
    results = {"build": str(BUILD), "kit": kit_name, "corner": corner_name, "wires": wires, "run": run_label(),
               "built": wires_of(kit_name, corner_name),
               "extract": {}, "field": {}, "peer": {}, "reference": {}, "references": {}, "fine": {}, "fit": {},
               "study": {}, "write": {}, "prove": {}}
    tech_data = stack.kit(kit_name).extraction == stack.TECH_DATA

    with locked():
        repair_models(models_folder(kit_name, corner_name))
        spec, results["plates"] = None, []
        if tech_data:
            text = stack.process_spec_text(stack.kit(kit_name), BUILD / "runs" / kit_name / corner_name / "process_spec")
            spec = stack.spec_rows(text)
            results["plates"] = reference.plate_rows(kit_name, corner_name, text)

        # extraction, peer and field
        items = []
        for layer_name, size in wires:
            items.append((dict(base, kind="field", layer=layer_name, width=size), {}))
            items += [(dict(base, kind="extract", layer=layer_name, width=size, length=length), {})
                      for _, length in lengths]
            if tech_data:
                items += [(dict(base, kind="peer", layer=layer_name, width=size, length=length), {})
                          for length in PEER_LENGTHS_UM]
        peers = {}
        for (job, _), result in zip(items, run_stage("extract", items, workers)):
            key = (job["layer"], job["width"])
            if job["kind"] == "field":
                results["field"][key] = result
            elif job["kind"] == "peer":
                peers.setdefault(key, {})[job["length"]] = result
            else:
                results["extract"][key + (job["length"],)] = result

        # references and peer values
        for key in wires:
            if tech_data:
                found = [peer.PeerResult(**peers[key][length]) for length in PEER_LENGTHS_UM]
                results["peer"][key] = peer.per_unit(PEER_LENGTHS_UM, found)
                results["references"][key] = reference.tech_data_references(spec, key[0], key[1], results["peer"][key])
            else:
                results["references"][key] = reference.lef_references(kit_name, key[0], key[1])
            results["reference"][key] = reference.primary(results["references"][key])

        # withdraw missed wires at once
        results["reference_missed"] = reference_verdicts(results, bounds)
        for row in results["reference_missed"]:
            withdraw(models_folder(kit_name, corner_name) / row["wire"])
        if stage == "extract":
            return results

        # fine decks
        items = []
        for key in wires:
            for name, length in lengths:
                inputs = {"extract": results["extract"][key + (length,)], "field": results["field"][key],
                          "reference": results["reference"][key]}
                items.append((dict(base, kind="fine", layer=key[0], width=key[1], length=length, set=name), inputs))
        for (job, _), result in zip(items, run_stage("fine", items, workers)):
            results["fine"][(job["layer"], job["width"], job["length"])] = result

        # fit and write
        items = [(dict(base, kind="fit", layer=key[0], width=key[1]),
                  {"fine": {f"{length:g}": results["fine"][key + (length,)] for length in fit.FIT_LENGTHS_UM}})
                 for key in wires]
        for (job, _), result in zip(items, run_stage("fit", items, workers)):
            results["fit"][(job["layer"], job["width"])] = result

        # propagation study
        items = [(dict(base, kind="study", layer=key[0], width=key[1]),
                  {"fit": {"per_unit": results["fit"][key]["per_unit"]}, "field": results["field"][key],
                   "reference": results["reference"][key]}) for key in wires]
        for (job, _), result in zip(items, run_stage("study", items, workers)):
            results["study"][(job["layer"], job["width"])] = result
        writes = [(dict(base, kind="write", layer=key[0], width=key[1], run=results["run"]),
                   {"fit": results["fit"][key], "validity": results["study"][key]["validity"],
                    "claims": {form: claim.record() for form, claim in claims.of(kit_name, corner_name, *key).items()}})
                  for key in wires]
        for (job, _), result in zip(writes, run_stage("write", writes, 1)):
            results["write"][(job["layer"], job["width"])] = result

        # proofs at unseen lengths
        items = []
        for key in wires:
            for length in fit.UNSEEN_LENGTHS_UM:
                inputs = {"write": results["write"][key], "fine": results["fine"][key + (length,)],
                          "fit": {"per_unit": results["fit"][key]["per_unit"]}, "field": results["field"][key]}
                items.append((dict(base, kind="prove", layer=key[0], width=key[1], length=length), inputs))
        for (job, _), result in zip(items, run_stage("prove", items, workers)):
            results["prove"][(job["layer"], job["width"], job["length"])] = result

        # the staged files must still be those the proofs read, so a damaged one reruns its writer
        for job, inputs in writes:
            execute(job, inputs)
        results["published"] = publish(results, kit_name, corner_name)
    return results


# reference verdicts

def reference_verdicts(results, bounds):
    # extract figures per wire
    missed = []
    for layer, width in results["wires"]:
        figures, _ = report.extract_figures(dict(results, wires=[(layer, width)]))
        for row, (figure, bound) in bounds.items():
            if figure not in figures:
                raise FlowError(f"no figure {figure} of {report.label(layer, width)} for row {row}")
            if not figures[figure] <= bound:
                missed.append({"wire": report.label(layer, width), "row": row, "figure": figure,
                               "value": figures[figure], "bound": bound})
    return missed


# model publishing

def models_folder(kit_name, corner_name):
    return BUILD / "models" / kit_name / corner_name


LEFTOVER = re.compile(r"\.(.+)\.(new|old|gone)")


def repair_models(place):
    # after a publication cut short, the old copy comes back unless the new one is in place
    if not place.is_dir():
        return
    for entry in sorted(place.iterdir()):
        match = LEFTOVER.fullmatch(entry.name)
        if not match:
            continue
        if match.group(2) == "old" and not (place / match.group(1)).exists():
            os.rename(entry, place / match.group(1))
        else:
            shutil.rmtree(entry)


def replace_folder(target, files):
    # two renames with the signals held, so that an interrupt leaves the old or the new copy whole
    fresh = target.with_name(f".{target.name}.new")
    old = target.with_name(f".{target.name}.old")
    for leftover in (fresh, old):
        if leftover.exists():
            shutil.rmtree(leftover)
    fresh.mkdir(parents=True)
    for source, digest in files:
        copy = fresh / source.name
        shutil.copy(source, copy)
        if file_hash(copy) != digest:
            shutil.rmtree(fresh)
            raise FlowError(f"{source.relative_to(ROOT)} changed after it was proved; run again")
    with tools.signals_held():
        if target.exists():
            os.rename(target, old)
        os.rename(fresh, target)
    if old.exists():
        shutil.rmtree(old)


def withdraw(target):
    if not target.exists():
        return False
    gone = target.with_name(f".{target.name}.gone")
    with tools.signals_held():
        os.rename(target, gone)
    shutil.rmtree(gone)
    return True


def publish(results, kit_name, corner_name):
    outcome = {"published": [], "missed": [], "left_out": [], "withdrawn": []}
    place = models_folder(kit_name, corner_name)
    refused = {}
    for row in results["reference_missed"]:
        refused.setdefault(row["wire"], []).append(row)
    for layer, width in results["wires"]:
        written = results["write"][(layer, width)]
        record = json.loads((folder(dict(kit=kit_name, corner=corner_name, layer=layer, width=width,
                                         kind="write")) / "stamp").read_text())["files"]
        proofs = {length: results["prove"][(layer, width, length)] for length in fit.UNSEEN_LENGTHS_UM}
        declared = claims.of(kit_name, corner_name, layer, width)
        wire = report.label(layer, width)
        for form, default, claim in claims.left_out(declared):
            outcome["left_out"].append(dict(kit=kit_name, corner=corner_name, wire=wire, form=form,
                                            reason=claim.reason, **prove.left_out_worst(proofs, default, claim)))
        chosen, forms = [path for path in written["files"] if path.endswith("model.json")], []
        for form, suffix in (("subckt", ".sp"), ("spef", ".spef")):
            if declared[form].empty():
                continue
            verdict = prove.verdict(proofs, declared[form])
            if verdict is not None:
                outcome["missed"].append(dict(kit=kit_name, corner=corner_name, wire=wire, form=form, **verdict))
                continue
            lengths = {f"l{length:g}{suffix}" for length in declared[form].written_lengths()}
            chosen += [path for path in written["files"] if Path(path).name in lengths]
            forms.append(dict(kit=kit_name, corner=corner_name, wire=wire, form=form,
                              longest_um=declared[form].longest_um))

        # withdraw refused or formless wires
        reason = None
        if wire in refused:
            reason = "; ".join(f"{row['row']} {row['value']:.4g} over {row['bound']:g}" for row in refused[wire])
        elif not forms:
            reason = "no claimed form passed its proof"
        if reason:
            withdraw(place / wire)
            outcome["withdrawn"].append(dict(kit=kit_name, corner=corner_name, wire=wire, reason=reason))
            continue
        replace_folder(place / wire, [(ROOT / path, record[path]) for path in chosen])
        outcome["published"] += forms

    # withdraw wires not built
    built = {report.label(layer, width) for layer, width in results["built"]}
    for entry in sorted(place.iterdir()) if place.is_dir() else []:
        if entry.is_dir() and not LEFTOVER.fullmatch(entry.name) and entry.name not in built:
            withdraw(entry)
            outcome["withdrawn"].append(dict(kit=kit_name, corner=corner_name, wire=entry.name,
                                             reason="not in the built set"))
    return outcome
