import json
import math
import shutil
from pathlib import Path

import numpy as np

from . import (claims, config, decks, draw, field, fit, jobs, measure, peer, propagation, prove, publish, readers, reference,
               report, tools, writers)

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
STAGES = {"extract": "extraction and field", "fine": "fine decks", "fit": "fits", "study": "propagation studies",
          "write": "writers", "prove": "proofs"}


class WireError(tools.RunError):
    pass


def wire_folder(job):
    base = Path(job["kit"]) / job["corner"] / f"{job['layer']}_w{job['width']:g}"
    if job.get("length") is not None:
        base = base / f"l{job['length']:g}"
    return base / job["kind"]


def extract_job(job, inputs, work, kit):
    layer = kit.layer_table(job["corner"])[job["layer"]]
    gds = draw.draw_wire(work / "wire.gds", layer, job["width"], job["length"])
    return kit.extract(gds, layer, job["corner"], work, job["length"], job["width"])


def peer_job(job, inputs, work, kit):
    layer = kit.layer_table(job["corner"])[job["layer"]]
    gds = draw.draw_wire(work / "wire.gds", layer, job["width"], job["length"])
    return kit.peer(gds, work)


def field_job(job, inputs, work, kit):
    layer = kit.layer_table(job["corner"])[job["layer"]]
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
        raise WireError(f"fine deck of {length} um measures R {measured_r} C {measured_c}, built from R {r} C {c}")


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


def study_job(job, inputs, work, kit):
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
        layer = kit.layer_table(job["corner"])[job["layer"]]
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
             "validity": dict(inputs["validity"], text=propagation.validity_text(inputs["validity"])),
             "generator": "zirc.writers, by python -m zirc run"}
    target = publish.MODELS.staging(job["kit"], job["corner"], f"{job['layer']}_w{job['width']:g}")
    target.mkdir(parents=True, exist_ok=True)
    files = []
    for length in sorted(fit.FIT_LENGTHS_UM + fit.UNSEEN_LENGTHS_UM):
        writers.write_subckt(target / f"l{length:g}.sp", model, length)
        writers.write_spef(target / f"l{length:g}.spef", model, length, job["run"], inputs["cells"])
        files += [f"l{length:g}.sp", f"l{length:g}.spef"]
    (target / "model.json").write_text(json.dumps(model, indent=1, sort_keys=True))
    files.append("model.json")
    # paths relative to the project, so that a copy of the project and its build reads its own files
    folder_name = str(target.relative_to(jobs.ROOT))
    return {"model": model, "files": [f"{folder_name}/{name}" for name in files], "folder": folder_name}


def prove_job(job, inputs, work):
    model, reference_grid = inputs["write"]["model"], inputs["fine"]["grid"]
    unit = inputs["fit"]["per_unit"]
    l_field = inputs["field"]["l_per_um"]
    length = job["length"]
    target = jobs.ROOT / inputs["write"]["folder"]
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


for name, function, takes_kit in (("extract", extract_job, True), ("peer", peer_job, True), ("field", field_job, True),
                                  ("fine", fine_job, False), ("fit", fit_job, False), ("study", study_job, True),
                                  ("write", write_job, False), ("prove", prove_job, False)):
    jobs.register(name, function, wire_folder, takes_kit)


def wires_of(kit_name, corner_name, layer=None, width=None, sample=False):
    built = (SAMPLE if sample else BUILT).get(kit_name, {}).get(corner_name)
    if not built:
        raise jobs.UsageError(f"nothing is built for {kit_name} {corner_name} yet")
    chosen = [(name, size) for name, size in built
              if (layer is None or name == layer) and (width is None or math.isclose(size, width))]
    if not chosen:
        known = ", ".join(f"{name} {size:g} um" for name, size in built)
        asked = " ".join(part for part in (layer, None if width is None else f"{width:g} um") if part)
        raise jobs.UsageError(f"{asked} is not built for {kit_name} {corner_name}; built: {known}")
    return chosen


# run set-up

def spec_rows(path):
    # [[spec]] rows with includes
    return [row for _, table in config.tables(path) for row in table.get("spec", [])]


