import argparse
import sys

from . import figures

HELP = {
    "kit": "process kit, sky130A or ihp-sg13g2 (default sky130A)",
    "corner": "corner of the kit, named as in its Liberty files (default: the kit's first, tt for sky130A and typ "
              "for ihp-sg13g2)",
    "stage": "extract: draw, extract and compare with the references only; prove (default): the whole flow, "
             "with fine decks, fit, writers, proofs and publishing into build/models",
    "jobs": "worker processes, each running one job and one ngspice at a time (default: the usable cores)",
    "layer": "run only the built widths of this layer",
    "width": "run only the built layers of this width in um",
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zirc", description="characterise straight on-chip wires")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the flow on the built layers and widths",
                              description="Run the flow on the built layers and widths of one kit and corner. "
                                          "Jobs whose stamps match are not run again. Figures go to standard "
                                          "output, progress to standard error.")
    run.add_argument("--kit", default="sky130A", help=HELP["kit"])
    run.add_argument("--corner", default=None, help=HELP["corner"])
    run.add_argument("--stage", default="prove", choices=["extract", "prove"], help=HELP["stage"])
    run.add_argument("--jobs", type=int, default=None, help=HELP["jobs"])
    run.add_argument("--layer", default=None, help=HELP["layer"])
    run.add_argument("--width", type=float, default=None, help=HELP["width"])
    cells = commands.add_parser("cells", help="characterise the kit's driver and load cells into a Liberty file",
                                description="Characterise the cells that the kit's cells configuration lists, on "
                                            "the netlist that it names, into the project's Liberty file of one "
                                            "corner under build/liberty. Jobs whose stamps match are not run again.")
    cells.add_argument("--kit", default="sky130A", help=HELP["kit"])
    cells.add_argument("--corner", default=None, help=HELP["corner"])
    cells.add_argument("--jobs", type=int, default=None, help=HELP["jobs"])
    options = parser.parse_args(argv)
    if options.jobs is not None and options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    if options.command == "cells":
        return figures.emit(figures.cells, options.kit, options.corner, options.jobs)
    chosen = figures.extract if options.stage == "extract" else figures.full
    return figures.emit(chosen, options.kit, options.corner, options.jobs, options.layer, options.width)


if __name__ == "__main__":
    sys.exit(main())
