import math
import re

from . import tools, writers

UNIT_SCALE = {"FF": 1e-15, "PF": 1e-12, "OHM": 1.0, "KOHM": 1e3}
LOWFREQ_RATIO = 1e-3
LOWFREQ_GAMMA_L = 0.5
ELMORE_BOUND_PCT = 1.0
LOWFREQ_BOUND_PCT = 1.0


class ProofError(tools.RunError):
    pass


def spef_to_subckt(text, name):
    # the one *D_NET of a zirc SPEF as a SPICE subcircuit between the driver and the load pin
    units, section, caps, resistors, nets = {}, None, [], [], 0
    pins = {f"{writers.DRIVER[0]}:{writers.DRIVER[1]}": "near", f"{writers.LOAD[0]}:{writers.LOAD[1]}": "far"}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if key in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2] not in UNIT_SCALE:
                raise ProofError(f"SPEF line {number}: unit {line.strip()} is not read")
            units[key] = float(words[1]) * UNIT_SCALE[words[2]]
        elif key == "*D_NET":
            nets += 1
            section = "net"
        elif key in ("*CONN", "*CAP", "*RES"):
            section = key
        elif key == "*END":
            section = None
        elif section == "*CAP":
            if len(words) != 3:
                raise ProofError(f"SPEF line {number}: a ground capacitance has three fields")
            caps.append((words[1], float(words[2])))
        elif section == "*RES":
            if len(words) != 4:
                raise ProofError(f"SPEF line {number}: a resistor has four fields")
            resistors.append((words[1], words[2], float(words[3])))
        elif section in ("*CONN",) or key.startswith("*"):
            continue
        else:
            raise ProofError(f"SPEF line {number} is not read: {line.strip()}")
    if nets != 1 or set(units) != {"*C_UNIT", "*R_UNIT"} or not caps or not resistors:
        raise ProofError("a zirc SPEF holds one *D_NET with its units, capacitors and resistors")

    node = lambda pin: pins.get(pin, "x" + re.sub(r"\W", "_", pin))
    lines = [f".subckt {name} near far"]
    lines += [f"C{index} {node(pin)} 0 {value * units['*C_UNIT']:.15g}" for index, (pin, value) in enumerate(caps)]
    lines += [f"R{index} {node(left)} {node(right)} {value * units['*R_UNIT']:.15g}"
              for index, (left, right, value) in enumerate(resistors)]
    # the resistors must join the driver to the load, and every capacitor must sit on them
    joined, grown = {"near"}, True
    while grown:
        grown = False
        for left, right, _ in resistors:
            ends = {node(left), node(right)}
            if ends & joined and not ends <= joined:
                joined |= ends
                grown = True
    if "far" not in joined or any(node(pin) not in joined for pin, _ in caps):
        raise ProofError("the SPEF resistors do not join the driver pin to the load pin and every capacitor")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def elmore_expected(r_ref, c_ref, c_end, length_um):
    # distributed RC delay of equation 1.1 with half the end capacitance at the far end
    return r_ref * c_ref * length_um ** 2 / 2 + r_ref * length_um * c_end / 2


def lowfreq_frequency(r_ref, c_ref, l_field, length_um):
    # omega L'/R' well below 0.005, and a study line with |gamma| l of at most a half
    by_ratio = LOWFREQ_RATIO * r_ref / (2 * math.pi * l_field)
    by_length = LOWFREQ_GAMMA_L ** 2 / (2 * math.pi * r_ref * c_ref * length_um ** 2)
    return min(by_ratio, by_length)


def lowfreq_expected(r_ref, c_ref, frequency):
    return math.sqrt(2 * math.pi * frequency * r_ref * c_ref / 2)


def written_errors(proof, form):
    # signed errors in percent of one written form's Elmore delay, alpha and beta against their targets
    alpha, beta = proof[f"{form}_alpha_beta"]
    return {"elmore": (proof[f"{form}_elmore_s"] / proof["elmore_expected_s"] - 1) * 100,
            "alpha": (alpha / proof["lowfreq_expected"] - 1) * 100,
            "beta": (beta / proof["lowfreq_expected"] - 1) * 100}


def validity(r, l, c):
    # the RC ladder holds for ramps slower than the knee at the separation frequency,
    # and for sources no stronger than the lossless characteristic impedance
    fsep = 0.09545 * r / (2 * math.pi * l)
    z0 = math.sqrt(l / c)
    return {"fsep_hz": fsep, "z0_ohm": z0, "ramp_min_s": 0.35 / fsep, "source_min_ohm": z0}


def inside(point, valid):
    return point.source_ohm >= valid["source_min_ohm"] and point.ramp_s >= valid["ramp_min_s"]
