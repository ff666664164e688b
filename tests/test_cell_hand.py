import math

import pytest

from zirc import decks
from zirc.cells import capacitance, disable, enable, power, run, tables, threestate

VDD = 1.8
C_PIN = 5e-15
R_LEAK = 1e9
C_INT = 10e-15
R_UP, R_DOWN = 1e3, 2e3
# Made-up cells of linear elements. The switched cells pull X to VPWR through R_UP while A is above half the
# supply and to VGND through R_DOWN below it, with C_INT inside and a steady 10 Mohm leak between the rails.
CELLS = f"""* zirc test cells of linear elements and switches
.subckt hand_pin A Y VGND VPWR
C1 A VGND {C_PIN:g}
R1 Y VGND 1meg
.ends

.subckt hand_leak A B Y VGND VPWR
R1 VPWR VGND {R_LEAK:g}
R2 Y VGND 1meg
.ends

.subckt hand_leak_by_state A B Y VGND VPWR
R1 VPWR VGND {R_LEAK:g}
G1 VPWR VGND A VGND {1 / R_LEAK:g}
R2 B VGND {2 * R_LEAK:g}
R3 Y VGND 1meg
.ends

.subckt hand_switch A X VGND VPWR
.model hand_up sw vt={VDD / 2:g} vh=0 ron={R_UP:g} roff=1e12
.model hand_down sw vt={VDD / 2:g} vh=0 ron={R_DOWN:g} roff=1e12
S1 VPWR X A VGND hand_up
S2 X VGND VPWR A hand_down
C1 X VGND {C_INT:g}
R1 VPWR VGND 10meg
.ends

.subckt hand_tri A EN_B Z VGND VPWR
B1 VPWR Z I=(V(A) > {VDD / 2:g} ? 1 : 0)*(V(EN_B) < {VDD / 2:g} ? 1 : 0)*(V(VPWR)-V(Z))/{R_UP:g}
B2 Z VGND I=(V(A) < {VDD / 2:g} ? 1 : 0)*(V(EN_B) < {VDD / 2:g} ? 1 : 0)*(V(Z)-V(VGND))/{R_DOWN:g}
C1 Z VGND {C_INT:g}
.ends

.subckt hand_memory A EN_B Z VGND VPWR
R1 M Z 1meg
R2 M VPWR 1meg
C1 M VGND 1p
B1 VPWR Z I=V(M)/{VDD:g}*(V(A) > {VDD / 2:g} ? 1 : 0)*(V(EN_B) < {VDD / 2:g} ? 1 : 0)*(V(VPWR)-V(Z))/{R_UP:g}
B2 Z VGND I=(V(A) < {VDD / 2:g} ? 1 : 0)*(V(EN_B) < {VDD / 2:g} ? 1 : 0)*(V(Z)-V(VGND))/{R_DOWN:g}
C2 Z VGND {C_INT:g}
.ends

.subckt hand_stuck A EN_B Z VGND VPWR
R1 Z VGND 1
.ends

.subckt hand_smooth A X VGND VPWR
B1 VPWR X I=max(V(A)-{VDD / 2:g}, 0)/{VDD / 2:g}*(V(VPWR)-V(X))/{R_UP:g}
B2 X VGND I=max({VDD / 2:g}-V(A), 0)/{VDD / 2:g}*(V(X)-V(VGND))/{R_DOWN:g}
C1 X VGND {C_INT:g}
R1 VPWR VGND 10meg
.ends
"""
# hand_tri with a memory: the node M sits between VPWR and Z through 1 Mohm each with 1 pF, so that it keeps its
# charge for microseconds, and the pull-up's strength follows V(M). Z held low from the operating point on leaves M
# at half the supply and the pull-up at twice R_UP; Z free at the operating point floats to the supply with M.
ARC = {"type": "combinational", "pin": "A", "output": "X", "sense": "positive_unate",
       "sides": {"rise": {}, "fall": {}}}
# the side probe's point and the last point of the initial grid
MIDDLE = (run.INITIAL_SLEWS_S[len(run.INITIAL_SLEWS_S) // 2], run.INITIAL_LOADS_F[len(run.INITIAL_LOADS_F) // 2])
LAST = (run.INITIAL_SLEWS_S[-1], run.INITIAL_LOADS_F[-1])


def facts(tmp_path, cell, ports):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    return {"cell": cell, "ports": ports, "supplies": {"VGND": 0.0, "VPWR": VDD}, "vdd": VDD, "temp": 25.0,
            "models": [], "netlist": str(netlist), "delay_share": 0.5, "slew_low": 0.2, "slew_high": 0.8}


def point(tmp_path, cell, edge, where):
    found = tables.measure(facts(tmp_path, cell, ["A", "X", "VGND", "VPWR"]), ARC, edge, [where], tmp_path, edge)
    return found[0]


def test_pin_capacitance_of_a_capacitor(tmp_path):
    found = capacitance.pin(facts(tmp_path, "hand_pin", ["A", "Y", "VGND", "VPWR"]), "A", "Y", {}, tmp_path, "pin")
    assert found["rise"] == pytest.approx(C_PIN, rel=0.01, abs=0)
    assert found["fall"] == pytest.approx(C_PIN, rel=0.01, abs=0)


def test_leakage_of_a_resistor_in_every_state(tmp_path):
    found = power.leakage(facts(tmp_path, "hand_leak", ["A", "B", "Y", "VGND", "VPWR"]), ["A", "B"], tmp_path,
                          "leakage")
    assert [item["state"] for item in found] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0},
                                                 {"A": 1, "B": 1}]
    for item in found:
        assert item["power"] == pytest.approx(VDD ** 2 / R_LEAK, rel=0.01, abs=0)


