import csv

from .. import jobs, tools
from . import enable

LEFT_COLUMNS = ["kit", "corner", "cell", "arc", "reason", "worst", "error", "unit"]


class ReportError(tools.RunError):
    pass


def write(results):
    # one row per table, the disable and enable arcs' own runs, the left-out parts, and the figures of the run
    place = jobs.BUILD / "reports"
    place.mkdir(parents=True, exist_ok=True)
    name = f"{results['kit']}_{results['corner']}"
    rows = []
    for cell, entry in results["cells"].items():
        for arc, written in measured_arcs(entry):
            table = entry["tables"][arc["name"]]
            rows.append({"run": results["run"], "kit": results["kit"], "corner": results["corner"],
                         "netlist": results["netlist"], "cell": cell, "arc": arc["name"], "type": arc["type"],
                         "when": arc.get("when", ""), "written": "yes" if written else "no",
                         "slews": len(table["slews"]), "loads": len(table["loads"]),
                         "between_ratio": f"{table['between_ratio']:.4g}"})
    write_rows(place / f"cells_{name}.csv", list(rows[0]), rows)
    checks = results["disable_checks"]
    write_rows(place / f"cells_disable_{name}.csv", ["run", "cell", "arc", "edge", "where", "ngspice_ps", "table_ps",
                                                     "ratio"],
               [{"run": results["run"], "cell": check["cell"], "arc": check["arc"], "edge": check["edge"],
                 "where": point["where"], "ngspice_ps": f"{point['ngspice_s'] * 1e12:.5g}",
                 "table_ps": f"{point['table_s'] * 1e12:.5g}", "ratio": f"{point['ratio']:.4g}"}
                for check in checks for point in check["points"]])
    enables = enable_points(results)
    write_rows(place / f"cells_enable_{name}.csv", ["run", "cell", "arc", "edge", "preparation", "quantity", "where",
                                                    "ngspice_ps", "table_ps", "ratio"],
               [{"run": results["run"], "cell": point["cell"], "arc": point["arc"], "edge": point["edge"],
                 "preparation": point["preparation"], "quantity": point["quantity"], "where": point["where"],
                 "ngspice_ps": f"{point['ngspice_s'] * 1e12:.5g}", "table_ps": f"{point['table_s'] * 1e12:.5g}",
                 "ratio": f"{point['ratio']:.4g}"} for point in enables])
    left = left_rows(results, enables)
    write_rows(place / f"cells_left_{name}.csv", LEFT_COLUMNS, left)
    values = {"between_points_err_ratio": max(row["between"] for row in between_rows(results))}
    if checks:
        values["disable_arc_err_ratio"] = max(check["ratio"] for check in checks)
    held = [point["ratio"] for point in enables if point["preparation"] == "held"]
    if held:
        values["enable_held_err_ratio"] = max(held)
    notes = [f"table {row['cell']} {row['arc']}: {row['slews']} slews by {row['loads']} loads, worst centre "
             f"{row['between_ratio']} of the between-point target"
             + ("" if row["written"] == "yes" else ", not written") for row in rows]
    notes += [f"enable {check['cell']} {check['arc']} {check['edge']}, {preparation}: worst "
              f"{check[preparation]['ratio']:.3g} of the arcs bound, {check[preparation]['where']}"
              for check in results["enable_checks"] for preparation in enable.PREPARATIONS]
    notes.append(f"published: {results['published']}")
    notes += [f"left out: {row['cell']}{'/' + row['arc'] if row['arc'] else ''}: {row['reason']}"
              + (f"; this run: {row['worst']}, {row['error']} {row['unit']}" if row["arc"] else "") for row in left]
    return values, notes


def write_rows(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def measured_arcs(entry):
    return [(arc, True) for arc in entry["arcs"]] + [(arc, False) for arc in entry.get("left_arcs", [])]


def between_rows(results):
    return [{"between": entry["tables"][arc["name"]]["between_ratio"]} for entry in results["cells"].values()
            for arc, _ in measured_arcs(entry)]


def enable_points(results):
    return [dict(point, cell=check["cell"], arc=check["arc"], edge=check["edge"], preparation=preparation)
            for check in results["enable_checks"] for preparation in enable.PREPARATIONS
            for point in check[preparation]["points"]]


def left_rows(results, enables):
    # each left-out part with its reason; an arc with the worst point of its own runs in this run
    found = []
    for key, reason in sorted(results["left_out"].items()):
        cell, _, arc = key.partition("/")
        row = {"kit": results["kit"], "corner": results["corner"], "cell": cell, "arc": arc, "reason": reason,
               "worst": "", "error": "", "unit": "not run"}
        if arc:
            points = [point for point in enables if point["cell"] == cell and point["arc"] == arc]
            if not points:
                raise ReportError(f"the left-out arc {key} has no run of its own that measures its error")
            worst = max(points, key=lambda point: point["ratio"])
            error = (worst["table_s"] - worst["ngspice_s"]) / worst["ngspice_s"] * 100
            row.update(worst=f"{worst['edge']} {worst['quantity']} from the {worst['preparation']} preparation at "
                             f"{worst['where']}: {worst['table_s'] * 1e12:.4g} ps in the table against "
                             f"{worst['ngspice_s'] * 1e12:.4g} ps ({error:+.1f} %)",
                       error=f"{worst['ratio']:.3g}", unit="times 5 % or 2 ps")
        found.append(row)
    return found
