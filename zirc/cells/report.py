import csv

from .. import jobs


def write(results):
    # one row per table, the disable arcs' second runs, and the figures of the run
    place = jobs.BUILD / "reports"
    place.mkdir(parents=True, exist_ok=True)
    rows = []
    for cell, entry in results["cells"].items():
        for arc in entry["arcs"]:
            table = entry["tables"][arc["name"]]
            rows.append({"run": results["run"], "kit": results["kit"], "corner": results["corner"],
                         "netlist": results["netlist"], "cell": cell, "arc": arc["name"], "type": arc["type"],
                         "when": arc.get("when", ""), "slews": len(table["slews"]), "loads": len(table["loads"]),
                         "between_ratio": f"{table['between_ratio']:.4g}"})
    path = place / f"cells_{results['kit']}_{results['corner']}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    checks = results["disable_checks"]
    with open(place / f"cells_disable_{results['kit']}_{results['corner']}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["run", "cell", "arc", "edge", "where", "ngspice_ps", "table_ps",
                                                    "ratio"])
        writer.writeheader()
        for check in checks:
            for point in check["points"]:
                writer.writerow({"run": results["run"], "cell": check["cell"], "arc": check["arc"],
                                 "edge": check["edge"], "where": point["where"],
                                 "ngspice_ps": f"{point['ngspice_s'] * 1e12:.5g}",
                                 "table_ps": f"{point['table_s'] * 1e12:.5g}", "ratio": f"{point['ratio']:.4g}"})
    values = {"between_points_err_ratio": max(row["between"] for row in between_rows(results))}
    if checks:
        values["disable_arc_err_ratio"] = max(check["ratio"] for check in checks)
    notes = [f"table {row['cell']} {row['arc']}: {row['slews']} slews by {row['loads']} loads, worst centre "
             f"{row['between_ratio']} of the between-point target" for row in rows]
    notes.append(f"published: {results['published']}")
    notes += [f"left out: {name}: {reason}" for name, reason in results["left_out"].items()]
    return values, notes


def between_rows(results):
    return [{"between": entry["tables"][arc["name"]]["between_ratio"]} for entry in results["cells"].values()
            for arc in entry["arcs"]]
