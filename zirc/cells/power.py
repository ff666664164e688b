from .. import decks
from . import bench, logic


# The charge of each supply is integrated in the deck by a capacitor that its current charges, so that it is
# integrated as the load's own charge is. A .meas integ of the current samples misses a 10 fF internal capacitor
# by 2 to 35 % beside loads of 50 to 800 fF.
METER_F = 1e-12


def meters(facts):
    return "\n".join(f"Fmeter{number} meter{number} 0 {source} 1\nCmeter{number} meter{number} 0 {METER_F:g}\n"
                     f".ic v(meter{number})=0" for number, source in enumerate(bench.power_sources(facts)))


def energy(facts, found, index, window_s, load_f, charges_load):
    # energy from the supplies, less their leakage over the window and the load's C V^2 where they charge it
    vdd = facts["vdd"]
    total = 0.0
    for number, source in enumerate(bench.power_sources(facts)):
        level = bench.source_level(facts, source)
        drawn = (found[f"qb{index}s{number}"] - found[f"qa{index}s{number}"]) * METER_F * level
        leakage = -(found[f"a{index}s{number}"] + found[f"b{index}s{number}"]) / 2 * level * window_s
        total += drawn - leakage
    return total - (load_f * vdd * vdd if charges_load else 0.0)


class LeakageError(bench.BenchError):
    pass


def leakage(facts, inputs, work, name):
    # power from every source, supplies and inputs, at each input state
    sources = "\n".join(f"Vlevel_{bench.node(pin)} {bench.node(pin)} 0 0" for pin in inputs)
    states = list(logic.states(inputs))
    lines = []
    for index, state in enumerate(states):
        terms = [f"{level:g}*i({source})" for source, level in
                 ((source, bench.source_level(facts, source)) for source in bench.power_sources(facts))]
        for pin, value in state.items():
            lines.append(f"alter vlevel_{bench.node(pin)} = {facts['vdd'] * value:g}")
            if value:
                terms.append(f"{facts['vdd']:g}*i(vlevel_{bench.node(pin)})")
        lines += ["op", f"let leak{index} = -({' + '.join(terms)})", f"print leak{index}", "destroy all"]
    text = decks.render("cell_leakage.sp", cell=facts["cell"], models="\n".join(facts["models"]),
                        netlist=facts["netlist"], temp=f"{facts['temp']:g}",
                        ports=" ".join(bench.node(port) for port in facts["ports"]),
                        supplies=bench.supply_lines(facts), sources=sources, gmin=f"{bench.LEAKAGE_GMIN:g}",
                        states="\n".join(lines))
    found = bench.run(text, work, name, [f"leak{index}" for index in range(len(states))])
    result = []
    for index, state in enumerate(states):
        value = found[f"leak{index}"]
        if not value > 0:
            raise LeakageError(f"leakage of state {logic.when(state)} is {value:.4g} W")
        result.append({"state": state, "power": value})
    return result
