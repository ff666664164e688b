import sys

from . import jobs, kits, prove, readers, reference, report, tools, wires
from .cells import report as cell_report
from .cells import run as cell_run


def emit(produce, *arguments):
    with tools.interrupts_recorded():
        try:
            try:
                values, notes, failed = produce(*arguments)
            finally:
                # a signal that a failure followed is the cause, and one that came late is not lost
                tools.check_interrupt()
            for line in notes:
                print(line, file=sys.stderr)
            report.print_figures(values)
            tools.check_interrupt()
        except tools.Interrupted as stop:
            tools.end_tools()
            print(f"zirc: stopped by {stop}: queued jobs cancelled and running tools ended; the next run resumes "
                  f"from the finished jobs", file=sys.stderr)
            return stop.exit_code
        except tools.SetupError as error:
            print(f"zirc: {error}", file=sys.stderr)
            return 2
        except tools.RunError as error:
            print(f"zirc: {error}", file=sys.stderr)
            return 1
    if failed:
        print(f"zirc: {failed}", file=sys.stderr)
        return 1
    return 0


def reference_figures(results, kit, corner):
    figures, rows = report.extract_figures(results)
    for line in report.write_reference_report(results, kit, corner, jobs.BUILD / "reports", rows):
        print(line, file=sys.stderr)

    # plates against process specification
    if results["plates"]:
        figures.update(reference.plate_figures(results["plates"]))
        report.replace_csv(jobs.BUILD / "reports" / f"{kit}_{corner}_plates.csv",
                           [dict(row, run=results["run"]) for row in results["plates"]],
                           list(results["plates"][0]) + ["run"])
    return figures


def plate_misses(results):
    return [f"plate {row['name']} ({row['upper']} over {row['lower']}) {row['value_af_um2']:.4g} aF/um2 lies outside "
            f"{row['minimum']:g} to {row['maximum']:g} aF/um2 of the process specification"
            for row in results["plates"] if not row["ratio"] <= 1]


def reference_misses(results):
    return [f"{row['wire']}: {row['row']} {row['value']:.4g} over its bound of {row['bound']:g} ({row['figure']}), "
            f"withdrawn from build/models" for row in results["reference_missed"]]


def extraction_misses(results):
    return reference_misses(results) + plate_misses(results)


def resolved(kit_name, corner):
    # the kit is resolved once a run; without a corner, the kit's first
    kit = kits.resolve(kit_name)
    return kit, corner or kit.corner_names()[0]


def extract(kit_name, corner, workers=None, layer=None, width=None):
    kit, corner = resolved(kit_name, corner)
    results = wires.run(kit, corner, "extract", workers, layer, width)
    misses = extraction_misses(results)
    return reference_figures(results, kit.name, corner), [], "missed: " + "; ".join(misses) if misses else None


def extract_sample(kit_name, corner):
    # rows judge misses on value
    kit, corner = resolved(kit_name, corner)
    results = wires.run(kit, corner, "extract", sample=True)
    misses = extraction_misses(results)
    return reference_figures(results, kit.name, corner), [f"missed: {line}" for line in misses], None


