from .. import decks
from . import bench, interpolate

# A disabled output is pulled to the other rail through this resistor, and its delay ends when it has moved this
# share of the supply. The resistor is far above the drivers' own: the enabled ebufn_4 sits at 1.42 V against
# 10 kohm to ground, short of the 1.62 V that the delay waits for.
PULL_OHM = 100e3
DISABLE_SHARE = 0.1
# the hold of an enabled output before its enable moves
HOLD_FROM_S = 100e-12
HOLD_EDGE_S = 100e-12
HOLD_GAP_S = 200e-12
HOLD_SIEMENS = 0.01
ENABLE_START_S = 2e-9
# the pulled output's slew thresholds lie within two time constants of the pull, with the output's own
# capacitance allowed for
PULLED_CONSTANTS = 2.5
OWN_CAPACITANCE_F = 20e-15


def fixture(facts, arc, edge, output):
    rises = edge == "rise"
    if arc["type"] == "three_state_enable":
        # The output is free at the operating point, then held at the other rail and let go before the enable
        # moves, as signoff's arcs check prepares it. A node that the disabled driver isolates keeps the charge
        # of that history: held from the operating point on instead, ebufn_4 enabled 20 ps later into 0.5 fF.
        rail = 0.0 if rises else facts["vdd"]
        on, off = HOLD_FROM_S, ENABLE_START_S - HOLD_GAP_S
        return (f"Vhold hold 0 PWL(0 0 {on:.6e} 0 {on + HOLD_EDGE_S:.6e} {HOLD_SIEMENS:g} {off - HOLD_EDGE_S:.6e} "
                f"{HOLD_SIEMENS:g} {off:.6e} 0)\n"
                f"Bhold {output} 0 I=V(hold)*(V({output})-{rail:g})")
    if arc["type"] == "three_state_disable":
        rail = facts["vdd"] if rises else 0.0
        return f"Vpull pull 0 {rail:g}\nRpull {output} pull {PULL_OHM:g}"
    return ""


def start(arc):
    return ENABLE_START_S if arc["type"] == "three_state_enable" else bench.START_S


# second run of a disable arc: at the middle grid point and at the centre of the interval after it
ARCS_PCT = 5.0
ARCS_S = 2e-12


def ratio(reference_s, table_s):
    return abs(table_s - reference_s) / max(ARCS_PCT / 100 * abs(reference_s), ARCS_S)


def check_points(slews, loads):
    i, j = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    return [("grid point", slews[i], loads[j]),
            ("between points", (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)]


def second_deck(facts, arc, edge, slew_s, load_f):
    vdd = facts["vdd"]
    rises_out = edge == "rise"
    rises_in = not arc["enable_rises"]
    span = slew_s / (facts["slew_high"] - facts["slew_low"])
    start = 50e-12
    stop = start + span + 400e-12 + PULL_OHM * load_f / 2
    before, after = (0.0, vdd) if rises_in else (vdd, 0.0)
    return decks.render("cell_disable_check.sp", cell=facts["cell"], pin=arc["pin"], edge=edge,
                        models="\n".join(facts["models"]), netlist=facts["netlist"], temp=f"{facts['temp']:g}",
                        ports=" ".join(bench.node(port) for port in facts["ports"]),
                        supplies=bench.supply_lines(facts), sides=bench.side_lines(facts, arc["sides"][edge]),
                        input=bench.node(arc["pin"]), before=f"{before:g}", after=f"{after:g}",
                        start=f"{start:.6e}", end=f"{start + span:.6e}", output=bench.node(arc["output"]),
                        load=f"{load_f:.6e}", rail=f"{vdd if rises_out else 0.0:g}", pull=f"{PULL_OHM:g}",
                        step=f"{min(span / 100, 1e-12):.4e}", stop=f"{stop:.6e}",
                        middle=f"{facts['delay_share'] * vdd:g}", input_edge="rise" if rises_in else "fall",
                        level=f"{(DISABLE_SHARE if rises_out else 1 - DISABLE_SHARE) * vdd:g}",
                        output_edge="rise" if rises_out else "fall")


def second_run(facts, arc, edge, table, work):
    # the table against a deck of its own, at a grid point and between points
    found = []
    for number, (where, slew, load) in enumerate(check_points(table["slews"], table["loads"])):
        reference = bench.run(second_deck(facts, arc, edge, slew, load), work, f"second{number}", ["delay"])["delay"]
        value = interpolate.bilinear(table["slews"], table["loads"], table["delay"], slew, load)
        found.append({"where": f"{where} {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF", "ngspice_s": reference,
                      "table_s": value, "ratio": ratio(reference, value)})
    worst = max(found, key=lambda item: item["ratio"])
    return {"points": found, "ratio": worst["ratio"], "where": worst["where"]}
