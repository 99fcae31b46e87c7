# Roavol

Roavol is the sampling front end of a 20 MS/s SAR ADC on SKY130, together with the Python sizing tool that chooses its switches, capacitors and clock edges. The block is a differential bottom-plate sampler on two 8-bit binary CDACs of cap_mim_m3_1 units. The sizing tool is built on the analysis of the paper on track-and-hold distortion (Yu, Sen and Leung).

## Set-up on a fresh machine

```
make          # builds every netlist and layout from source, then runs signoff run signoff/sampler.toml
make test     # runs the tests on two workers (TEST_WORKERS=N for more)
```

Both commands create the Python environment in .venv themselves. The distortion model of the paper is run from that environment, for example

```
.venv/bin/roavol model --corner tt --w 10u --l 0.15u --cap 200f --bias 0.5 --amp 0.2 --fin 100.3e6 --fall 10p --json
```

which prints HD2, HD3, IM2 and IM3 in dBc with their continuous, time-varying and sampling parts. doc/model.rst describes the model, its options and its limits.

`.venv/bin/roavol size --write design/sampler.json` sizes the sampler's switches, unit capacitor, fall time and skew over the eight corners from the model library and its own estimates, writes them into the design file and sizes the clock generator for them with ngspice. `--evaluate` prints the predictions of the design file's own point. The corner parameters it reads are in data/sizing/corners.json, which `make sizing-corners` measures again with ngspice on the design file. doc/sizing.rst gives the estimates, the search and the predicted and simulated figures of the sized design.

One CDAC array, the cell cdac, is laid out by layout/cdac.tcl on the sites of layout/cdac_placement.txt, which `python -m roavol.placement` writes from the design file. `make build` also extracts it with `signoff extract`, and `make cdac-weights` reads its bit weights, top-plate parasitic capacitance, DNL and INL into data/cdac/weights.json. The guard ring and the centroids are checked by the project's own KLayout scripts, `$PYTHON_EXE tools/guard_ring.py build/gds/cdac.gds` and `$PYTHON_EXE tools/centroid.py build/gds/cdac.gds`, which `make test` runs on the built cell. doc/cdac.rst describes the array and its figures.

The whole sampler is laid out by layout/sampler.tcl, which `make layouts` runs after the CDAC array. Magic draws each kind of transistor once, and `python -m roavol.floorplan` places them with both arrays and writes the wiring. `$PYTHON_EXE tools/guard_ring.py build/gds/sampler.gds` checks its ring, `$PYTHON_EXE layout/floorplan_picture.py build/gds/sampler.gds doc/sampler_floorplan.png` draws its picture, and `.venv/bin/python -m roavol.paths NETLIST design/sampler.json` reads the resistance of the input trunk and the top-plate path from an "rc" extraction. The sampler is signed off on its "c" extraction, and doc/layout.rst gives its figures. `.venv/bin/python -m roavol.wiring build/extracted/sampler.spice design/sampler.json --write design/wiring.json` writes the wiring capacitance of each inner net from that extraction, which the clock sizing adds to the schematic.

The whole sampler is drawn in schematic from the design file. After a change of design/sampler.json, `.venv/bin/python -m roavol.clock design/sampler.json --write` sizes the clock generator again for its fall time and skew, and `make sampler-views` writes the sampler's schematic, its netlist and the bench parameters. `signoff sim signoff/sampler.toml tone` runs the tone bench at every corner (also twotone, track, noise, pedestal, setup and clock), and `.venv/bin/python tools/tone_runs.py long`, `twotone` or `skew` and `.venv/bin/python tools/noise_runs.py cap_low` or `seeds` run the longer characterisation of doc/sampler.rst. `.venv/bin/python tools/floor_run.py` runs the tone bench at tt with every switch made a linear conductance that follows its gate, the simulation floor of the sampler's SFDR. The nfet_01v8 tables it reads are under data/, and `make devices` measures them again with ngspice. `make study` reruns the fall-time study of one switch, the ngspice sweep that the model is compared with, on the cores that make is given (doc/fall_time_study.rst). `bash .ci/run` does what CI does: it installs what is missing, checks the tools, builds, runs `make test` and the whole sign-off, and prints signoff/pending.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off of DRC, LVS, extraction and the specification |
| ngspice 45 | simulation |
| Magic 8.3 | layout generation and extraction |
| netgen | LVS, called by signoff |
| KLayout | DRC, called by signoff, and the project's guard-ring and centroid checks through $PYTHON_EXE |
| xschem 3.4 | schematics and their netlists |
| sky130A at $PDK_ROOT | the process kit |

The project needs `signoff`. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending, which is the one list of unmet figures and unbuilt parts.

The Python package roavol pins numpy, scipy, sympy, optuna, spicelib, matplotlib, pytest and pytest-xdist in pyproject.toml. Every pinned version is served by PyPI, so no substitute was needed.

## Repository

| folder | contents |
|---|---|
| design/ | sampler.json, the one source of sizes |
| cells/ | xschem schematics and their netlists, both generated |
| layout/ | Magic Tcl scripts that draw each cell from the design file, the CDAC array's placement table and the scripts that draw the pictures of the array and of the sampler |
| benches/ | ngspice decks. tone.sp, twotone.sp, track.sp, noise.sp, pedestal.sp and setup.sp, which signoff runs for the specification, and clock.sp, which `signoff sim` runs, hold the sampler, with their post scripts roavol.tone, roavol.track and roavol.noise. ron.sp and unitcap.sp hold the extracted cells. roavol.phase_step runs switch.sp, the phase-step bench of one switch, and roavol.track_hold runs track_hold.sp, its second simulation with continuous tracking. |
| roavol/ | the Python package |
| data/ | nfet_01v8 tables that `make devices` measures with ngspice, committed with their generator roavol.device, and the sizer's corner parameters under data/sizing, measured by roavol.corners, and the CDAC array's weights under data/cdac, read by roavol.weights |
| study/ | the fall-time study's tables and plot, written by `make study` through roavol.study and study/plot.py |
| signoff/ | sign-off configuration, the locked specification and the pending list |
| tools/ | build scripts, the model benchmark, the direct solution of the channel charge, the sampler's characterisation runs, its simulation floor and the KLayout checks of the guard ring and the centroids |
| tests/ | pytest tests, their input cases and planted faults |
| doc/ | the cells (cells.rst), the sampler's schematic and benches (sampler.rst), the model library (model.rst), the fall-time study (fall_time_study.rst), the sizer (sizing.rst), the CDAC array (cdac.rst), the sampler's layout (layout.rst) and the design review (design_review.rst) |

Built files go to build/ and are never committed.
