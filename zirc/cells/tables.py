from .. import tools
from . import bench, interpolate, power, threestate

# between-point target: half of the arcs bound (5 % or 2 ps), because signoff's point between may lie off the
# centre of an interval and its decks differ from these in solver options
BETWEEN_PCT = 2.5
BETWEEN_S = 1e-12
# rounds of added points before a table is given up
MAX_ROUNDS = 4


class TableError(tools.RunError):
    pass


def window(facts, arc, slew, load):
    return bench.stop_time(facts, slew, load, threestate.start(arc)) - threestate.start(arc)


def input_rises(arc, edge):
    rising = edge == "rise"
    if arc["type"] == "combinational":
        return rising if arc["sense"] == "positive_unate" else not rising
    return arc["enable_rises"] if arc["type"] == "three_state_enable" else not arc["enable_rises"]


def grid_points(slews, loads):
    # every grid point, then the centre of every interval of both axes
    points = [(slew, load) for slew in slews for load in loads]
    points += [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    return points


def point_lines(facts, arc, edge, index, slew_s, load_f):
    vdd = facts["vdd"]
    input_node, output = bench.node(arc["pin"]), bench.node(arc["output"])
    rises_in, rises_out = input_rises(arc, edge), edge == "rise"
    full = bench.full_ramp(facts, slew_s)
    start = threestate.start(arc)
    stop = bench.stop_time(facts, slew_s, load_f, start)
    largest = None
    if arc["type"] == "three_state_disable":
        pulled = threestate.PULL_OHM * (load_f + threestate.OWN_CAPACITANCE_F)
        stop += threestate.PULLED_CONSTANTS * pulled
        # the long tail of the pull would otherwise set the steps of the short delay
        largest = (full + threestate.DISABLE_SHARE * pulled) / threestate.DELAY_STEPS
    in_word, out_word = ("rise" if rises_in else "fall"), ("rise" if rises_out else "fall")
    middle = facts["delay_share"] * vdd
    lines = [f"alter @vin[pwl] = {bench.ramp(facts, rises_in, full, start)}", f"alter cload = {load_f:.6e}",
             bench.tran_line(stop, full, largest)]
    low, high = facts["slew_low"] * vdd, facts["slew_high"] * vdd
    # a disabled output's delay ends at its first move, and its transition is that of its pull
    level = middle
    if arc["type"] == "three_state_disable":
        level = threestate.DISABLE_SHARE * vdd if rises_out else (1 - threestate.DISABLE_SHARE) * vdd
    lines += [f"meas tran d{index} trig v({input_node}) val={middle:g} {in_word}=1 "
              f"targ v({output}) val={level:g} {out_word}=1",
              f"meas tran lo{index} when v({output})={low:g} {out_word}=1",
              f"meas tran hi{index} when v({output})={high:g} {out_word}=1"]
    if arc["type"] != "three_state_disable":
        lines.append(f"meas tran f{index} find v({output}) at={stop:.6e}")
        for number, source in enumerate(bench.power_sources(facts)):
            lines += [f"meas tran qa{index}s{number} find v(meter{number}) at={start:.6e}",
                      f"meas tran qb{index}s{number} find v(meter{number}) at={stop:.6e}",
                      f"meas tran a{index}s{number} find i({source}) at={start - bench.START_S / 2:.6e}",
                      f"meas tran b{index}s{number} find i({source}) at={stop:.6e}"]
    lines.append("destroy all")
    return lines


def names(facts, arc, count):
    found = []
    sources = len(bench.power_sources(facts))
    for index in range(count):
        found += [f"d{index}", f"lo{index}", f"hi{index}"]
        if arc["type"] != "three_state_disable":
            found.append(f"f{index}")
            found += [f"{kind}{index}s{number}" for number in range(sources) for kind in ("qa", "qb", "a", "b")]
    return found


def measure(facts, arc, edge, points, work, name):
    # one deck, every point; delays, slews and internal energies in seconds and joules
    lines = []
    for index, (slew, load) in enumerate(points):
        lines += point_lines(facts, arc, edge, index, slew, load)
    side = arc["sides"][edge]
    fixture = threestate.fixture(facts, arc, edge, bench.node(arc["output"]))
    if arc["type"] != "three_state_disable":
        fixture += "\n" + power.meters(facts)
    text = bench.render_tran(facts, f"{arc['type']} {arc['pin']} to {arc['output']} {edge}", arc["pin"],
                             arc["output"], side, fixture, lines)
    found = bench.run(text, work, name, names(facts, arc, len(points)))
    rows = []
    for index, (slew, load) in enumerate(points):
        # a slow input into a light load can give a negative delay, which Liberty allows
        row = {"slew": slew, "load": load, "delay": found[f"d{index}"],
               "transition": abs(found[f"hi{index}"] - found[f"lo{index}"])}
        if arc["type"] != "three_state_disable":
            charges_load = edge == "rise"
            bench.settled(facts, found[f"f{index}"], edge == "rise", f"{name} at point {index}")
            row["energy"] = power.energy(facts, found, index, window(facts, arc, slew, load), load, charges_load)
        rows.append(row)
    return rows


def miss(reference_s, table_s):
    return bench.error_ratio(reference_s, table_s, BETWEEN_PCT, BETWEEN_S)


def assemble(slews, loads, rows, quantity):
    found = {(row["slew"], row["load"]): row[quantity] for row in rows}
    try:
        return [[found[(slew, load)] for load in loads] for slew in slews]
    except KeyError as missing:
        raise TableError(f"no {quantity} measured at {missing}") from None


def between_misses(slews, loads, rows, quantities):
    # each interval whose centre the table misses, with its ratio over the target
    return [item for item in between_ratios(slews, loads, rows, quantities) if item[2] > 1]


def between_ratios(slews, loads, rows, quantities):
    tables = {quantity: assemble(slews, loads, rows, quantity) for quantity in quantities}
    found = []
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew, load = (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2
            row = next((row for row in rows if row["slew"] == slew and row["load"] == load), None)
            if row is None:
                raise TableError(f"no point measured at the centre {slew:.4g} s, {load:.4g} F")
            ratio = max(miss(row[quantity], interpolate.bilinear(slews, loads, tables[quantity], slew, load))
                        for quantity in quantities)
            found.append((i, j, ratio))
    return found


def refined(slews, loads, misses):
    # the middle of every missed interval joins its axis
    new_slews = sorted(set(slews) | {(slews[i] + slews[i + 1]) / 2 for i, _, _ in misses})
    new_loads = sorted(set(loads) | {(loads[j] + loads[j + 1]) / 2 for _, j, _ in misses})
    return new_slews, new_loads
