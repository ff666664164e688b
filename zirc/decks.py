import cmath
import math
import os
import re
from pathlib import Path

import numpy as np

from . import tools

TEMPLATES = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{([a-z_]+)\}")

FLOOR_SECTIONS = 100
# the section check's deck
SECTION_CHECK_FACTOR = 2
CAP_SECTIONS = 4000
# fastest simulated ramp
FASTEST_RAMP_S = 8e-12
# The band ends at 0.35 over 10 ps, not 8 ps, because the 8 ps points come through 1000 ohm or more and
# that source alone slows the near end to 9.3 ps at 50 um of met1 0.14 um.
PROOF_RAMP_S = 10e-12
HIGHEST_FREQUENCY_HZ = 0.35 / PROOF_RAMP_S


class DeckError(tools.RunError):
    pass


def render(name, **values):
    path = TEMPLATES / name
    if not path.is_file():
        raise DeckError(f"no deck template {name}")
    text = path.read_text()
    wanted = set(PLACEHOLDER.findall(text))
    if wanted != set(values):
        raise DeckError(f"template {name} takes {sorted(wanted)}, given {sorted(values)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def section_count(r_per_um, c_per_um, l_per_um, length_um,
                  ramp_s=FASTEST_RAMP_S, frequency_hz=HIGHEST_FREQUENCY_HZ):
    if not (r_per_um > 0 and c_per_um > 0 and length_um > 0 and l_per_um >= 0
            and math.isfinite(r_per_um * c_per_um * length_um * l_per_um)):
        raise DeckError("section count needs positive finite per-unit values and length")
    omega = 2 * math.pi * frequency_hz
    gamma = cmath.sqrt(1j * omega * c_per_um * (r_per_um + 1j * omega * l_per_um))

    # section length and delay limits
    by_gamma = 10 * abs(gamma) * length_um
    by_rc = length_um * math.sqrt(r_per_um * c_per_um * 10 / ramp_s)
    by_lc = 10 * length_um * math.sqrt(l_per_um * c_per_um) / ramp_s
    sections = max(FLOOR_SECTIONS, math.ceil(max(by_gamma, by_rc, by_lc)))
    if sections > CAP_SECTIONS:
        raise DeckError(f"wire of {length_um} um needs {sections} sections, more than the cap of {CAP_SECTIONS}")
    return sections


def pi_ladder(name, sections, r, l, c, c_end=0.0, r2=None, l2=None, c2=None, g2=None, foster=()):
    # totals of the whole wire
    values = {"r": r, "l": l, "c": c, "c_end": c_end, "r2": r2, "l2": l2, "c2": c2, "g2": g2}
    values.update({f"foster{index}{kind}": value for index, pair in enumerate(foster) for kind, value in zip("rl", pair)})
    if (sections < 1 or not r > 0 or not c > 0 or l < 0 or c_end < 0
            or (r2 is None) != (l2 is None) or (c2 is None) != (g2 is None)
            or any(len(pair) != 2 or not min(pair) > 0 for pair in foster)
            or any(value is not None and not (value >= 0 and math.isfinite(value)) for value in values.values())):
        raise DeckError(f"ladder {name}: bad values {values} in {sections} sections")
    lines = [f".subckt {name} near far"]
    nodes = ["near"] + [f"n{index}" for index in range(1, sections)] + ["far"]

    # series branches
    for index in range(sections):
        stages = ["r1"] + [f"foster{branch}" for branch in range(len(foster))] + (["l1"] if l > 0 else [])
        joints = [nodes[index]] + [f"m{index}_{stage}" for stage in range(len(stages) - 1)] + [nodes[index + 1]]
        for stage, (left, right) in zip(stages, zip(joints, joints[1:])):
            if stage == "r1":
                lines.append(f"R{index} {left} {right} {r / sections:.15g}")
                if r2 is not None:
                    lines.append(f"Rb{index} {left} s{index} {r2 / sections:.15g}")
                    lines.append(f"Lb{index} s{index} {right} {l2 / sections:.15g}")
            elif stage == "l1":
                lines.append(f"L{index} {left} {right} {l / sections:.15g}")
            else:
                branch_r, branch_l = foster[int(stage[6:])]
                lines.append(f"Rf{index}_{stage[6:]} {left} {right} {branch_r / sections:.15g}")
                lines.append(f"Lf{index}_{stage[6:]} {left} {right} {branch_l / sections:.15g}")

    # shunt branches
    for index, node in enumerate(nodes):
        share = 1.0 if 0 < index < sections else 0.5
        if c2 is None:
            lines.append(f"C{index} {node} 0 {share * c / sections + (1 - share) * c_end:.15g}")
            continue
        lines.append(f"C{index} {node} q{index} {share * c / sections:.15g}")
        lines.append(f"Cq{index} q{index} 0 {share * c2 / sections:.15g}")
        if g2 > 0:
            lines.append(f"Rq{index} q{index} 0 {sections / (share * g2):.15g}")
        if share < 1 and c_end > 0:
            lines.append(f"Ce{index} {node} 0 {c_end / 2:.15g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run(deck_text, workdir, name, raw_file=False):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    raw = workdir / f"{name}.raw"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # ngspice makes no .measure in batch mode while it writes a raw file
    command = ["ngspice", "-n", "-b"] + (["-r", raw.name] if raw_file else []) + [deck.name]
    done = tools.run(command, workdir, log, env)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise DeckError(f"ngspice exited with {done.returncode} on {deck}")
    for line in text.splitlines():
        lowered = line.lower()
        if "error" in lowered or "failed" in lowered or "singular" in lowered:
            raise DeckError(f"ngspice on {deck}: {line.strip()}")
    return text, raw


def measures(log_text, names):
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"unreadable measure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DeckError(f"measures missing from the ngspice log: {', '.join(missing[:5])}")
    return found


def read_raw(path):
    data = Path(path).read_bytes() if Path(path).is_file() else None
    if not data:
        raise DeckError(f"no raw file {path}")
    try:
        return _plots(data)
    except (ValueError, KeyError, IndexError) as error:
        raise DeckError(f"raw file {path} is garbled or cut short: {error}") from None


def _plots(data):
    plots, position = {}, 0
    while position < len(data):
        header = {}
        variables = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("ascii", errors="replace")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Variables:"):
                count = int(header["No. Variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    variables.append(data[position:end].decode().split()[1])
                    position = end + 1
                continue
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        points = int(header["No. Points"])
        width = 2 if "complex" in header.get("Flags", "") else 1
        size = points * len(variables) * width * 8
        if len(data) - position < size:
            raise ValueError("data cut short")
        values = np.frombuffer(data[position:position + size], dtype="<f8")
        position += size
        values = values.reshape(points, len(variables) * width)
        if width == 2:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plots[header["Plotname"]] = {name.lower(): values[:, index] for index, name in enumerate(variables)}
    return plots