def test_leakage_follows_its_state_from_the_supply_and_the_input(tmp_path):
    # A high draws as much again from VPWR; B high feeds half as much into its input resistor
    found = power.leakage(facts(tmp_path, "hand_leak_by_state", ["A", "B", "Y", "VGND", "VPWR"]), ["A", "B"],
                          tmp_path, "leakage")
    unit = VDD ** 2 / R_LEAK
    assert [item["power"] for item in found] == pytest.approx([unit, 1.5 * unit, 2 * unit, 2.5 * unit], rel=0.01, abs=0)


@pytest.mark.parametrize("cell", ["hand_switch", "hand_smooth"])
def test_fall_energy_is_near_zero(tmp_path, cell):
    assert abs(point(tmp_path, cell, "fall", MIDDLE)["energy"]) < 0.1 * C_INT * VDD ** 2


@pytest.mark.parametrize("cell, where", [
    ("hand_switch", MIDDLE),
    ("hand_switch", LAST),
    ("hand_smooth", MIDDLE),
    ("hand_smooth", LAST),
], ids=["switch-middle", "switch-last", "smooth-middle", "smooth-last"])
def test_rise_energy_is_the_internal_capacitance_charged(tmp_path, cell, where):
    assert point(tmp_path, cell, "rise", where)["energy"] == pytest.approx(C_INT * VDD ** 2, rel=0.02, abs=0)


@pytest.mark.parametrize("edge, resistance", [("rise", R_UP), ("fall", R_DOWN)])
def test_delay_and_transition_of_a_switched_rc(tmp_path, edge, resistance):
    # the switch turns at the input's half swing, so the output is a plain RC step from there
    found = point(tmp_path, "hand_switch", edge, MIDDLE)
    time_constant = resistance * (C_INT + MIDDLE[1])
    assert found["delay"] == pytest.approx(time_constant * math.log(2), rel=0.03, abs=0)
    assert found["transition"] == pytest.approx(time_constant * math.log(4), rel=0.03, abs=0)


DISABLE = {"type": "three_state_disable", "pin": "EN_B", "output": "Z", "sense": "positive_unate",
           "enable_rises": False, "sides": {"rise": {"A": 0}, "fall": {"A": 1}}}
TRI_PORTS = ["A", "EN_B", "Z", "VGND", "VPWR"]


def disable_by_hand(edge, load):
    # the driver lets go at the enable's half swing; Z then moves from where the driver held it against the pull
    driver = R_DOWN if edge == "rise" else R_UP
    held = VDD * driver / (driver + threestate.PULL_OHM)
    constant = threestate.PULL_OHM * (load + C_INT)
    return constant * math.log((VDD - held) / ((1 - threestate.DISABLE_SHARE) * VDD))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_disable_delay_of_a_switched_driver_by_hand(tmp_path, edge):
    where = (200e-12, 50e-15)
    found = tables.measure(facts(tmp_path, "hand_tri", TRI_PORTS), DISABLE, edge, [where], tmp_path, edge)
    assert found[0]["delay"] == pytest.approx(disable_by_hand(edge, where[1]), rel=0.01, abs=0)
    # the pulled output's 20 % to 80 % time is ln 4 time constants
    assert found[0]["transition"] == pytest.approx(threestate.PULL_OHM * (where[1] + C_INT) * math.log(4),
                                                   rel=0.02, abs=0)


def test_the_second_run_of_a_disable_arc_agrees_with_its_table(tmp_path):
    slews, loads = [50e-12, 200e-12, 500e-12], [5e-15, 50e-15, 200e-15]
    made = facts(tmp_path, "hand_tri", TRI_PORTS)
    rows = tables.measure(made, DISABLE, "rise", [(slew, load) for slew in slews for load in loads], tmp_path,
                          "table")
    table = {"slews": slews, "loads": loads, "delay": tables.assemble(slews, loads, rows, "delay")}
    found = disable.second_run(made, DISABLE, "rise", table, tmp_path)
    assert [point["where"].split()[0] for point in found["points"]] == ["grid", "between"]
    assert found["points"][0]["ngspice_s"] == pytest.approx(disable_by_hand("rise", 50e-15), rel=0.01, abs=0)
    assert found["ratio"] < 0.1


