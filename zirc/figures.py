import sys

from . import flow, readers, report, stack, tools


def emit(produce, *arguments):
    try:
        values, notes = produce(*arguments)
    except tools.SetupError as error:
        print(f"zirc: {error}", file=sys.stderr)
        return 2
    except tools.RunError as error:
        print(f"zirc: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(line, file=sys.stderr)
    report.print_figures(values)
    return 0


def reference_figures(results, kit, corner):
    figures, rows = report.extract_figures(results)
    report.write_csv(flow.BUILD / "reports" / f"{kit}_{corner}_reference.csv", rows)
    return figures


def extract(kit, corner, workers=None, layer=None, width=None):
    return reference_figures(flow.run(kit, corner, "extract", workers, layer, width), kit, corner), []


def proved(kit, corner, workers=None, layer=None, width=None):
    results = flow.run(kit, corner, "prove", workers, layer, width)
    wire_figures, outside = report.write_wires_reports(results, kit, corner)
    notes = [f"{len(outside)} SPEF points lie outside their validity range; these miss the bound:"]
    notes += [f"  {row['wire']} {row['point']} {row['quantity']}: {row['error']:.3g} {row['kind']}"
              for row in report.outside_misses(outside)]
    notes += [f"withheld: {row['kit']}/{row['corner']}/{row['wire']}/{row['form']}: {row['misses']} misses, "
              f"worst {row['worst']} {row['error']:.3g} {row['unit']}" for row in results["withheld"]]
    return reference_figures(results, kit, corner), wire_figures, notes


def full(kit, corner, workers=None, layer=None, width=None):
    references, wire_figures, notes = proved(kit, corner, workers, layer, width)
    return dict(references, **wire_figures), notes


def wires(kit, corner, workers=None, layer=None, width=None):
    _, wire_figures, notes = proved(kit, corner, workers, layer, width)
    return wire_figures, notes


def sta_reads(kit, corner, workers=None):
    results = flow.run(kit, corner, "prove", workers)
    spefs = sorted(path for wire in results["write"].values() for path in wire["files"] if path.endswith(".spef"))
    read = readers.sta_read([flow.ROOT / path for path in spefs], stack.kit(kit).liberty(corner),
                            flow.BUILD / "readers" / kit / corner)
    notes = [f"sta: {line}" for line in read.messages] + [f"read {len(spefs)} SPEF files"]
    return {"sta_read_messages": read.message_count}, notes
