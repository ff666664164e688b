import csv
import re
import sys
from pathlib import Path

CELL_COLUMNS = ("kit", "corner", "cell", "arc", "reason", "worst", "error", "unit")
# rows that count messages
READER_ROWS = {"sta_read", "sdf_read", "yosys_map"}
ACCURACY_FIGURE = re.compile(r"(^|[:/])\w*_err_(pct|ps|ratio|ohm)$|kit_median")


class PendingError(RuntimeError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3 or parts[0].count(":") < 1:
            raise PendingError(f"{path.name} line {number} needs a key and a reason of three or more words")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    found = []
    for key, _ in rows:
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if name == "zirc":
            if ACCURACY_FIGURE.search(key):
                found.append(key)
        # a row keyed for signoff: a missing or wildcard item would hold the accuracy rows of its check open too
        elif "*" in check or check in ("reference", "arcs") or check == "spec" and item not in READER_ROWS:
            found.append(key)
    return found


def read_reports(reports, pattern, columns, missing):
    # every row of the reports that match, each with its file's name; a missing report or column fails
    files = sorted(Path(reports).glob(pattern))
    if not files:
        raise PendingError(f"no {missing}")
    found = []
    for path in files:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
                raise PendingError(f"{path.name} lacks its columns")
            found += [(path.name, row) for row in reader]
    return found


def report_rows(reports, suffix, columns):
    return {f"{row['kit']}/{row['corner']}/{row['wire']}/{row['form']}": row for _, row in
            read_reports(reports, f"*_{suffix}.csv", columns,
                         f"{suffix} report in {reports}; the wires bench has not run")}


def cell_rows(reports):
    # the left-out cells and arcs of every cells run, keyed as their pending rows
    keys = {}
    for name, row in read_reports(reports, "cells_left_*.csv", CELL_COLUMNS,
                                  f"cells_left report in {reports}; the cells run has not run"):
        if any(row[column] is None for column in CELL_COLUMNS) or not row["cell"]:
            raise PendingError(f"{name} holds a row that is cut short or names no cell")
        of_arc = row["arc"] != ""
        try:
            if of_arc:
                float(row["error"])
            elif row["error"] != "" or row["unit"] != "not run":
                raise ValueError
        except ValueError:
            raise PendingError(f"{name}: {row['cell']} {row['arc']} gives no readable error") from None
        part = row["cell"] + (f"/{row['arc']}" if of_arc else "")
        keys[f"zirc:left-out:{row['kit']}/{row['corner']}/{part}"] = row
    return keys


def check(pending_path, reports):
    rows = read_rows(pending_path)
    return rows, problems(rows, reports)


def problems(rows, reports):
    found = [f"accuracy row on the pending list: {key}" for key in accuracy_rows(rows)]
    columns = ("kit", "corner", "wire", "form", "worst", "error", "unit")
    missed = report_rows(reports, "missed", columns)
    left_out = {f"zirc:left-out:{key}": row for key, row in report_rows(reports, "left_out", columns).items()}
    left_out.update(cell_rows(reports))
    found += [f"claimed model missed: {key} ({row['worst']} {float(row['error']):.3g} {row['unit']})"
             for key, row in sorted(missed.items())]
    listed = {key for key, _ in rows if key.startswith("zirc:left-out:")}
    found += [f"part left out of the claims without a pending row: {key} ({measured(left_out[key])})"
              for key in sorted(set(left_out) - listed)]
    found += [f"pending row for a part that no claim leaves out: {key}" for key in sorted(listed - set(left_out))]
    return found


def measured(row):
    if row["error"] == "":
        return row["unit"]
    return f"{row['worst']} {float(row['error']):.3g} {row['unit']}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m zirc.pending PENDING REPORTS", file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[0])
        # the list is printed before the reports are read, so that CI always shows it
        print(f"signoff/pending holds {len(rows)} rows:")
        for key, reason in rows:
            print(f"  {key}  {reason}")
        found = problems(rows, argv[1])
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for problem in found:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