def reference_bounds(kit):
    # bounds from signoff configuration
    path = jobs.ROOT / kit.wires_config
    rows = spec_rows(path)
    bounds = {}
    for name in kit.reference_rows:
        found = [row for row in rows if row.get("name") == name]
        if len(found) != 1:
            raise jobs.UsageError(f"{path.name} with its includes has {len(found)} [[spec]] rows named {name}, "
                                  f"expected one")
        figure, bound = found[0].get("figure", ""), found[0].get("max")
        if not figure.startswith("extract.") or isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise jobs.UsageError(f"row {name} of {path.name} does not bound an extract figure with a max")
        bounds[name] = (figure.split(".", 1)[1], float(bound))
    return bounds


def setup(kit, corner_name):
    jobs.tool_versions(kit)
    jobs.kit_hash(kit, corner_name)
    kit.layer_table(corner_name)
    models = publish.MODELS.place(kit.name, corner_name)
    places = [jobs.BUILD / "runs" / kit.name / corner_name, publish.MODELS.staging(kit.name, corner_name), models,
              jobs.BUILD / "reports"]
    if models.is_dir():
        places += sorted(path for path in models.iterdir() if path.is_dir())
    jobs.writable(places)
    return reference_bounds(kit)


def run(kit, corner_name, stage="prove", workers=None, layer=None, width=None, sample=False):
    workers = workers or jobs.default_workers()
    kit.corner(corner_name)
    wires = wires_of(kit.name, corner_name, layer, width, sample)
    bounds = setup(kit, corner_name)
    lengths = [("fit", length) for length in fit.FIT_LENGTHS_UM] + [("unseen", length) for length in fit.UNSEEN_LENGTHS_UM]
    base = {"kit": kit.name, "corner": corner_name}
    built = wires_of(kit.name, corner_name)
    # the inductance check is held on the thin layer at its least width, the first wire built
    results = {"build": str(jobs.BUILD), "kit": kit.name, "corner": corner_name, "wires": wires, "run": jobs.run_label(),
               "built": built, "inductance_point": built[0],
               "extract": {}, "field": {}, "peer": {}, "reference": {}, "references": {}, "fine": {}, "fit": {},
               "study": {}, "write": {}, "prove": {}}

    def stage_of(name, items, count=workers):
        return jobs.run_stage(STAGES[name], items, count, kit)

    with jobs.locked():
        publish.MODELS.repair(kit.name, corner_name)
        known = kit.references(corner_name, jobs.BUILD / "runs" / kit.name / corner_name / "references")
        results["plates"] = list(known.plates)

        # extraction, peer and field
        items = []
        for layer_name, size in wires:
            items.append((dict(base, kind="field", layer=layer_name, width=size), {}))
            items += [(dict(base, kind="extract", layer=layer_name, width=size, length=length), {})
                      for _, length in lengths]
            items += [(dict(base, kind="peer", layer=layer_name, width=size, length=length), {})
                      for length in kit.peer_lengths_um]
        peers = {}
        for (job, _), result in zip(items, stage_of("extract", items)):
            key = (job["layer"], job["width"])
            if job["kind"] == "field":
                results["field"][key] = result
            elif job["kind"] == "peer":
                peers.setdefault(key, {})[job["length"]] = result
            else:
                results["extract"][key + (job["length"],)] = result

        # references and peer values
        for key in wires:
            found = None
            if kit.peer_lengths_um:
                found = [peer.PeerResult(**peers[key][length]) for length in kit.peer_lengths_um]
                results["peer"][key] = peer.per_unit(kit.peer_lengths_um, found)
            results["references"][key] = known.wire(key[0], key[1], results["peer"].get(key))
            results["reference"][key] = reference.primary(results["references"][key])

        # withdraw missed wires at once
        results["reference_missed"] = reference_verdicts(results, bounds)
        for row in results["reference_missed"]:
            publish.MODELS.withdraw((kit.name, corner_name), row["wire"])
        if stage == "extract":
            return results

        # fine decks
        items = []
        for key in wires:
            for name, length in lengths:
                inputs = {"extract": results["extract"][key + (length,)], "field": results["field"][key],
                          "reference": results["reference"][key]}
                items.append((dict(base, kind="fine", layer=key[0], width=key[1], length=length, set=name), inputs))
        for (job, _), result in zip(items, stage_of("fine", items)):
            results["fine"][(job["layer"], job["width"], job["length"])] = result

        # fit and write
        items = [(dict(base, kind="fit", layer=key[0], width=key[1]),
                  {"fine": {f"{length:g}": results["fine"][key + (length,)] for length in fit.FIT_LENGTHS_UM}})
                 for key in wires]
        for (job, _), result in zip(items, stage_of("fit", items)):
            results["fit"][(job["layer"], job["width"])] = result

        # propagation study
        items = [(dict(base, kind="study", layer=key[0], width=key[1]),
                  {"fit": {"per_unit": results["fit"][key]["per_unit"]}, "field": results["field"][key],
                   "reference": results["reference"][key]}) for key in wires]
        for (job, _), result in zip(items, stage_of("study", items)):
            results["study"][(job["layer"], job["width"])] = result
        writes = [(dict(base, kind="write", layer=key[0], width=key[1], run=results["run"]),
                   {"fit": results["fit"][key], "validity": results["study"][key]["validity"],
                    "cells": list(kit.wire_cells),
                    "claims": {form: claim.record()
                               for form, claim in claims.of(kit.name, corner_name, *key).items()}})
                  for key in wires]
        for (job, _), result in zip(writes, stage_of("write", writes, 1)):
            results["write"][(job["layer"], job["width"])] = result

        # proofs at unseen lengths
        items = []
        for key in wires:
            for length in fit.UNSEEN_LENGTHS_UM:
                inputs = {"write": results["write"][key], "fine": results["fine"][key + (length,)],
                          "fit": {"per_unit": results["fit"][key]["per_unit"]}, "field": results["field"][key]}
                items.append((dict(base, kind="prove", layer=key[0], width=key[1], length=length), inputs))
        for (job, _), result in zip(items, stage_of("prove", items)):
            results["prove"][(job["layer"], job["width"], job["length"])] = result

        # the staged files must still be those the proofs read, so a damaged one reruns its writer
        for job, inputs in writes:
            jobs.execute(job, inputs, kit)
        results["published"] = publish_wires(results, kit.name, corner_name)
    return results


