import contextlib
import csv
import math
import os
import re
from pathlib import Path

from . import claims, extract, field, fit, measure, propagation, prove, reference, tools

# wire label, optional length
WIRE_LABEL = re.compile(r"(?P<wire>\w+?_w\d+(?:\.\d+)?(?:e[+-]\d+)?)(?:_l\d+(?:\.\d+)?(?:e[+-]\d+)?)?")
WIRE_COLUMNS = ("wire", "label", "case")
# tables with per-wire rows
WIRE_TABLES = ("models", "claims", "unseen", "proofs", "step_check", "section_check", "propagation", "validity")


class ReportError(tools.RunError):
    pass


def label(layer, width, length=None):
    text = f"{layer}_w{width:g}"
    return text if length is None else f"{text}_l{length:g}"


def extract_figures(results):
    rows, nodes = [], []
    for layer, width in results["wires"]:
        lengths = list(fit.FIT_LENGTHS_UM)
        found = [results["extract"][(layer, width, length)] for length in lengths]
        unit = fit.per_unit(lengths, [row["r_ohm"] for row in found], [row["c_farad"] for row in found])
        for entry in results["references"][(layer, width)]:
            rows.append(dict(wire=label(layer, width), reference=entry["source"],
                             **reference.compare(unit.r, unit.c, entry["r_per_um"], entry["c_per_um"]),
                             r_end_ohm=unit.r_end, c_end_f=unit.c_end))
        nodes += [(label(layer, width, length), results["extract"][(layer, width, length)])
                  for length in fit.FIT_LENGTHS_UM + fit.UNSEEN_LENGTHS_UM]
    figures = reference.figures(rows)
    # Magic node resistance only
    if all(found.get("r_node_ohm") is not None for _, found in nodes):
        figures["r_node_err_ohm"] = extract.node_error_ohm(nodes)
    elif any(found.get("r_node_ohm") is not None for _, found in nodes):
        raise ReportError("some extractions give a node resistance and some do not")
    return figures, rows


def unseen_rows(results):
    rows = []
    for (layer, width, length), proof in sorted(results["prove"].items()):
        declared = claims.of(results["kit"], results["corner"], layer, width)
        for form in claims.FORMATS:
            claim = declared[form]
            for row in measure.compare_grids(proof["reference_grid"], proof[f"{form}_grid"]):
                rows.append({"wire": label(layer, width, length), "form": form, "point": row[0], "quantity": row[1],
                             "kind": row[2], "error": row[3], "reference_s": row[4], "model_s": row[5],
                             "claimed": claim.holds(length, row[0])})
    return rows


def highfreq_rows(results):
    rows = []
    for layer, width in results["wires"]:
        found = [dict(label=label(layer, width, length), **results["fine"][(layer, width, length)]["highfreq"])
                 for length in fit.FIT_LENGTHS_UM if results["fine"][(layer, width, length)].get("highfreq")]
        if not found:
            raise ReportError(f"no fine deck of {label(layer, width)} is short enough to measure alpha "
                              f"at {field.NETWORK_TOP_HZ / 1e9:g} GHz")
        rows += found
    return rows


STEP_DECKS = ("fine",) + claims.FORMATS


def step_rows(results):
    rows = []
    for layer, width in results["wires"]:
        for length in fit.UNSEEN_LENGTHS_UM:
            checks = {"fine": results["fine"][(layer, width, length)].get("step_check")}
            proof = results["prove"].get((layer, width, length), {})
            checks.update({form: proof.get(f"{form}_step_check") for form in claims.FORMATS})
            for deck in STEP_DECKS:
                rows += check_rows(label(layer, width, length), deck, checks[deck], "step")
    return rows


def section_rows(results):
    return [row for layer, width in results["wires"] for length in fit.UNSEEN_LENGTHS_UM
            for row in check_rows(label(layer, width, length), "fine",
                                  results["fine"][(layer, width, length)].get("section_check"), "section")]


