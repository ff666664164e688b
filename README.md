# zirc

zirc characterises straight on-chip wires of sky130A and IHP SG13G2 and writes reduced wire models that OpenSTA and ngspice read. It is meant for integrators who time the long output and pad routes of a macro in OpenSTA, and for the macro designers who hand those macros over.

For each kit, layer, width and corner zirc draws test wires and extracts them (with Magic on sky130A, and from the kit's ITF with a field solution of its stack on SG13G2, where klayout-pex is the peer). It then builds a finely segmented RLC deck in ngspice, measures the per-unit values, fits a ladder of the wide-band Type-I cell of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.5), and writes the ladder as a SPICE subcircuit and as SPEF. Every written model is proved against the fine deck at lengths that the fit never read, and it is published only where its R' and C' agree with the kit's own references and its claimed formats pass their proofs. What each model promises (formats, lengths, sources and ramps) is declared in `zirc/claims.py` before anything is measured.

zirc also characterises the driver and load cells of the timed paths into a Liberty file of its own, from its own ngspice runs on the netlist that the sign-off simulates. The sky130A cells (buf_8, ebufn_4 and nand3_2 at tt) are built, and the SG13G2 cells are not built yet.

## Commands

Both commands run from the root of a clone. They create the Python environments that they need inside the clone.

| Command | What it does |
| --- | --- |
| `make run` | the main job on the default set: sky130A at tt (met1 at 0.14, 0.28 and 1.0 um, met3 at 0.30, 0.60 and 2.0 um, met5 at 1.60, 3.20 and 10.0 um), then ihp-sg13g2 at typ (Metal1 at 0.16, 0.32 and 1.0 um, Metal3 at 0.20 and 0.40 um, TopMetal2 at 2.0, 4.0 and 10.0 um), then the sky130A cells at tt |
| `make test` | the tests, the sign-off of the wires of both kits, then the sky130A cells and their sign-off |

zirc needs Magic, ngspice, OpenSTA (`sta`), Yosys, `patch` and `signoff` on PATH, and the kits under `$PDK_ROOT` (or `/opt/pdk`). `make` installs `pdftotext` (Debian's poppler-utils) when it is missing, and klayout-pex into a Python 3.12 environment. `signoff` is a tool the project needs: it is the project's sign-off, its last line gives the verdict, and only SIGNOFF PASS is signed off. `.ci/run` is the CI entry point and runs `make test`.

## What a run writes

| Path | Contents |
| --- | --- |
| `build/runs/` | one folder per job, with its decks, logs, result and stamp; a job whose stamp matches is not run again |
| `build/staging/models/` | every written subcircuit and SPEF |
| `build/models/KIT/CORNER/LAYER_wWIDTH/` | the published models, with `model.json` |
| `build/liberty/KIT/CORNER/` | the project's Liberty of the kit's cells |
| `build/reports/` | CSV tables, histograms and plots of every check |

`signoff/pending` lists every part of the specification that is not built yet and every part of a model that a narrowed claim leaves out, each with its reason or its measured error. Small sample models are committed under `models/`.

## Manual

The reference manual is in `doc/`.

| Page | Contents |
| --- | --- |
| *Usage* (`doc/usage.rst`) | the make targets, the tools, the options of `python -m zirc run`, its outputs and exit codes, and CI |
| *Method* (`doc/method.rst`) | the job control and the stamps, every stage and its checks, the claims and publishing |
| *Sign-off* (`doc/signoff.rst`) | the sign-off configurations, the benches and rows, the CI sample and the planted faults |
| *Cells* (`doc/cells.rst`) | the cell characterisation, its arcs, grids and netlist choice, and its results |
| *Results* (`doc/results.rst`) | the figures of the last recorded `make run` |
| *Propagation* (`doc/propagation.rst`) | the separation frequencies and validity ranges per layer and width |
| *Design review* (`doc/design_review.rst`) | the findings of the plan's reviews with the test or run that covers each |
