from .. import decks
from . import bench, interpolate

# The bus that another driver holds: Z at the other rail from the operating point on. The brief hold: Z free at
# the operating point and held only from 0.15 to 1.8 ns, as signoff's arcs check prepares an enabled output.
PREPARATIONS = ("held", "brief")
HOLD_OHM = 100.0
START_S = 2e-9
BRIEF_FROM_S = 0.15e-9
LET_GO_S = START_S - 200e-12
CONTROL_EDGE_S = 10e-12
# time allowed after the input ramp: a fixed part and many time constants of a weak driver into the load
SETTLE_S = 500e-12
SETTLE_OHM = 80e3
QUANTITIES = ("delay", "transition")


def check_points(slews, loads):
    # the corners of the lightest load, where the state that the disabled driver keeps weighs most, then the middle
    return [("lightest load, least slew", slews[0], loads[0]),
            ("lightest load, greatest slew", slews[-1], loads[0])] + bench.middle_points(slews, loads)


def control(preparation):
    # the switch closes and opens where its control crosses half of its swing
    half = CONTROL_EDGE_S / 2
    let_go = f"{LET_GO_S - half:.6e} 1 {LET_GO_S + half:.6e} 0"
    if preparation == "held":
        return f"0 1 {let_go}"
    if preparation == "brief":
        return f"0 0 {BRIEF_FROM_S - half:.6e} 0 {BRIEF_FROM_S + half:.6e} 1 {let_go}"
    raise ValueError(f"no preparation {preparation!r}")


def second_deck(facts, arc, edge, preparation, slew_s, load_f):
    vdd = facts["vdd"]
    rises_out = edge == "rise"
    rises_in = arc["enable_rises"]
    span = slew_s / (facts["slew_high"] - facts["slew_low"])
    stop = START_S + span + SETTLE_S + SETTLE_OHM * load_f
    before, after = (0.0, vdd) if rises_in else (vdd, 0.0)
    return decks.render("cell_enable_check.sp", cell=facts["cell"], pin=arc["pin"], edge=edge,
                        preparation=preparation, models="\n".join(facts["models"]), netlist=facts["netlist"],
                        temp=f"{facts['temp']:g}", ports=" ".join(bench.node(port) for port in facts["ports"]),
                        supplies=bench.supply_lines(facts), sides=bench.side_lines(facts, arc["sides"][edge]),
                        input=bench.node(arc["pin"]), before=f"{before:g}", after=f"{after:g}",
                        start=f"{START_S:.6e}", end=f"{START_S + span:.6e}", output=bench.node(arc["output"]),
                        load=f"{load_f:.6e}", rail=f"{0.0 if rises_out else vdd:g}", hold=f"{HOLD_OHM:g}",
                        control=control(preparation), step=f"{min(span / 100, 1e-12):.4e}", stop=f"{stop:.6e}",
                        middle=f"{facts['delay_share'] * vdd:g}", input_edge="rise" if rises_in else "fall",
                        output_edge="rise" if rises_out else "fall", low=f"{facts['slew_low'] * vdd:g}",
                        high=f"{facts['slew_high'] * vdd:g}")


def second_run(facts, arc, edge, table, work):
    # the tables against decks of their own, from each preparation of Z
    found = {}
    for preparation in PREPARATIONS:
        points = []
        for number, (where, slew, load) in enumerate(check_points(table["slews"], table["loads"])):
            measured = bench.run(second_deck(facts, arc, edge, preparation, slew, load), work,
                                 f"{preparation}{number}", ["delay", "low", "high"])
            references = {"delay": measured["delay"], "transition": abs(measured["high"] - measured["low"])}
            for quantity in QUANTITIES:
                value = interpolate.bilinear(table["slews"], table["loads"], table[quantity], slew, load)
                points.append({"where": f"{where} {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF",
                               "quantity": quantity, "ngspice_s": references[quantity], "table_s": value,
                               "ratio": bench.arcs_ratio(references[quantity], value)})
        worst = max(points, key=lambda item: item["ratio"])
        found[preparation] = {"points": points, "ratio": worst["ratio"],
                              "where": f"{worst['quantity']} at {worst['where']}"}
    return found
