import hashlib
from pathlib import Path

from .. import config, jobs, publish, tools
from . import arcs as cell_arcs
from . import bench, capacitance, disable, enable, kitlib, liberty, logic, power, tables

# Initial index grids. The load axis reaches past the largest wire and load of the timed paths: met5 10 um at
# 5000 um holds about 0.71 pF with its end capacitance, and a load pin adds a few fF. The slew axis reaches past
# the kit's max_transition of 1.5 ns, to the slews that weak drivers give at the end of those wires.
INITIAL_SLEWS_S = (10e-12, 30e-12, 80e-12, 200e-12, 500e-12, 1.2e-9, 3e-9)
INITIAL_LOADS_F = (0.5e-15, 5e-15, 20e-15, 50e-15, 120e-15, 300e-15, 800e-15)
# Cells and arcs left out of the written library, by kit, each with its measured reason. A cell is named alone and
# is not run; an arc is named as CELL/ARC and is still measured and checked, so that its error is reported.
LEFT_OUT = {"sky130A": {
    "sky130_fd_sc_hd__ebufn_4/TE_B-Z~enable":
        "the enable arc rests on the history of Z, and no one table holds both states within 5 % or 2 ps: at 3000 "
        "ps input slew and 0.5 fF the rise delay is 358.4 ps with Z held at the other rail from the operating point "
        "on and 316.7 ps with Z free at the operating point and held only from 0.15 to 1.8 ns, the brief hold of "
        "signoff's arcs check (13 % apart), because a node that the disabled driver isolates keeps its charge for "
        "microseconds; the tables are those of the held bus"}}
STAGES = {"netlist": "cell netlists", "side": "side states", "table": "cell tables", "pins": "pins and leakage",
          "disable": "disable checks", "enable": "enable checks"}


class CellError(tools.RunError):
    pass


def cell_folder(job):
    base = Path(job["kit"]) / job["corner"] / "cells" / job["netlist"] / job["cell"] / job["kind"]
    if job.get("arc"):
        base = base / job["arc"]
    if job.get("edge"):
        base = base / job["edge"]
    if job.get("round") is not None:
        base = base / f"round{job['round']}"
    return base


def netlist_job(job, inputs, work, kit):
    path = kit.cell_netlist(job["cell"], None if job["netlist"] == "plain" else job["netlist"], work)
    return {"netlist": str(Path(path).relative_to(jobs.ROOT)), "files": [str(Path(path).relative_to(jobs.ROOT))]}