def check_rows(name, deck, check, what):
    if check is None:
        raise ReportError(f"the {deck} deck of {name} has no {what} check")
    return [{"label": name, "deck": deck, "point": point, "quantity": quantity, "kind": kind, "error": error}
            for point, quantity, kind, error in check]


def step_cases(rows):
    return [(f"{row['label']} {row['deck']} {row['point']} {row['quantity']}", row["kind"], row["error"])
            for row in rows]


def step_worst(rows):
    found = []
    for decks, what in ((("fine",), "fine decks"), (claims.FORMATS, "model decks")):
        picked = measure.worst(step_cases(row for row in rows if row["deck"] in decks))
        found += [(what, kind, *picked[kind]) for kind in ("pct", "ps") if kind in picked]
    return found


def step_misses(rows):
    return [row for row in rows if not measure.within(row["kind"], row["error"], measure.STEP_CHECK_SCALE)]


def inductance_figure(fields, point):
    if point not in fields:
        raise ReportError(f"the inductance check point {label(*point)} was not run")
    return abs(fields[point]["inductance_error_pct"])


def not_run(results, built):
    # checks outside a partial run
    point = tuple(results["inductance_point"])
    if point in results["field"] or set(results["wires"]) == set(built):
        return []
    return [f"inductance_check_err_pct, whose point {label(*point)} is not among the wires run"]


def wires_figures(results, built=None):
    figures = {}
    elmore_rows, lowfreq_rows = [], []
    for (layer, width, length), proof in sorted(results["prove"].items()):
        name = label(layer, width, length)
        declared = claims.of(results["kit"], results["corner"], layer, width)
        for form in [form for form in claims.FORMATS if length in declared[form].lengths()]:
            errors = prove.written_errors(proof, form)
            elmore_rows.append((f"{name} {form}", errors["elmore"]))
            lowfreq_rows += [(f"{name} {form} {which}", errors[which]) for which in ("alpha", "beta")]
    figures["elmore_err_pct"] = abs(measure.worst_abs(elmore_rows)[1])
    figures["lowfreq_alpha_beta_err_pct"] = abs(measure.worst_abs(lowfreq_rows)[1])

    if not not_run(results, results["wires"] if built is None else built):
        figures["inductance_check_err_pct"] = inductance_figure(results["field"], tuple(results["inductance_point"]))

    highs = highfreq_rows(results)
    figures["highfreq_alpha_err_pct"] = prove.highfreq_worst(highs)[1]

    steps = step_rows(results)
    figures.update(worst_of_each_kind(step_cases(steps), "grid_step_err", "step-check point"))
    sections = section_rows(results)
    figures.update(worst_of_each_kind(step_cases(sections), "grid_sections_err", "section-check point"))

    studies = study_rows(results)
    figures.update(study_figures(studies))
    rows = unseen_rows(results)
    checked = validity_rows(results, rows)
    figures["spef_validity_err_ratio"] = abs(validity_figure(checked)[1])

    for quantity in ("delay", "slew"):
        figures.update(worst_of_each_kind([(row["wire"], row["kind"], row["error"]) for row in rows
                                           if row["claimed"] and row["quantity"] == quantity],
                                          f"unseen_{quantity}_err", f"claimed unseen {quantity} point"))
    return figures, rows, highs, elmore_rows, lowfreq_rows, steps, sections, studies, checked


def study_rows(results):
    rows = []
    for layer, width in results["wires"]:
        study = results["study"].get((layer, width))
        if study is None:
            raise ReportError(f"{label(layer, width)} has no propagation study")
        range_ = study["validity"]
        rows.append({"wire": label(layer, width), "layer": layer, "width_um": width,
                     "separation_hz": study["separation_hz"], "formula_hz": study["formula_hz"],
                     "formula_err_pct": study["formula_err_pct"], "reactance_hz": study["reactance_hz"],
                     "reactance_from": study["reactance_from"], "z0_ohm": study["z0_ohm"],
                     "least_source_ohm": range_["least_source_ohm"], "least_ramp_s": range_["least_ramp_s"],
                     "flight_s_per_um": range_["flight_s_per_um"],
                     "continuity_pct": study["continuity_pct"], "network_err_pct": study["network_err_pct"],
                     "return_path": study["return_path"]})
    return rows


