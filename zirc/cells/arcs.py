from . import logic


class ArcError(logic.LogicError):
    pass


def arc_name(arc):
    name = f"{arc['pin']}-{arc['output']}"
    if arc["type"] != "combinational":
        name += "~" + arc["type"].removeprefix("three_state_")
    return name + (f"~{arc['when']}" if arc.get("when") and arc["type"] == "combinational" else "")


def cell_arcs(cell):
    # every arc of the cell with its candidate side states; an arc with several goes to the side probe
    found = []
    names = [pin.name for pin in cell.inputs()]
    for output in cell.outputs():
        function = logic.parse(output.function)
        disabled = logic.parse(output.three_state) if output.three_state else None
        for pin in names:
            others = [name for name in names if name != pin]
            states = logic.sensitising(function, pin, others, disabled)
            if states:
                found.append(combinational(pin, output.name, states))
        if disabled is not None:
            found += three_state(cell, output.name, function, disabled, names)
    if not found:
        raise ArcError(f"cell {cell.name} has no arc")
    return found


def combinational(pin, output, states):
    # candidates by sense; a non-unate pin keeps one arc per sense, each judged at its slowest side state
    arcs = []
    for sense in ("positive", "negative"):
        chosen = [side for side, found in states if found == sense]
        if chosen:
            arcs.append({"type": "combinational", "pin": pin, "output": output, "sense": f"{sense}_unate",
                         "candidates": chosen})
    if len(arcs) == 2:
        for arc in arcs:
            arc["non_unate"] = True
    return arcs


def three_state(cell, output, function, disabled, names):
    # enable and disable arcs of each pin that the three_state condition reads; the data inputs set the edge
    arcs = []
    for pin in sorted(logic.pins_of(disabled)):
        others = [name for name in names if name != pin]
        enable_at = [value for value in (0, 1) if all(not logic.evaluate(disabled, side | {pin: value})
                                                       for side in logic.states(others))]
        if len(enable_at) != 1:
            raise ArcError(f"pin {pin} of {cell.name} does not alone enable {output}")
        enable_rises = enable_at[0] == 1
        sides = {"rise": [], "fall": []}
        for side in logic.states(others):
            level = logic.evaluate(function, side | {pin: enable_at[0]})
            sides["rise" if level else "fall"].append(side)
        arcs.append({"type": "three_state_enable", "pin": pin, "output": output,
                     "sense": "positive_unate" if enable_rises else "negative_unate", "enable_rises": enable_rises,
                     "candidates_by_edge": sides})
        # a disable arc's rise tables are 0 to Z, so the output was driven low before, and its fall tables 1 to Z
        arcs.append({"type": "three_state_disable", "pin": pin, "output": output,
                     "sense": "negative_unate" if enable_rises else "positive_unate", "enable_rises": enable_rises,
                     "candidates_by_edge": {"rise": sides["fall"], "fall": sides["rise"]}})
    return arcs


def flatten(arcs):
    # a non-unate arc of a combinational pin is written as two arcs with their own when
    return [item for arc in arcs for item in (arc if isinstance(arc, list) else [arc])]
