import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tools

SCRIPT = Path(__file__).parent / "sta" / "read_spef.tcl"
NET = "wire"
DRIVER = "u_drv/X"
LOAD = "u_load/A"
MESSAGE = re.compile(r"\b(Error|Warning)\b")
CAP_TOLERANCE = 1e-3


class StaError(tools.RunError):
    pass


@dataclass
class StaResult:
    messages: list = field(default_factory=list)
    annotated: dict = field(default_factory=dict)
    logs: dict = field(default_factory=dict)

    @property
    def message_count(self):
        # an unannotated net counts as one message
        return len(self.messages) + sum(not carried for carried in self.annotated.values())


def log_messages(text):
    return [line for line in text.splitlines() if MESSAGE.search(line)]


def _count(line, pattern):
    match = re.fullmatch(pattern, line)
    if match is None:
        raise StaError(f"unparsed annotation report line: {line!r}")
    return int(match.group(1))


def _listed(lines, start, pattern):
    # names under one 'Found N ... drivers.' line; drivers one space in, their loads two
    count = _count(lines[start], pattern)
    names, drivers, row = set(), 0, start + 1
    while row < len(lines) and lines[row].startswith(" "):
        name = lines[row].strip()
        if not name or " " in name:
            raise StaError(f"unparsed annotation report line: {lines[row]!r}")
        if not lines[row].startswith("  "):
            drivers += 1
        names.add(name)
        row += 1
    if drivers != count:
        raise StaError(f"annotation report lists {drivers} drivers under {lines[start]!r}")
    return names, row


def wire_annotated(text, total_ff):
    lines = text.splitlines()
    starts = [row for row, line in enumerate(lines) if line.startswith("Found ")]
    if len(starts) != 2:
        raise StaError(f"log has {len(starts)} 'Found' lines of report_parasitic_annotation, expected 2")

    # listed drivers
    unannotated, row = _listed(lines, starts[0], r"Found (\d+) unannotated drivers\.")
    if row != starts[1]:
        raise StaError(f"unparsed annotation report line: {lines[row]!r}")
    partial, row = _listed(lines, starts[1], r"Found (\d+) partially unannotated drivers\.")
    if row == len(lines) or lines[row] != f"Net {NET}":
        raise StaError(f"log lacks the report_net section of net {NET}")

    # wire capacitance
    wire = [line for line in lines[row:] if line.startswith(" Wire capacitance:")]
    if len(wire) != 1:
        raise StaError(f"log has {len(wire)} wire capacitance lines, expected 1")
    match = re.fullmatch(r" Wire capacitance: (\d+\.\d+)(?:-(\d+\.\d+))?", wire[0])
    if match is None:
        raise StaError(f"unparsed report_net line: {wire[0]!r}")
    caps_ff = [float(value) * 1000.0 for value in match.groups() if value is not None]

    # compare with spef total
    if total_ff is None or total_ff <= 0:
        return False
    matched = all(abs(cap - total_ff) <= CAP_TOLERANCE * total_ff for cap in caps_ff)
    return matched and not {DRIVER, LOAD} & (unannotated | partial)


def net_total_ff(spef):
    totals = re.findall(rf"^\*D_NET\s+{NET}\s+(\S+)\s*$", Path(spef).read_text(errors="replace"), re.MULTILINE)
    if len(totals) != 1:
        return None
    try:
        return float(totals[0])
    except ValueError:
        raise StaError(f"unparsed *D_NET total in {spef}: {totals[0]!r}") from None


def sta_read(spef_paths, liberty, workdir):
    # inputs
    binary = tools.require("sta")
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StaError(f"Liberty file missing: {liberty}")
    spefs = [Path(path) for path in spef_paths]
    if not spefs:
        raise StaError("no SPEF to read")
    for spef in spefs:
        if not spef.is_file():
            raise StaError(f"SPEF file missing: {spef}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # one run per SPEF, since each file describes the same net and a later read would replace an earlier one
    result = StaResult()
    for index, spef in enumerate(spefs):
        log = workdir / f"read_spef_{index:03d}_{spef.name}.log"
        environment = dict(os.environ, ZIRC_LIBERTY=str(liberty.resolve()), ZIRC_SPEF=str(spef.resolve()))
        command = [binary, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]

        # run
        done = tools.run(command, workdir, log, environment)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            shown = "; ".join(log_messages(text)) or "no message"
            raise StaError(f"sta exited with {done.returncode} reading {spef} ({shown}); log {log}")

        # judge
        result.messages += log_messages(text)
        result.annotated[spef] = wire_annotated(text, net_total_ff(spef))
        result.logs[spef] = log
    return result