def figure_name(wire):
    return wire.replace(".", "p")


def study_figures(rows):
    if not rows:
        raise ReportError("no propagation study to report")
    figures = {"fsep_formula_err_pct": abs(measure.worst_abs([(row["wire"], row["formula_err_pct"])
                                                              for row in rows])[1]),
               "study_continuity_err_pct": measure.worst_abs([(row["wire"], row["continuity_pct"])
                                                             for row in rows])[1]}
    for row in rows:
        figures[f"fsep_{figure_name(row['wire'])}_ghz"] = row["separation_hz"] / 1e9
        figures[f"reactance_{figure_name(row['wire'])}_ghz"] = row["reactance_hz"] / 1e9
    return figures


def validity_rows(results, rows):
    # unseen SPEF points against validity
    ranges = {label(layer, width): study["validity"] for (layer, width), study in results["study"].items()}
    checked = []
    for row in [row for row in rows if row["form"] == "spef"]:
        wire, length = row["wire"].rsplit("_l", 1)
        range_ = ranges[wire]
        checked.append({"wire": row["wire"], "point": row["point"], "quantity": row["quantity"], "kind": row["kind"],
                        "error": row["error"], "ratio": measure.bound_ratio(row["kind"], row["error"]),
                        "reference_s": row["reference_s"], "model_s": row["model_s"],
                        "inside": propagation.inside(range_, measure.point(row["point"]), float(length))})
    return checked


def validity_figure(rows):
    inside = [(f"{row['wire']} {row['point']} {row['quantity']}", row["ratio"]) for row in rows if row["inside"]]
    if not inside:
        raise ReportError("no SPEF point lies inside a validity range")
    return measure.worst_abs(inside)


def worst_of_each_kind(rows, prefix, what):
    # both kinds must be judged
    picked = measure.worst(rows)
    for kind in ("pct", "ps"):
        if kind not in picked:
            raise ReportError(f"no {what} is judged in {kind}")
    return {f"{prefix}_{kind}": picked[kind][1] for kind in ("pct", "ps")}


def write_csv(path, rows, columns=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not rows and columns is None:
        raise ReportError(f"nothing to write into {path.name}")
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=columns or list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def print_figures(figures):
    for name in sorted(figures):
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}")


