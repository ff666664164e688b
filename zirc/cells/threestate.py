from . import bench

# A disabled output is pulled to the other rail through this resistor, and its delay ends when it has moved this
# share of the supply. The resistor is far above the drivers' own: the enabled ebufn_4 sits at 1.42 V against
# 10 kohm to ground, short of the 1.62 V that the delay waits for.
PULL_OHM = 100e3
DISABLE_SHARE = 0.1
# the least number of time steps over the input ramp and the first tenth of the pull
DELAY_STEPS = 100
# Before its enable moves, an output is held at the other rail through 1 / HOLD_SIEMENS from the operating point on,
# as another driver holds a bus, and let go HOLD_GAP_S before the enable moves, its conductance falling over
# HOLD_EDGE_S.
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
        # A node that the disabled driver isolates keeps the charge of its history for microseconds, so the output
        # is held from the operating point on: that node then starts the arc where a held bus leaves it.
        rail = 0.0 if rises else facts["vdd"]
        off = ENABLE_START_S - HOLD_GAP_S
        return (f"Vhold hold 0 PWL(0 {HOLD_SIEMENS:g} {off - HOLD_EDGE_S:.6e} {HOLD_SIEMENS:g} {off:.6e} 0)\n"
                f"Bhold {output} 0 I=V(hold)*(V({output})-{rail:g})")
    if arc["type"] == "three_state_disable":
        rail = facts["vdd"] if rises else 0.0
        return f"Vpull pull 0 {rail:g}\nRpull {output} pull {PULL_OHM:g}"
    return ""


def start(arc):
    return ENABLE_START_S if arc["type"] == "three_state_enable" else bench.START_S
