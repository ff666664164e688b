# zirc

zirc characterises straight on-chip wires of sky130A and writes reduced wire models that OpenSTA and ngspice read. For each layer, width and corner it draws test wires, extracts them with Magic, builds a finely segmented RLC deck in ngspice, measures the per-unit values, fits a ladder of the wide-band Type-I cell of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.5), and writes the ladder as a SPICE subcircuit and as SPEF. Every written model is proved against the fine deck at lengths that the fit never read.

## Commands

Both commands run from the root of a clone.

| Command | What it does |
| --- | --- |
| `make run` | the main job on the default set (sky130A, corner tt, met1 at 0.14 um and met3 at 0.30 um) |
| `make test` | pytest, then `signoff run signoff/zirc_sky130.toml` |

Both create `.venv` inside the clone with the packages of `pyproject.toml`. `make run` calls `python -m zirc run`, whose `--help` lists its options (kit, corner, stage, worker count, and `--layer` and `--width` to run one wire). It prints one line per stage with the count of jobs done and rerun, names the run folder of a job that fails, and ends a set-up error (an unknown kit or corner, a missing tool or kit file) in one line with exit code 2. A killed run leaves no worker behind, and the next run starts at once.

The flow writes run folders under `build/runs/`, the written models under `build/staging/`, the published models under `build/models/KIT/CORNER/LAYER_wWIDTH/` and CSV tables and PNG histograms under `build/reports/`. A job is not run again while its stamp matches and every file it wrote still has the hash recorded with it. `.ci/run` is the CI entry point. It installs the Debian package `patch`, runs `make test`, prints `signoff/pending` and fails when an accuracy row stands in it or when a withheld model has no row there.

## Tools

The flow needs these tools on PATH: Magic with the sky130A kit under `$PDK_ROOT`, ngspice, OpenSTA (`sta`), `patch`, and `signoff`. The `signoff` command is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

## Sign-off

`signoff/zirc_sky130.toml` includes the locked limits of the specification and adds two rows of the project's own (`r_node` and `rc_ref`). Its three benches print the figures that the rows judge.

| Bench | Runs | Figures |
| --- | --- | --- |
| extract | draw, Magic extraction, reference comparison with the tech LEF | `r_ref_err_pct`, `c_ref_err_pct`, `rc_ref_err_pct`, `r_node_err_ohm` |
| wires | field solution, fine decks, fit, writers, proofs of the written ladder, unseen-length proof | `elmore_err_pct`, `lowfreq_alpha_beta_err_pct`, `inductance_check_err_pct`, `unseen_delay_err_pct`, `unseen_delay_err_ps`, `unseen_slew_err_pct`, `unseen_slew_err_ps` |
| readers | OpenSTA reads every SPEF written | `sta_read_messages` |

Everything of the specification that is not built yet, and every written model that is withheld, stands in `signoff/pending` with its reason.

## Models

A subcircuit or SPEF of a wire is published only where it meets the unseen-length bound at every grid point and the Elmore and low-frequency checks. A SPEF carries no inductance, so it also carries a validity range (least source resistance and ramp) in `model.json`. The reference manual has three pages in `doc/`: *Method* describes the stages and their checks, *Results* the figures of the last recorded run, and *Design review* the findings of the plan's reviews with the test or run that covers each.