def write_wires_reports(results, kit, corner, built=None):
    run = run_of(results)
    figures, rows, highs, elmore_rows, lowfreq_rows, steps, sections, studies, checked = wires_figures(results, built)
    folder = Path(results["build"]) / "reports"
    prefix = folder / f"{kit}_{corner}"
    models, claim_rows = [], []
    for (layer, width), written in sorted(results["write"].items()):
        fitted = results["fit"][(layer, width)]
        models.append({"wire": label(layer, width), "cell_length_um": fitted["cell_length_um"],
                       "kept": " ".join(sorted(fitted["cell"])), "r1_ohm_um": fitted["cell"]["r1"],
                       "l1_h_um": fitted["cell"]["l1"], "c1_f_um": fitted["cell"]["c1"],
                       "c_end_f": written["model"]["c_end_f"], "r_extracted_ohm_um": fitted["per_unit"]["r"],
                       "c_extracted_f_um": fitted["per_unit"]["c"]})
        for form, claim in claims.of(kit, corner, layer, width).items():
            claim_rows.append({"wire": label(layer, width), "form": form, "claim": claim.text(),
                               "reason": claim.reason})
    published = results["published"]
    tables = {"unseen": (rows, None),
              "proofs": ([{"case": name, "figure": "elmore", "error_pct": value} for name, value in elmore_rows]
                         + [{"case": name, "figure": "lowfreq", "error_pct": value} for name, value in lowfreq_rows]
                         + [{"case": row["label"], "figure": "highfreq_alpha", "error_pct": row["error_pct"]}
                            for row in highs], None),
              "step_check": (steps, None), "section_check": (sections, None), "propagation": (studies, None),
              "validity": (checked, None), "models": (models, None), "claims": (claim_rows, None),
              "missed": (published["missed"], ["kit", "corner", "wire", "form", "misses", "worst", "error", "unit"]),
              "left_out": (published["left_out"],
                           ["kit", "corner", "wire", "form", "reason", "points", "worst", "error", "unit"])}

    notes, merges, built = [], {}, built_of(results)
    with locked(folder):
        # read every table first
        for name, (table, columns) in tables.items():
            columns, table, dropped = merged_table(f"{prefix}_{name}.csv", table, results["wires"], run, columns,
                                                   built)
            merges[name] = (columns, table)
            notes += dropped
        summarised = summary(merges["unseen"][1])

        partial = folder / f".{kit}_{corner}_summary.csv.partial"
        summarised.to_csv(partial, index=False)
        # swap tables in together
        with tools.signals_held():
            for name, (columns, table) in merges.items():
                replace_csv(f"{prefix}_{name}.csv", table, columns)
            os.replace(partial, f"{prefix}_summary.csv")

    # separation plot, this run only
    propagation_plots(results, prefix)
    histograms([row for row in rows if row["claimed"]], prefix)
    notes += held_notes(kit, corner, {name: merges[name][1] for name in WIRE_TABLES})
    return figures, rows, highs, steps, sections, studies, checked, notes


def write_reference_report(results, kit, corner, folder, rows):
    run = run_of(results)
    folder = Path(folder)
    with locked(folder):
        table, notes = merge_csv(folder / f"{kit}_{corner}_reference.csv", rows, results["wires"], run,
                                 built=built_of(results))
    return notes + held_notes(kit, corner, {"reference": table})


def built_of(results):
    # built set, beyond this run
    if not results.get("built"):
        raise ReportError("the results name no built set")
    return {label(layer, width) for layer, width in results["built"]}


def run_of(results):
    run = results.get("run")
    if not isinstance(run, str) or not run.strip():
        raise ReportError(f"the results name no run (run is {run!r})")
    return run


def wire_of(row):
    column = next((name for name in WIRE_COLUMNS if name in row), None)
    if column is None:
        raise ReportError(f"a row with the columns {', '.join(row)} names no wire")
    # a proof case is a label, a form and a figure
    text = row[column].split(" ", 1)[0] if column == "case" else row[column]
    found = WIRE_LABEL.fullmatch(text) if isinstance(text, str) else None
    if found is None:
        raise ReportError(f"no wire can be found in {column} {row[column]!r}")
    return found["wire"]


@contextlib.contextmanager
def locked(folder):
    # one run merges the tables at a time, so that no run writes over rows of another
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / ".tables.lock", "w") as lock:
        tools.lock(lock)
        yield