def test_the_second_run_fails_where_the_output_never_moves(tmp_path):
    made = facts(tmp_path, "hand_stuck", TRI_PORTS)
    table = {"slews": [50e-12, 200e-12], "loads": [5e-15, 50e-15], "delay": [[1e-10, 2e-10], [1e-10, 2e-10]]}
    with pytest.raises(decks.DeckError):
        disable.second_run(made, DISABLE, "rise", table, tmp_path)


ENABLE = {"type": "three_state_enable", "pin": "EN_B", "output": "Z", "sense": "negative_unate",
          "enable_rises": False, "sides": {"rise": {"A": 1}, "fall": {"A": 0}}}
ENABLE_SLEWS, ENABLE_LOADS = [50e-12, 200e-12, 500e-12], [5e-15, 50e-15, 200e-15]


def enable_table(made, edge, tmp_path):
    rows = tables.measure(made, ENABLE, edge, [(slew, load) for slew in ENABLE_SLEWS for load in ENABLE_LOADS],
                          tmp_path, f"table_{edge}")
    table = {"slews": ENABLE_SLEWS, "loads": ENABLE_LOADS}
    for quantity in enable.QUANTITIES:
        table[quantity] = tables.assemble(ENABLE_SLEWS, ENABLE_LOADS, rows, quantity)
    return table


def test_the_enable_table_starts_from_a_bus_held_from_the_operating_point(tmp_path):
    # M at half the supply: the pull-up is twice R_UP, an RC step from the enable's half swing
    made = facts(tmp_path, "hand_memory", TRI_PORTS)
    found = tables.measure(made, ENABLE, "rise", [(200e-12, 50e-15)], tmp_path, "rise")[0]
    constant = 2 * R_UP * (C_INT + 50e-15)
    assert found["delay"] == pytest.approx(constant * math.log(2), rel=0.03, abs=0)
    assert found["transition"] == pytest.approx(constant * math.log(4), rel=0.03, abs=0)


@pytest.mark.parametrize("edge, resistance", [("rise", R_UP), ("fall", R_DOWN)])
def test_the_enable_runs_of_a_switched_driver_agree_with_its_table_and_by_hand(tmp_path, edge, resistance):
    # no memory: both preparations give the plain RC step, and the table holds both
    made = facts(tmp_path, "hand_tri", TRI_PORTS)
    found = enable.second_run(made, ENABLE, edge, enable_table(made, edge, tmp_path), tmp_path)
    for preparation in enable.PREPARATIONS:
        points = found[preparation]["points"]
        assert [point["where"].split(",")[0] for point in points[::2]] == [
            "lightest load", "lightest load", "grid point 200 ps", "between points 350 ps"]
        grid = [point for point in points if point["where"].startswith("grid")]
        constant = resistance * (C_INT + 50e-15)
        assert grid[0]["ngspice_s"] == pytest.approx(constant * math.log(2), rel=0.03, abs=0)
        assert grid[1]["ngspice_s"] == pytest.approx(constant * math.log(4), rel=0.03, abs=0)
        # the made-up cell switches at one instant, which the two integrators place a little apart
        assert found[preparation]["ratio"] < 0.5


def test_the_enable_runs_tell_a_held_bus_from_a_brief_hold(tmp_path):
    # the table and the held run see twice R_UP; the brief hold leaves M at the supply and sees R_UP alone
    made = facts(tmp_path, "hand_memory", TRI_PORTS)
    found = enable.second_run(made, ENABLE, "rise", enable_table(made, "rise", tmp_path), tmp_path)
    assert found["held"]["ratio"] < 0.5
    brief = [point for point in found["brief"]["points"] if point["where"].startswith("grid")]
    assert brief[0]["ngspice_s"] == pytest.approx(R_UP * (C_INT + 50e-15) * math.log(2), rel=0.03, abs=0)
    # half the table's delay: an error of 100 %, twenty times the 5 % bound
    assert found["brief"]["ratio"] == pytest.approx(20, rel=0.1, abs=0)
    assert found["brief"]["where"].startswith("delay at") or found["brief"]["where"].startswith("transition at")


def test_the_enable_run_fails_where_the_output_never_moves(tmp_path):
    made = facts(tmp_path, "hand_stuck", TRI_PORTS)
    table = {"slews": [50e-12, 200e-12], "loads": [5e-15, 50e-15], "delay": [[1e-10, 2e-10], [1e-10, 2e-10]],
             "transition": [[1e-10, 2e-10], [1e-10, 2e-10]]}
    with pytest.raises(decks.DeckError):
        enable.second_run(made, ENABLE, "rise", table, tmp_path)
