#!/usr/bin/env python3
"""Writes the fault patches again from the product files, after an edit moved their lines or their code.

Run from the project root: python tests/faults/refresh.py. Each patch keeps its first lines, which say that it is a
deliberate test bug, and gets a new hunk of the same change.
"""
import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent

SHEET_RESISTANCE = (
    "zirc/extract.py",
    '    return _numbers(words, "resistclasses")\n',
    '    return [value * 1000 for value in _numbers(words, "resistclasses")]\n')
FAR_END = (
    "zirc/writers.py",
    "    # half shunts at ends\n"
    "    for index, node in enumerate(nodes):\n"
    "        weight = 1.0 if 0 < index < cells else 0.5\n"
    '        end = 0.0 if 0 < index < cells else model["c_end_f"] / 2\n',
    "    # every shunt at the far end\n"
    "    for index, node in enumerate(nodes):\n"
    "        if index < cells:\n"
    "            continue\n"
    "        weight = cells\n"
    '        end = model["c_end_f"]\n')


def swapped(path, anchor, first, second):
    return (path, anchor + "    return table\n",
            anchor
            + f'    first, second = table["{first}"], table["{second}"]\n'
            f'    table["{first}"] = stack.LayerRow(name="{first}", **{{key: value for key, value in '
            'second.__dict__.items() if key != "name"})\n'
            f'    table["{second}"] = stack.LayerRow(name="{second}", **{{key: value for key, value in '
            'first.__dict__.items() if key != "name"})\n'
            "    return table\n")


CHANGES = {
    "sheet_resistance_x1000": SHEET_RESISTANCE,
    "far_end_capacitance": FAR_END,
    "swapped_layer_rows": swapped("zirc/kits/sky130a.py",
                                  "            perimeter_cap_af_um=float(perimeter[3]),\n        )\n", "met1", "met3"),
    "sg13g2_sheet_resistance_x1000": (
        "zirc/stack.py",
        '        values = {key: _itf_number(properties[key], f"{name} {key}", where) for key in ITF_NEEDS[kind]}\n',
        '        values = {key: _itf_number(properties[key], f"{name} {key}", where) for key in ITF_NEEDS[kind]}\n'
        '        if "RPSQ" in values:\n            values["RPSQ"] *= 1000\n'),
    "sg13g2_far_end_capacitance": FAR_END,
    "sg13g2_swapped_layer_rows": swapped("zirc/kits/sg13g2.py", "            dielectrics=slabs,\n        )\n",
                                         "Metal1", "Metal3"),
}


def main():
    for name, (path, old, new) in CHANGES.items():
        text = (ROOT / path).read_text()
        if text.count(old) != 1:
            print(f"refresh: {path} holds the lines of {name} {text.count(old)} times, expected once", file=sys.stderr)
            return 1
        after = text.replace(old, new)
        hunk = "".join(difflib.unified_diff(text.splitlines(True), after.splitlines(True), f"a/{path}", f"b/{path}"))
        patch = ROOT / "tests" / "faults" / f"{name}.patch"
        head = patch.read_text().split("\n--- a/")[0]
        patch.write_text(head + "\n" + hunk)
    return 0


if __name__ == "__main__":
    sys.exit(main())