# the wires' gate: the reference rows, then the proofs

def reference_verdicts(results, bounds):
    # extract figures per wire
    missed = []
    for layer, width in results["wires"]:
        figures, _ = report.extract_figures(dict(results, wires=[(layer, width)]))
        for row, (figure, bound) in bounds.items():
            if figure not in figures:
                raise WireError(f"no figure {figure} of {report.label(layer, width)} for row {row}")
            if not figures[figure] <= bound:
                missed.append({"wire": report.label(layer, width), "row": row, "figure": figure,
                               "value": figures[figure], "bound": bound})
    return missed


def publish_wires(results, kit_name, corner_name):
    outcome = {"published": [], "missed": [], "left_out": [], "withdrawn": []}
    place = (kit_name, corner_name)
    refused = {}
    for row in results["reference_missed"]:
        refused.setdefault(row["wire"], []).append(row)
    for layer, width in results["wires"]:
        written = results["write"][(layer, width)]
        record = json.loads((jobs.folder(dict(kit=kit_name, corner=corner_name, layer=layer, width=width,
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
            publish.MODELS.withdraw(place, wire)
            outcome["withdrawn"].append(dict(kit=kit_name, corner=corner_name, wire=wire, reason=reason))
            continue
        publish.MODELS.replace(place, wire, [(jobs.ROOT / path, record[path]) for path in chosen])
        outcome["published"] += forms

    # withdraw wires not built
    built = {report.label(layer, width) for layer, width in results["built"]}
    outcome["withdrawn"] += [dict(kit=kit_name, corner=corner_name, wire=wire, reason="not in the built set")
                             for wire in publish.MODELS.reconcile(place, built)]
    return outcome