def read_table(path):
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream, strict=True))
    except (csv.Error, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is garbled: {error}") from error
    if not records or not records[0]:
        raise ReportError(f"{path} has no header")
    header = records[0]
    if len(set(header)) != len(header):
        raise ReportError(f"{path} repeats a column in its header")
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(header):
            raise ReportError(f"{path} record {number} has {len(record)} fields, its header {len(header)}")
    return header, [dict(zip(header, record)) for record in records[1:]]


def merged_table(path, rows, wires, run, columns=None, built=None):
    path = Path(path)
    if not rows and columns is None:
        raise ReportError(f"nothing to write into {path.name}")
    columns = list(columns or rows[0]) + ["run"]
    ran = {label(layer, width) for layer, width in wires}

    # rows of this run
    placed = []
    for row in rows:
        if "run" in row or set(row) != set(columns[:-1]):
            raise ReportError(f"a row of {path.name} has the columns {', '.join(row)}, not {', '.join(columns[:-1])}")
        wire = wire_of(row)
        if wire not in ran:
            raise ReportError(f"a row of {path.name} is of {wire}, which this run did not run")
        placed.append((wire, dict(row, run=run)))

    # rows of the other wires
    notes = []
    if path.exists():
        header, earlier = read_table(path)
        if header == columns:
            kept = [(wire_of(row), row) for row in earlier]
            gone = sorted({wire for wire, _ in kept if built is not None and wire not in built | ran})
            if gone:
                notes.append(f"zirc: {path.name}: the rows of {', '.join(gone)} were dropped, because that wire is "
                             f"not built")
            placed = [(wire, row) for wire, row in kept if wire not in ran and wire not in gone] + placed
        else:
            notes.append(dropped_note(path, header, columns, earlier))
    # a stable sort keeps the order of each wire's rows
    return columns, [row for _, row in sorted(placed, key=lambda pair: pair[0])], notes


def dropped_note(path, header, columns, rows):
    lacks = [name for name in columns if name not in header]
    extra = [name for name in header if name not in columns]
    why = [f"without {', '.join(lacks)}"] if lacks else []
    why += [f"with {', '.join(extra)}"] if extra else []
    why = " and ".join(why) or "with its columns in another order"
    try:
        wires = sorted({wire_of(row) for row in rows})
    except ReportError:
        wires = None
    if not rows:
        what = "it held no rows"
    elif wires is None:
        what = f"its {len(rows)} earlier rows, whose wires its columns do not give, were dropped"
    else:
        what = f"its earlier rows of {', '.join(wires)} were dropped"
    return f"zirc: {path.name} was written by another version of zirc, {why}, so {what}"


def replace_csv(path, rows, columns):
    # a table is swapped in whole, so that an interrupt leaves the earlier one
    path = Path(path)
    partial = path.with_name(f".{path.name}.partial")
    write_csv(partial, rows, columns)
    os.replace(partial, path)
    return path


def merge_csv(path, rows, wires, run, columns=None, built=None):
    columns, table, notes = merged_table(path, rows, wires, run, columns, built)
    replace_csv(path, table, columns)
    return table, notes


def holding(rows):
    return list(dict.fromkeys((wire_of(row), row["run"]) for row in rows))


def held_notes(kit, corner, tables):
    # one line per wire set
    groups = {}
    for name, rows in tables.items():
        groups.setdefault(tuple(holding(rows)), []).append(name)
    if len(groups) == 1 and len(tables) > 1:
        return [f"zirc: report tables of {kit} {corner} hold {by_run(next(iter(groups)))}"]
    return [f"zirc: report table {names[0]} of {kit} {corner} holds {by_run(held)}" if len(names) == 1 else
            f"zirc: report tables {', '.join(names)} of {kit} {corner} hold {by_run(held)}"
            for held, names in groups.items()]


def by_run(held):
    if not held:
        return "no rows"
    runs = {}
    for wire, run in held:
        runs.setdefault(run, []).append(wire)
    return "; ".join(f"{', '.join(wires)} (run {run})" for run, wires in sorted(runs.items()))


def histograms(rows, prefix):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    paths = []
    for wire in sorted({row["wire"].rsplit("_l", 1)[0] for row in rows}):
        figure, axes = pyplot.subplots(2, 2, figsize=(8, 6))
        for axis, (quantity, kind) in zip(axes.flat, [(q, k) for q in ("delay", "slew") for k in ("pct", "ps")]):
            for form in ("subckt", "spef"):
                values = [row["error"] for row in rows if row["wire"].rsplit("_l", 1)[0] == wire
                          and row["form"] == form and row["quantity"] == quantity and row["kind"] == kind]
                if values:
                    axis.hist(values, bins=20, alpha=0.6, label=f"{form} ({len(values)})")
            bound = measure.BOUND_PCT if kind == "pct" else measure.BOUND_S * 1e12
            axis.axvline(bound, color="red", linewidth=1)
            axis.set_xlabel(f"{quantity} error ({'%' if kind == 'pct' else 'ps'})")
            axis.set_ylabel("points")
            axis.legend(fontsize=7)
        figure.suptitle(f"{Path(prefix).name} {wire}: claimed points at unseen lengths against the fine RLC deck")
        figure.tight_layout()
        paths.append(Path(f"{prefix}_{wire}_unseen.png"))
        figure.savefig(paths[-1], dpi=80)
        pyplot.close(figure)
    return paths


def summary(rows):
    import pandas

    # kept rows are text
    if not rows:
        raise ReportError("no unseen rows to summarise")
    table = pandas.DataFrame([dict(row, wire=wire_of(row), error=number(row["error"]), claimed=truth(row["claimed"]))
                              for row in rows])
    keys = ["wire", "form", "quantity", "kind", "run"]
    every = table.groupby(keys)["error"].agg(all_points="count", worst_all="max")
    judged = table[table["claimed"]].groupby(keys)["error"].agg(claimed_points="count", worst_claimed="max")
    found = every.join(judged).reset_index()
    return found[[name for name in found.columns if name != "run"] + ["run"]]


def number(value):
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise ReportError(f"{value!r} is not a number") from error


def truth(value):
    if isinstance(value, bool):
        return value
    if value not in ("True", "False"):
        raise ReportError(f"{value!r} is neither True nor False")
    return value == "True"


def unclaimed_misses(rows):
    return [row for row in rows if not row["claimed"] and not measure.within(row["kind"], row["error"])]


def propagation_plots(results, prefix):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    paths = []
    for (layer, width), study in sorted(results["study"].items()):
        frequencies = [row["frequency_hz"] for row in study["rows"]]
        unit = results["fit"][(layer, width)]["per_unit"]
        asymptote = [math.sqrt(2 * math.pi * frequency * unit["r"] * unit["c"] / 2) * 1e6 for frequency in frequencies]
        figure, axis = pyplot.subplots(figsize=(7, 4.5))
        axis.loglog(frequencies, [row["alpha"] * 1e6 for row in study["rows"]], label="alpha (Np/m)")
        axis.loglog(frequencies, [row["beta"] * 1e6 for row in study["rows"]], label="beta (rad/m)")
        axis.loglog(frequencies, asymptote, linestyle="--", color="grey", label="sqrt(omega R' C' / 2)")
        axis.axvline(study["separation_hz"], color="red", linewidth=1,
                     label=f"beta/alpha = {propagation.SEPARATION_RATIO:g} at {study['separation_hz'] / 1e9:.3g} GHz")
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylabel("alpha, beta per metre")
        axis.legend(fontsize=7)
        axis.set_title(f"{Path(prefix).name} {label(layer, width)}, fine RLC deck on banded study lines, "
                       f"return at the substrate", fontsize=8)
        figure.tight_layout()
        paths.append(Path(f"{prefix}_{label(layer, width)}_propagation.png"))
        figure.savefig(paths[-1], dpi=80)
        pyplot.close(figure)

    # separation frequency against width
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for layer in sorted({layer for layer, _ in results["study"]}):
        widths = sorted(width for name, width in results["study"] if name == layer)
        axis.loglog(widths, [results["study"][(layer, width)]["separation_hz"] for width in widths], marker="o",
                    label=layer)
    axis.set_xlabel("width (um)")
    axis.set_ylabel("separation frequency (Hz)")
    axis.legend(fontsize=8)
    axis.set_title(f"{Path(prefix).name}: beta/alpha = {propagation.SEPARATION_RATIO:g}, return at the substrate",
                   fontsize=8)
    figure.tight_layout()
    paths.append(Path(f"{prefix}_separation.png"))
    figure.savefig(paths[-1], dpi=80)
    pyplot.close(figure)
    return paths
