from . import bench

# input ramp and load of the charge runs
CAP_SLEW_S = 100e-12
CAP_LOAD_F = 5e-15
# ngspice takes no capacitor of zero
NO_LOAD_F = 1e-21


class CapacitanceError(bench.BenchError):
    pass


def point_lines(facts, index, rising, load_f=CAP_LOAD_F):
    full = bench.full_ramp(facts, CAP_SLEW_S)
    stop = bench.stop_time(facts, CAP_SLEW_S, CAP_LOAD_F)
    return [f"alter @vin[pwl] = {bench.ramp(facts, rising, full)}", f"alter cload = {load_f:.6e}",
            bench.tran_line(stop, full),
            f"meas tran q{index} integ i(vin) from={bench.START_S:.6e} to={stop:.6e}", "destroy all"]


def charge_capacitance(facts, found, index, rising):
    # charge that the source gave over the swing; ngspice counts a source's current into its positive node
    swing = facts["vdd"] if rising else -facts["vdd"]
    value = -found[f"q{index}"] / swing
    if not value > 0:
        raise CapacitanceError(f"charge run {index} gives a capacitance of {value:.4g} F")
    return value


def pin(facts, pin_name, output_name, side, work, name):
    # rise and fall capacitance of an input, with its side state and a light load on the output
    lines = point_lines(facts, 0, True) + point_lines(facts, 1, False)
    text = bench.render_tran(facts, f"capacitance of {pin_name}", pin_name, output_name, side, "", lines)
    found = bench.run(text, work, name, ["q0", "q1"])
    return {"rise": charge_capacitance(facts, found, 0, True), "fall": charge_capacitance(facts, found, 1, False)}


def disabled_output(facts, output_name, sides, work, name):
    # an output with its driver off, driven by the ramp itself, once for each side state; the largest is kept
    found = []
    for number, side in enumerate(sides):
        # the ramp drives the output node, so no load is put there
        lines = point_lines(facts, 0, True, NO_LOAD_F) + point_lines(facts, 1, False, NO_LOAD_F)
        text = bench.render_tran(facts, f"capacitance of {output_name} with its driver off", output_name,
                                 output_name, side, "", lines)
        measured = bench.run(text, work, f"{name}{number}", ["q0", "q1"])
        found.append({"rise": charge_capacitance(facts, measured, 0, True),
                      "fall": charge_capacitance(facts, measured, 1, False), "side": side})
    return greatest(found)


def greatest(found):
    if not found:
        raise CapacitanceError("no side state was measured")
    return max(found, key=lambda item: (item["rise"] + item["fall"]) / 2)