def side_job(job, inputs, work):
    # each candidate side state at the middle of the first grid, both edges; the slowest is kept
    arc, facts = inputs["arc"], inputs["facts"]
    point = [(INITIAL_SLEWS_S[len(INITIAL_SLEWS_S) // 2], INITIAL_LOADS_F[len(INITIAL_LOADS_F) // 2])]
    delays = []
    for number, side in enumerate(arc["candidates"]):
        probe = dict(arc, sides={"rise": side, "fall": side})
        worst = max(tables.measure(facts, probe, edge, point, work, f"side{number}_{edge}")[0]["delay"]
                    for edge in ("rise", "fall"))
        delays.append(worst)
    return {"delays": delays, "chosen": slowest(arc["candidates"], delays)}


def slowest(candidates, delays):
    if len(candidates) != len(delays) or not candidates:
        raise CellError("side states and their delays do not pair up")
    return candidates[max(range(len(delays)), key=lambda index: delays[index])]


def table_job(job, inputs, work):
    return {"rows": tables.measure(inputs["facts"], inputs["arc"], job["edge"], [tuple(point) for point in
                                                                                   inputs["points"]],
                                   work, "table")}


def pins_job(job, inputs, work):
    facts = inputs["facts"]
    found = {"inputs": {}, "outputs": {}}
    for pin, (output, side) in sorted(inputs["charge_sides"].items()):
        found["inputs"][pin] = capacitance.pin(facts, pin, output, side, work, f"capacitance_{pin}")
    for output, sides in sorted(inputs["disabled_sides"].items()):
        found["outputs"][output] = capacitance.disabled_output(facts, output, sides, work, f"capacitance_{output}")
    found["leakage"] = power.leakage(facts, inputs["inputs"], work, "leakage")
    return found


def disable_job(job, inputs, work):
    return disable.second_run(inputs["facts"], inputs["arc"], job["edge"], inputs["table"], work)


def enable_job(job, inputs, work):
    return enable.second_run(inputs["facts"], inputs["arc"], job["edge"], inputs["table"], work)


for name, function, takes_kit in (("cell_netlist", netlist_job, True), ("cell_side", side_job, False),
                                  ("cell_table", table_job, False), ("cell_pins", pins_job, False),
                                  ("cell_disable", disable_job, False), ("cell_enable", enable_job, False)):
    jobs.register(name, function, cell_folder, takes_kit)


# configuration

def configuration(path):
    # the [library] of the cells configuration with its includes: the cells and the netlist that signoff simulates
    library = {}
    for source, table in config.tables(path):
        for key, value in table.get("library", {}).items():
            if key in library and library[key] != value:
                raise jobs.UsageError(f"{source.name} gives [library] {key} a second time")
            library[key] = value
    return library


def library_choice(kit):
    library = configuration(jobs.ROOT / kit.cells_config)
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise jobs.UsageError(f"{kit.cells_config} with its includes lists no [library] cells")
    parasitics = library.get("parasitics")
    if parasitics not in (None, "c"):
        raise jobs.UsageError(f"{kit.cells_config} gives parasitics {parasitics!r}; zirc reads the plain kit "
                              f"netlist or \"c\"")
    return cells, "plain" if parasitics is None else parasitics


def files_hash(paths):
    digest = hashlib.sha256()
    for path in paths:
        if not Path(path).is_file():
            raise tools.SetupError(f"kit file missing: {path}")
        digest.update(str(path).encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def chosen_arcs(cell, sides):
    # arcs with their side state per edge and the when that says which
    found = []
    for number, arc in enumerate(cell_arcs.flatten(cell_arcs.cell_arcs(cell))):
        arc = dict(arc)
        if arc["type"] == "combinational":
            side = sides.get(number) if len(arc["candidates"]) > 1 else arc["candidates"][0]
            arc["sides"] = {"rise": side, "fall": side}
            arc["when"] = logic.when(side)
        else:
            by_edge = arc["candidates_by_edge"]
            if any(len(by_edge[edge]) != 1 for edge in by_edge):
                raise CellError(f"{cell.name} {arc['pin']}: a three-state arc with several side states per edge")
            arc["sides"] = {edge: by_edge[edge][0] for edge in by_edge}
            arc["when"] = ""
        arc["name"] = cell_arcs.arc_name(arc)
        found.append(arc)
    return found


def run(kit, corner_name, workers=None):
    workers = workers or jobs.default_workers()
    corner = kit.corner(corner_name)
    cell_names, netlist_name = library_choice(kit)
    left_out = LEFT_OUT.get(kit.name, {})
    written = [name for name in cell_names if name not in left_out]
    left_arcs = {key for key in left_out if "/" in key}
    header, cells = kitlib.read(kit.liberty(corner_name), written)
    kit_files = files_hash(kit.cell_files(corner_name))
    jobs.tool_versions(kit)
    runs = jobs.BUILD / "runs" / kit.name / corner_name / "cells"
    jobs.writable([runs, publish.LIBERTY.staging(kit.name, corner_name), publish.LIBERTY.place(kit.name),
                   jobs.BUILD / "reports"])
    base = {"kit": kit.name, "corner": corner_name, "netlist": netlist_name}
    results = {"kit": kit.name, "corner": corner_name, "netlist": netlist_name, "run": jobs.run_label(),
               "cells": {}, "header": header}

    def stage(name, items):
        return jobs.run_stage(STAGES[name], items, workers, kit)

    with jobs.locked():
        publish.LIBERTY.repair(kit.name)

        # netlists and facts
        items = [(dict(base, kind="cell_netlist", cell=name), {"kit_files": kit_files}) for name in written]
        facts = {}
        for (job, _), result in zip(items, stage("netlist", items)):
            path = jobs.ROOT / result["netlist"]
            facts[job["cell"]] = dict(bench.context(kit, corner_name, cells[job["cell"]], path, header),
                                      netlist_hash=jobs.file_hash(path), kit_files=kit_files)

        # side states of arcs with several
        items, owners = [], []
        for name in written:
            for number, arc in enumerate(cell_arcs.flatten(cell_arcs.cell_arcs(cells[name]))):
                if arc["type"] == "combinational" and len(arc["candidates"]) > 1:
                    items.append((dict(base, kind="cell_side", cell=name, arc=f"{number}-{arc['pin']}"),
                                  {"facts": facts[name], "arc": arc}))
                    owners.append((name, number))
        sides = {}
        for (name, number), result in zip(owners, stage("side", items)):
            sides.setdefault(name, {})[number] = result["chosen"]
        arcs = {name: chosen_arcs(cells[name], sides.get(name, {})) for name in written}

        # tables, with points added until every interval holds between its points
        grids = {(name, arc["name"]): (list(INITIAL_SLEWS_S), list(INITIAL_LOADS_F)) for name in written
                 for arc in arcs[name]}
        rows = {(name, arc["name"], edge): [] for name in written for arc in arcs[name] for edge in ("rise", "fall")}
        open_arcs, between = dict.fromkeys(grids), {}
        for round_number in range(tables.MAX_ROUNDS + 1):
            items = []
            for name in written:
                for arc in arcs[name]:
                    if (name, arc["name"]) not in open_arcs:
                        continue
                    slews, loads = grids[(name, arc["name"])]
                    for edge in ("rise", "fall"):
                        done = {(row["slew"], row["load"]) for row in rows[(name, arc["name"], edge)]}
                        points = [point for point in tables.grid_points(slews, loads) if point not in done]
                        items.append((dict(base, kind="cell_table", cell=name, arc=arc["name"], edge=edge,
                                           round=round_number),
                                      {"facts": facts[name], "arc": arc, "points": points}))
            for (job, _), result in zip(items, stage("table", items)):
                rows[(job["cell"], job["arc"], job["edge"])] += [dict(row) for row in result["rows"]]
            for key in list(open_arcs):
                name, arc_name = key
                slews, loads = grids[key]
                ratios = [item for edge in ("rise", "fall")
                          for item in tables.between_ratios(slews, loads, rows[(name, arc_name, edge)],
                                                            ["delay", "transition"])]
                misses = [item for item in ratios if item[2] > 1]
                between[key] = max(item[2] for item in ratios)
                if not misses:
                    del open_arcs[key]
                elif round_number == tables.MAX_ROUNDS:
                    worst = max(misses, key=lambda miss: miss[2])
                    raise CellError(f"{name} {arc_name}: after {tables.MAX_ROUNDS} rounds of added points an "
                                    f"interval still misses its centre by {worst[2]:.2f} times the target")
                else:
                    grids[key] = tables.refined(slews, loads, misses)
            if not open_arcs:
                break

        # pins and leakage
        items = []
        for name in written:
            charge_sides, disabled_sides = {}, {}
            for arc in arcs[name]:
                charge_sides.setdefault(arc["pin"], (arc["output"], arc["sides"]["fall"]))
            for output in cells[name].outputs():
                if output.three_state:
                    condition = logic.parse(output.three_state)
                    disabled_sides[output.name] = [state for state in logic.states([pin.name for pin in
                                                                                     cells[name].inputs()])
                                                   if logic.evaluate(condition, state)]
            items.append((dict(base, kind="cell_pins", cell=name),
                          {"facts": facts[name], "charge_sides": charge_sides, "disabled_sides": disabled_sides,
                           "inputs": [pin.name for pin in cells[name].inputs()]}))
        pins = {job["cell"]: result for (job, _), result in zip(items, stage("pins", items))}

        def three_state_checks(arc_type, kind, quantities):
            # each arc of the type against decks of its own, both edges, with the tables that they judge
            items = []
            for name in written:
                for arc in arcs[name]:
                    if arc["type"] != arc_type:
                        continue
                    slews, loads = grids[(name, arc["name"])]
                    for edge in ("rise", "fall"):
                        table = {"slews": slews, "loads": loads}
                        for quantity in quantities:
                            table[quantity] = tables.assemble(slews, loads, rows[(name, arc["name"], edge)],
                                                              quantity)
                        items.append((dict(base, kind=f"cell_{kind}", cell=name, arc=arc["name"], edge=edge),
                                      {"facts": facts[name], "arc": arc, "table": table}))
            return [dict(result, cell=job["cell"], arc=job["arc"], edge=job["edge"])
                    for (job, _), result in zip(items, stage(kind, items))]

        # the disable arcs against a second run, and the enable arcs from a held bus and from signoff's brief hold
        checks = three_state_checks("three_state_disable", "disable", ("delay",))
        enable_checks = three_state_checks("three_state_enable", "enable", enable.QUANTITIES)

        # the library; a left-out arc keeps its tables for the report and is not written
        unknown = left_arcs - {f"{name}/{arc['name']}" for name in written for arc in arcs[name]}
        if unknown:
            raise CellError(f"LEFT_OUT names arcs that the run does not measure: {', '.join(sorted(unknown))}")
        for name in written:
            results["cells"][name] = {"area": kit.cell_area(name), "cell": cells[name],
                                      "arcs": [arc for arc in arcs[name] if f"{name}/{arc['name']}" not in left_arcs],
                                      "left_arcs": [arc for arc in arcs[name] if f"{name}/{arc['name']}" in left_arcs],
                                      "pins": pins[name],
                                      "tables": {arc["name"]: {"slews": grids[(name, arc["name"])][0],
                                                               "loads": grids[(name, arc["name"])][1],
                                                               "between_ratio": between[(name, arc["name"])],
                                                               "rows": {edge: rows[(name, arc["name"], edge)]
                                                                        for edge in ("rise", "fall")}}
                                                 for arc in arcs[name]}}
        results["disable_checks"] = checks
        results["enable_checks"] = enable_checks
        results["left_out"] = left_out
        results["published"] = publish_liberty(results, kit, corner)
    return results


def library_name(kit, corner):
    return f"zirc_{kit.liberty_prefix.rstrip('_')}_{corner.liberty}"


def written_checks(results):
    # the disable and enable checks of the arcs that the library writes, one entry for each preparation
    written = {(name, arc["name"]) for name, entry in results["cells"].items() for arc in entry["arcs"]}
    found = [dict(check, what="its second run") for check in results["disable_checks"]]
    found += [dict(check[preparation], cell=check["cell"], arc=check["arc"], edge=check["edge"],
                   what=f"its run from the {preparation} preparation")
              for check in results["enable_checks"] for preparation in enable.PREPARATIONS]
    return [check for check in found if (check["cell"], check["arc"]) in written]


def publish_liberty(results, kit, corner):
    # the characteriser's own gate: every run succeeded, every table held between its points, the disable and
    # enable arcs that it writes agree with their own runs, and the left-out cells and arcs are not written
    missed = [check for check in written_checks(results) if check["ratio"] > 1]
    if missed:
        worst = max(missed, key=lambda check: check["ratio"])
        raise CellError(f"the arc {worst['cell']} {worst['arc']} {worst['edge']} misses {worst['what']} by "
                        f"{worst['ratio']:.2f} times the arcs bound at {worst['where']}")
    name = library_name(kit, corner)
    staged = publish.LIBERTY.staging(kit.name, corner.name, f"{name}.lib")
    staged.parent.mkdir(parents=True, exist_ok=True)
    tools.write_whole(staged, liberty.library(name, results, corner))
    publish.LIBERTY.replace((kit.name,), corner.name, [(staged, jobs.file_hash(staged))])
    return str(publish.LIBERTY.place(kit.name, corner.name, staged.name).relative_to(jobs.ROOT))
