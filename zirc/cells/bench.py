from pathlib import Path

from .. import decks, tools
from . import netlist as netlists

# Leakage runs at a gmin far below the leakage currents of a cell. The transient decks keep ngspice's own gmin,
# as signoff's do, because it sets the operating point of the nodes that a disabled driver leaves floating.
LEAKAGE_GMIN = 1e-15
# the input starts to move here
START_S = 20e-12
# time allowed after the input ramp: a fixed part and many time constants of a weak driver into the load
SETTLE_S = 300e-12
WEAK_DRIVER_OHM = 10e3
SETTLE_CONSTANTS = 8
# an output must end within this share of the supply of its rail
SETTLED_SHARE = 0.01
# signoff's arcs bound, which the disable and enable arcs' own runs apply: 5 % or 2 ps, whichever is larger
ARCS_PCT = 5.0
ARCS_S = 2e-12


class BenchError(tools.RunError):
    pass


def context(kit, corner_name, cell, netlist_path, liberty_header):
    # the facts of one cell that its decks need, as plain values for the job's inputs
    corner = kit.corner(corner_name)
    supplies = {}
    for name, pg_type in cell.supplies:
        if pg_type in ("primary_power", "nwell"):
            supplies[name] = corner.vdd
        elif pg_type in ("primary_ground", "pwell"):
            supplies[name] = 0.0
        else:
            raise BenchError(f"pg_pin {name} of {cell.name} has pg_type {pg_type!r}")
    text = Path(netlist_path).read_text()
    ports = netlists.ports(text, cell.name)
    known = {pin.name for pin in cell.pins} | set(supplies)
    if set(ports) != known:
        raise BenchError(f"netlist ports of {cell.name} {sorted(ports)} differ from its Liberty pins {sorted(known)}")
    pct = {key: float(value) / 100 for key, value in liberty_header.items() if "_pct_" in key}
    # one delay threshold and one pair of slew thresholds for both edges, slews as measured
    if len(set(pct[key] for key in pct if key.startswith(("input_threshold", "output_threshold")))) != 1:
        raise BenchError("the kit's input and output thresholds differ, which the decks do not support")
    for kind in ("lower", "upper"):
        if pct[f"slew_{kind}_threshold_pct_rise"] != pct[f"slew_{kind}_threshold_pct_fall"]:
            raise BenchError(f"the kit's {kind} slew thresholds of rise and fall differ, which the decks do not support")
    if float(liberty_header["slew_derate_from_library"]) != 1.0:
        raise BenchError("the kit's slew_derate_from_library is not 1, which the decks do not support")
    return {"cell": cell.name, "ports": ports, "supplies": supplies, "vdd": corner.vdd, "temp": corner.temp,
            "models": kit.device_models(corner_name), "netlist": str(netlist_path),
            "delay_share": pct["input_threshold_pct_rise"],
            "slew_low": pct["slew_lower_threshold_pct_rise"], "slew_high": pct["slew_upper_threshold_pct_rise"]}


def error_ratio(reference_s, value_s, share_pct, floor_s):
    # error over the larger of a share of the reference and a floor: above 1 misses
    return abs(value_s - reference_s) / max(share_pct / 100 * abs(reference_s), floor_s)


def arcs_ratio(reference_s, value_s):
    return error_ratio(reference_s, value_s, ARCS_PCT, ARCS_S)


def middle_points(slews, loads):
    # the middle grid point and the centre of the interval after it, where the own runs of a table judge it
    i, j = (len(slews) - 1) // 2, (len(loads) - 1) // 2
    return [("grid point", slews[i], loads[j]),
            ("between points", (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)]


def node(pin):
    return pin.lower()


def supply_lines(facts):
    return "\n".join(f"Vsup_{node(name)} {node(name)} 0 {level:g}" for name, level in facts["supplies"].items())


def power_sources(facts):
    return [f"vsup_{node(name)}" for name, level in facts["supplies"].items() if level > 0]


def source_level(facts, source):
    for name, level in facts["supplies"].items():
        if source == f"vsup_{node(name)}":
            return level
    raise BenchError(f"no supply source {source}")


def side_lines(facts, side):
    return "\n".join(f"Vside_{node(name)} {node(name)} 0 {facts['vdd'] * value:g}" for name, value in side.items())


def ramp(facts, rising, full_s, start_s=START_S):
    low, high = (0.0, facts["vdd"]) if rising else (facts["vdd"], 0.0)
    return f"[ 0 {low:g} {start_s:.6e} {low:g} {start_s + full_s:.6e} {high:g} ]"


def full_ramp(facts, slew_s):
    # a straight ramp from rail to rail whose slew thresholds are slew_s apart
    return slew_s / (facts["slew_high"] - facts["slew_low"])


def stop_time(facts, slew_s, load_f, start_s=START_S):
    return start_s + full_ramp(facts, slew_s) + SETTLE_S + SETTLE_CONSTANTS * WEAK_DRIVER_OHM * load_f


def tran_line(stop_s, full_s, largest_s=None):
    step = max(full_s / 50, 0.5e-12)
    largest = stop_s / 1000 if largest_s is None else min(largest_s, stop_s / 1000)
    # a little past the last measure, which ngspice refuses at the very end
    return f"tran {step:.4e} {stop_s * 1.001:.6e} 0 {max(largest, step):.4e}"


def render_tran(facts, title, input_pin, output_pin, side, fixture, points):
    return decks.render("cell_tran.sp", cell=facts["cell"], title=title, models="\n".join(facts["models"]),
                        netlist=facts["netlist"], temp=f"{facts['temp']:g}", ports=" ".join(node(port) for port in
                                                                                          facts["ports"]),
                        supplies=supply_lines(facts), sides=side_lines(facts, side), input=node(input_pin),
                        output=node(output_pin), fixture=fixture, points="\n".join(points))


def run(text, work, name, names):
    log, _ = decks.run(text, work, name)
    return decks.measures(log, names)


def settled(facts, value, rising, what):
    target = facts["vdd"] if rising else 0.0
    if abs(value - target) > SETTLED_SHARE * facts["vdd"]:
        raise BenchError(f"{what}: the output ends at {value:.4g} V, not at its rail of {target:g} V")
