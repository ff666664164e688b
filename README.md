# zirc

zirc characterises straight on-chip wires of sky130A and IHP SG13G2 and writes reduced wire models that OpenSTA and ngspice read. For each layer, width and corner it draws test wires, extracts them (with Magic on sky130A, from the kit's ITF and a field solution of its stack on SG13G2, with klayout-pex as the peer), builds a finely segmented RLC deck in ngspice, measures the per-unit values, fits a ladder of the wide-band Type-I cell of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.5), and writes the ladder as a SPICE subcircuit and as SPEF. Every written model is proved against the fine deck at lengths that the fit never read.

## Commands

Both commands run from the root of a clone.

| Command | What it does |
| --- | --- |
| `make run` | the main job on the default set: sky130A at tt (met1 at 0.14, 0.28 and 1.0 um, met3 at 0.30, 0.60 and 2.0 um, met5 at 1.60, 3.20 and 10.0 um), then ihp-sg13g2 at typ (Metal1 at 0.16, 0.32 and 1.0 um, Metal3 at 0.20 and 0.40 um, TopMetal2 at 2.0, 4.0 and 10.0 um) |
| `make test` | pytest, then `tests/test_fit.py` again under numpy's baseline kernels, then `signoff run signoff/zirc_sky130.toml` and `signoff run signoff/zirc_sg13g2.toml` |

Both create `.venv` inside the clone with the packages of `pyproject.toml`, and `.kpex` inside the clone, a Python 3.12 environment with klayout-pex 0.6.12 (the Makefile finds Python 3.12 under `$PYENV_ROOT/versions`, or takes `KPEX_PYTHON`). When `pdftotext` is not on PATH, both first install the Debian package poppler-utils with `apt-get install`, which needs root, and try it once more after `apt-get update` when it fails. If it still is not on PATH, they stop before any job runs with one line on standard error that names poppler-utils. `make tools` runs this step alone, and the make variable `APT_GET` replaces the apt-get command. The flow finds klayout-pex through `ZIRC_KPEX`, which the Makefile sets, or as `kpex` on PATH. `make run` calls `python -m zirc run`, whose `--help` lists its options (kit, corner, stage, worker count, and `--layer` and `--width` to run one wire). It prints a progress line on standard error at every tenth of a stage's jobs, with the count of jobs done and rerun and the time since the stage started, names the run folder of a job that fails, and ends a set-up error in one line with exit code 2 before the first job runs. Set-up errors are an unknown kit or corner, a missing tool or kit file, a kit root that does not hold the kit, a `ZIRC_KPEX` that is not an executable file, an ITF line that does not read (named with its file), a process specification that `pdftotext` cannot read, a build folder that cannot be written, and a signoff configuration that lacks a reference row. A run that finds another run holding the build folder's lock says so in one line and waits for it. A run limited by `--layer` or `--width` reports the checks of the wires it ran and names each check whose point lies outside them (the inductance check is made on met1 at 0.14 um and on Metal1 at 0.16 um) without failing for it, while a run of the whole set fails when a check point is missing. A killed run leaves no worker behind, and the next run starts at once. Ctrl-C (SIGINT) or SIGTERM cancels the queued jobs, ends the running tools, prints one line and exits with code 130 or 143, also when it comes while the run is failing or finishing. A job's result and stamp are each written to a side file and renamed into place, so an interrupted run leaves no half-written job record and the next run resumes from the finished jobs.

The flow writes run folders under `build/runs/`, the written models under `build/staging/`, the published models under `build/models/KIT/CORNER/LAYER_wWIDTH/` and CSV tables, PNG histograms and the PNG plots of alpha and beta against frequency and of the separation frequency against width under `build/reports/`. The CSV tables are merged by wire: a run of part of the set replaces only the rows of the wires it ran, every row names its run in a `run` column, rows of a wire that is no longer built leave, and the run prints which wires the tables hold. A job is not run again while its stamp matches and every file it wrote still has the hash recorded with it. A stamp hashes the job, its inputs, the zirc modules and deck templates that the job runs, the kit files where the job reads them, and the tool and package versions, so a change to the writer reruns only the write and prove jobs. numpy picks its SIMD kernels by the processor, so `make test` runs `tests/test_fit.py`, whose least squares searches showed an outcome that rested on those kernels, once more with `NPY_DISABLE_CPU_FEATURES` naming every dispatched kernel group of x86-64, and fails when numpy still dispatches one. `.ci/run` is the CI entry point. It downloads the Debian package `patch` with `apt-get download`, unpacks it into `.ci/apt` inside the clone and puts its `usr/bin` first on `PATH`, so that `signoff` applies the planted faults with that copy, runs `make tools` for `pdftotext`, then runs `make test`, prints `signoff/pending` and fails when an accuracy row stands in it, when a claimed model missed, or when a part left out of a claim has no row there.

## Tools

The flow needs these tools on PATH: Magic with the sky130A kit under `$PDK_ROOT`, the ihp-sg13g2 kit under the same root, ngspice, OpenSTA (`sta`), `pdftotext` of Debian's poppler-utils (which `make run` and `make test` install with apt-get when it is missing), `patch`, and `signoff`, and klayout-pex as above. The kit root is `$PDK_ROOT`, or `/opt/pdk` when it is unset or empty, and that root is given to Magic as its `PDK_ROOT`. The `signoff` command is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off.

## Sign-off

`signoff/zirc_sky130.toml` includes the locked limits of the specification and adds rows of the project's own: `r_node`, for the fine decks `highfreq_alpha`, the step check `grid_step_pct` and `grid_step_ps`, which reruns the fastest point of each source class of the fine deck, the subcircuit and the expanded SPEF at ten times the steps and holds each to a tenth of the unseen bound, the section check `grid_sections_pct` and `grid_sections_ps`, which reruns the same points on the fine deck built with twice its sections and holds it to a tenth of the unseen bound, and for the propagation study `fsep_formula` (the separation frequency within 2 % of 0.09545 R'/(2 pi L')), `study_continuity` (the study lines of two bands agree within 0.01 % where they meet) and `spef_validity` (every SPEF point inside the validity range derived from the separation frequency and Z0 meets the unseen bound). The separation frequency and the frequency where omega L' equals R' of each wire in the sample are `stretch` rows without a limit, which `signoff` prints and gates nothing by, each named by a `[[goal]]` without bounds, so that the run records it. The three benches run the CI sample, a fixed list in `zirc/flow.py`: every layer at its least width, the top layer at its widest and every wire with a narrowed claim, at the typical corner. On sky130A that is met1 0.14 um, met3 0.30 um and met5 1.60 and 10.0 um at tt. A wire outside the sample is proven by `make run`, and *Results* records that run.

`signoff/zirc_sg13g2.toml` includes the locked limits of SG13G2 (kit `ihp-sg13g2`, corner typ, its three faults) and adds the same rows of the project's own but `r_node`, because the tech data give no node resistance. There `r_ref` is the worst R' against the sheet resistance target of the process specification by layer name and against klayout-pex, and `c_ref` C' against klayout-pex. Its own row `plate_spec` holds the field solution of a plate of every layer pair that section 2.17 of the process specification gives an area capacitance for (Metal1 over Activ and over the substrate, the adjacent metal pairs, TopMetal1 over Metal5 and TopMetal2 over TopMetal1) between the specification's minimum and maximum. The stack is read with the substrate at the top of the ITF's Trench, on which the active area stands, and the Metal1 plate of the other reading (the Trench as a dielectric on the substrate) is a `stretch` row without a limit. Its sample is Metal1 0.16 um, Metal3 0.20 um and TopMetal2 2.0, 4.0 and 10.0 um at typ. All three TopMetal2 wires have narrowed claims, whose left-out parts the pending check needs measured. Metal3 at 2.0 um is not built, because its C' missed klayout-pex by 13.5 % in the run at commit 3e264e6 (`signoff/pending`). The benches print the figures that the rows judge.

| Bench | Runs | Figures |
| --- | --- | --- |
| extract | draw, Magic extraction and reference comparison with the tech LEF (sky130A); draw, tech-data extraction, field C', klayout-pex at 200 and 800 um, comparison with the process specification and klayout-pex, and the plates of the stack against the process specification (SG13G2) | `r_ref_err_pct`, `c_ref_err_pct`, `r_node_err_ohm` on sky130A, and `plate_spec_err_ratio` and `plate_Metal1_substrate_other_af_um2` on SG13G2 |
| wires | field solution, fine decks, fit, propagation study, writers, proofs of the written ladder, unseen-length proof | `elmore_err_pct`, `lowfreq_alpha_beta_err_pct`, `highfreq_alpha_err_pct`, `grid_step_err_pct`, `grid_step_err_ps`, `grid_sections_err_pct`, `grid_sections_err_ps`, `inductance_check_err_pct`, `fsep_formula_err_pct`, `study_continuity_err_pct`, `spef_validity_err_ratio`, `unseen_delay_err_pct`, `unseen_delay_err_ps`, `unseen_slew_err_pct`, `unseen_slew_err_ps`, and per wire `fsep_WIRE_ghz` and `reactance_WIRE_ghz` |
| readers | OpenSTA reads every SPEF written, behind sky130_fd_sc_hd__buf_8 into nand3_2 or sg13g2_buf_4 into sg13g2_inv_2, with the kit's typical Liberty | `sta_read_messages` |

Everything of the specification that is not built yet, and every part of a model that a narrowed claim leaves out, stands in `signoff/pending` with its reason.

## Models

What each model promises is declared in `zirc/claims.py` before anything is measured: per kit, corner, layer and width, the formats, the longest length and, for each format, the least source resistance and ramp and the slowest ramp. The subcircuit is claimed on the whole proof grid (50 ohm and 10 ps and up, 8 ps from 1000 ohm), the SPEF on the drivers that OpenSTA times with it (400 ohm and 15 ps and up, 8 ps from 1000 ohm), both for ramps up to 2 ns (10 % to 90 %, a slew of 1.5 ns from 20 % to 80 %, the `max_transition` of the sky130_fd_sc_hd Liberty; the sg13g2_stdcell typ Liberty allows 2.5074 ns of slew, which no claim reaches yet), loads of 1 to 50 fF and lengths up to 5000 um. Every edge of a claim is a simulated point. The claim is written into the header comment of each SPEF and subcircuit, into `model.json` and into the claims report. Stronger drivers than a SPEF's claim use the subcircuit. Where a run showed a miss, the claim is narrowed in `zirc/claims.py` with the measured reason: the TopMetal2 SPEFs are claimed up to 1600 um, because at 5000 um they miss by 5.1 to 9.5 % in delay at 400 to 500 ohm and 15 ps (late on 2 and 4 um, early on 10 um) (in the run at commit 3e264e6). The TopMetal2 4.0 um subcircuit, once claimed from 100 ps because it was 6.3 % early at 1600 um, 500 ohm and 10 ps in that run, carries the default claim again, because with the SG13G2 stack read with the substrate at the top of its Trench every one of those points came within 1.67 % (make run at commit a93fe4d).

The unseen rows judge every claimed point of every built model, so a claimed model that misses fails its row on value. `make run` publishes into `build/models` only the wires whose R' and C' meet the `r_ref` and `c_ref` bounds (and `r_node` on sky130A), and of those only the claimed formats whose proof passes at every claimed point and the Elmore and low-frequency checks. The bounds are read from the kit's signoff configuration with its includes, so each is stated once, and a row that is not found is a set-up error. A wire that misses a reference row is withdrawn from `build/models` as soon as its extraction is compared, is still proved so that the rows have its figures, and the run exits with code 1 naming the wire, the row and the figure. A wire with no passing form publishes no `model.json`, and the folder of a wire that is not in the built set is removed. A wire's folder is replaced by two renames with SIGINT and SIGTERM held off (the old folder aside, the new one into place), and a run repairs a leftover of a cut-short replacement at start-up, so the published folder is always either the old or the new copy. `make run` exits with code 1 naming any claimed model that missed. A claim is narrowed only by a commit that gives the measured reason, and the part left out stands in `signoff/pending` by name with its measured error. Each SPEF also carries its validity range, derived from the separation frequency, the characteristic impedance and the time of flight of the propagation study: the least ramp at which an RC model holds from any source, and the least source resistance at which it holds for ramps of 7 times the line's time of flight and more, where the line is shorter than a twentieth of the ramp's wavelength. It stands in the SPEF header, `model.json` and `build/reports/KIT_CORNER_propagation.csv`, and it is a statement of where the RC form can be trusted, beside the claim that simulation holds. The reference manual has four pages in `doc/`: *Method* describes the stages and their checks, *Results* the figures of the last recorded run, *Propagation* the separation frequencies and validity ranges per layer and width, and *Design review* the findings of the plan's reviews with the test or run that covers each.
