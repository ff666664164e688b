from .. import decks
from . import bench, interpolate, threestate

def second_deck(facts, arc, edge, slew_s, load_f):
    vdd = facts["vdd"]
    rises_out = edge == "rise"
    rises_in = not arc["enable_rises"]
    span = slew_s / (facts["slew_high"] - facts["slew_low"])
    start = 50e-12
    stop = start + span + 400e-12 + threestate.PULL_OHM * load_f / 2
    before, after = (0.0, vdd) if rises_in else (vdd, 0.0)
    return decks.render("cell_disable_check.sp", cell=facts["cell"], pin=arc["pin"], edge=edge,
                        models="\n".join(facts["models"]), netlist=facts["netlist"], temp=f"{facts['temp']:g}",
                        ports=" ".join(bench.node(port) for port in facts["ports"]),
                        supplies=bench.supply_lines(facts), sides=bench.side_lines(facts, arc["sides"][edge]),
                        input=bench.node(arc["pin"]), before=f"{before:g}", after=f"{after:g}",
                        start=f"{start:.6e}", end=f"{start + span:.6e}", output=bench.node(arc["output"]),
                        load=f"{load_f:.6e}", rail=f"{vdd if rises_out else 0.0:g}", pull=f"{threestate.PULL_OHM:g}",
                        step=f"{min(span / 100, 1e-12):.4e}", stop=f"{stop:.6e}",
                        middle=f"{facts['delay_share'] * vdd:g}", input_edge="rise" if rises_in else "fall",
                        level=f"{(threestate.DISABLE_SHARE if rises_out else 1 - threestate.DISABLE_SHARE) * vdd:g}",
                        output_edge="rise" if rises_out else "fall")


def second_run(facts, arc, edge, table, work):
    # the table against a deck of its own, at a grid point and between points
    found = []
    for number, (where, slew, load) in enumerate(bench.middle_points(table["slews"], table["loads"])):
        reference = bench.run(second_deck(facts, arc, edge, slew, load), work, f"second{number}", ["delay"])["delay"]
        value = interpolate.bilinear(table["slews"], table["loads"], table["delay"], slew, load)
        found.append({"where": f"{where} {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF", "ngspice_s": reference,
                      "table_s": value, "ratio": bench.arcs_ratio(reference, value)})
    worst = max(found, key=lambda item: item["ratio"])
    return {"points": found, "ratio": worst["ratio"], "where": worst["where"]}