def proved(kit_name, corner, workers=None, layer=None, width=None, sample=False):
    kit, corner = resolved(kit_name, corner)
    results = wires.run(kit, corner, "prove", workers, layer, width, sample)
    built = wires.wires_of(kit.name, corner, sample=sample)
    wire_figures, rows, highs, steps, sections, studies, checked, held = report.write_wires_reports(
        results, kit.name, corner, built)
    outside = report.unclaimed_misses(rows)
    notes = [f"{sum(not row['claimed'] for row in rows)} simulated values (each a delay or a slew) lie outside their "
             f"form's claim; {len(outside)} of them miss the bound"]
    notes += [f"not run in this part of the set: {line}" for line in report.not_run(results, built)]
    notes += [study_note(row) for row in studies]
    notes += validity_notes(checked)
    published = results["published"]
    notes += [f"published: {row['kit']}/{row['corner']}/{row['wire']}/{row['form']} up to {row['longest_um']:g} um"
              for row in published["published"]]
    notes += [f"left out of the claims: {row['kit']}/{row['corner']}/{row['wire']}/{row['form']}: {row['reason']}; "
              f"measured {row['worst']} {row['error']:.3g} {row['unit']}" for row in published["left_out"]]
    notes += [f"not published: {row['kit']}/{row['corner']}/{row['wire']}: {row['reason']}"
              for row in published["withdrawn"]]
    misses = extraction_misses(results)
    misses += [f"{row['kit']}/{row['corner']}/{row['wire']}/{row['form']}: {row['misses']} misses, "
               f"worst {row['worst']} {row['error']:.3g} {row['unit']}" for row in published["missed"]]
    misses += [f"fine deck {row['label']}: alpha at the top of the band {row['error_pct']:.3g} % from the conductor "
               f"solution" for row in prove.highfreq_misses(highs)]
    notes += [f"step check of the {what}: worst {error:.3g} {kind} at {where}"
              for what, kind, where, error in report.step_worst(steps)]
    misses += [f"{row['deck']} deck {row['label']}: {row['point']} {row['quantity']} moves by {row['error']:.3g} "
               f"{row['kind']} at ten times the steps" for row in report.step_misses(steps)]
    notes += [f"section check of the fine decks: worst {error:.3g} {kind} at {where}"
              for _, kind, where, error in report.step_worst(sections)]
    misses += [f"fine deck {row['label']}: {row['point']} {row['quantity']} moves by {row['error']:.3g} {row['kind']} "
               f"at twice the sections" for row in report.step_misses(sections)]
    notes += held
    return reference_figures(results, kit.name, corner), wire_figures, notes, misses


def study_note(row):
    return (f"{row['wire']}: beta/alpha reaches 1.1 at {row['separation_hz'] / 1e9:.4g} GHz (closed form "
            f"{row['formula_hz'] / 1e9:.4g} GHz, {row['formula_err_pct']:+.3g} %), omega L' = R' at "
            f"{row['reactance_hz'] / 1e9:.4g} GHz ({row['reactance_from']}), Z0 {row['z0_ohm']:.1f} ohm, SPEF valid "
            f"for ramps from {row['least_ramp_s'] * 1e12:.0f} ps, or from {row['least_source_ohm']:.0f} ohm with ramps of "
            f"7 times the time of flight ({row['flight_s_per_um'] * 1e15:.4g} fs/um); {row['return_path']}")


def validity_notes(rows):
    outside = [row for row in rows if not row["inside"]]
    missed = [row for row in outside if row["ratio"] > 1]
    notes = [f"{len(outside)} of {len(rows)} SPEF values lie outside their validity range; {len(missed)} of them "
             f"miss the bound"]
    for wire in sorted({row["wire"].rsplit("_l", 1)[0] for row in missed}):
        worst = max((row for row in missed if row["wire"].rsplit("_l", 1)[0] == wire), key=lambda row: row["ratio"])
        notes.append(f"outside the validity range of {wire}: worst {worst['wire']} {worst['point']} "
                     f"{worst['quantity']} {worst['error']:.3g} {worst['kind']}")
    return notes


def full(kit_name, corner, workers=None, layer=None, width=None):
    references, wire_figures, notes, misses = proved(kit_name, corner, workers, layer, width)
    failed = "missed: " + "; ".join(misses) if misses else None
    return dict(references, **wire_figures), notes, failed


def wire_sample(kit_name, corner, workers=None, layer=None, width=None):
    # rows judge misses on value
    _, wire_figures, notes, misses = proved(kit_name, corner, workers, layer, width, sample=True)
    return wire_figures, notes + [f"missed: {line}" for line in misses], None


def sta_reads(kit_name, corner, workers=None):
    kit, corner = resolved(kit_name, corner)
    results = wires.run(kit, corner, "prove", workers, sample=True)
    spefs = sorted(path for wire in results["write"].values() for path in wire["files"] if path.endswith(".spef"))
    read = readers.sta_read([jobs.ROOT / path for path in spefs], kit.liberty(corner),
                            jobs.BUILD / "readers" / kit.name / corner, kit.wire_netlist)
    notes = [f"sta: {line}" for line in read.messages] + [f"read {len(spefs)} SPEF files"]
    return {"sta_read_messages": read.message_count}, notes, None


def cells(kit_name, corner, workers=None):
    kit, corner = resolved(kit_name, corner)
    results = cell_run.run(kit, corner, workers)
    values, notes = cell_report.write(results)
    return values, notes, None
