import argparse
import csv
import json
import math
import statistics
import sys
from pathlib import Path

from .. import tools

# the kit-table median bounds of signoff's reference check: extracted netlist 10 %, plain kit netlist 25 %
BOUNDS_PCT = {"c": 10.0, "plain": 25.0}
# the extracted netlist is kept where its bound holds, else the plain one
PREFERENCE = ("c", "plain")
FIGURE = {"c": "extracted", "plain": "plain"}


class ChoiceError(tools.RunError):
    pass


def medians(reference_csv):
    # median error of every delay and slew entry against the kit's table, per cell and for the library, in %
    path = Path(reference_csv)
    try:
        with path.open(newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ChoiceError(f"{path} is not read: {error.strerror}") from None
    errors = {}
    for number, row in enumerate(rows, 2):
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
            cell = row["cell"]
        except (KeyError, TypeError, ValueError):
            raise ChoiceError(f"{path} line {number} is not a reference row: {row}") from None
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0 or not cell:
            raise ChoiceError(f"{path} line {number} holds no usable entry: {row}")
        errors.setdefault(cell, []).append(abs(own - kit) / abs(kit) * 100)
    if not errors:
        raise ChoiceError(f"{path} holds no reference entry")
    found = {cell: statistics.median(values) for cell, values in sorted(errors.items())}
    found["library"] = statistics.median([value for values in errors.values() for value in values])
    return found


def signoff_median(report_json, netlist, corner):
    # the library median that signoff's reference check printed for this netlist
    path = Path(report_json)
    try:
        figures = json.loads(path.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError):
        raise ChoiceError(f"{path} is not a signoff report with figures") from None
    name = f"kit_median_error_{corner}_{FIGURE[netlist]}_pct"
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChoiceError(f"{path} has no figure {name}")
    return float(value)


def choose(library_medians):
    # the first netlist of the preference whose library median holds its bound
    unknown = set(library_medians) - set(BOUNDS_PCT)
    if unknown or not library_medians:
        raise ChoiceError(f"medians of unknown netlists {sorted(unknown)} or of none")
    for netlist in PREFERENCE:
        if netlist in library_medians and library_medians[netlist] <= BOUNDS_PCT[netlist]:
            return netlist
    shown = ", ".join(f"{netlist} {value:.3g} % against {BOUNDS_PCT[netlist]:g} %"
                      for netlist, value in library_medians.items())
    raise ChoiceError(f"no netlist holds its kit-table median: {shown}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zirc.cells.choice",
                                     description="Read signoff's reports of the same library characterised on each "
                                                 "netlist, print the kit-table medians per cell and for the library, "
                                                 "and the netlist to keep.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("runs", nargs="+", metavar="NETLIST=FOLDER",
                        help="c or plain, and a copy of signoff's folder of the cells configuration (build/signoff/"
                             "NAME), which holds report.json and models/reference.CORNER.csv")
    options = parser.parse_args(argv)
    try:
        library = {}
        for item in options.runs:
            netlist, _, folder = item.partition("=")
            if netlist not in BOUNDS_PCT or not folder:
                raise ChoiceError(f"{item!r} is not NETLIST=FOLDER with a netlist of {sorted(BOUNDS_PCT)}")
            folder = Path(folder)
            found = medians(folder / "models" / f"reference.{options.corner}.csv")
            library[netlist] = signoff_median(folder / "report.json", netlist, options.corner)
            for cell, value in found.items():
                print(f"{netlist} {cell} median {value:.4g} %")
            print(f"{netlist} signoff library median {library[netlist]:.4g} % (bound {BOUNDS_PCT[netlist]:g} %)")
        print(f"kept: {choose(library)}")
    except ChoiceError as error:
        print(f"zirc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
