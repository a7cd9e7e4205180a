# amprect

amprect is a Python library that draws matched layout primitives for SKY130 and builds, from them, the blocks of a UHF energy-harvesting front end for passive tags. The first block is a two-stage differential-drive CMOS rectifier, `rectifier`, and beside it sits the supply monitor, `supply_monitor`, which raises READ_OK and WRITE_OK when the rectified supply reaches 1.0 V and 1.6 V. Each stage (`rect_stage`) is a cross-coupled inverter pair (2 um nfet and 8 um pfet per inverter, L = 0.15 um) between two 0.2 pF coupling capacitors, with the RFP half on the left and the RFN half on the right as mirror images. Stage 1 sits on the substrate and stage 2 in a deep n-well, and the 4 pF storage capacitors Ci and CL are MiM unit arrays below them. Sizes come from `amprect.sizing.rectifier`. The monitor is a current-mode reference on a 1:8 pnp_05v5 pair, a res_xhigh_po divider and two comparators with hysteresis, sized in `amprect.sizing.supply_monitor` (`doc/supply_monitor_sizing.rst`). Its layout is assembled from the primitives by `amprect.blocks.monitor_cells`, and its rows are held to the extracted layout.

Every netlist comes from a Jinja2 template in `templates/`, and every layout from Python that writes a Magic Tcl script. Magic runs in batch with the kit's own start-up file and writes the .mag and GDS views. The benches in `benches/` are ngspice decks that `signoff` runs on the layout extracted with wire resistance and capacitance, and `amprect.measure` repeats their figures from the waveforms they write. `python3 -m amprect.measure wiring NETLIST NET[:PIN] ...` prints the wire resistance from a net's node, or from its terminals of one kind, to every device terminal on it.

## Commands

| command | what it does |
|---|---|
| `make` | installs the package if needed, builds every netlist, Tcl script, .mag and GDS under `build/`, then runs sign-off |
| `make test` | runs the unit tests (pytest) |
| `make check-geometry` | reads each built GDS back (`python -m amprect.verify`), writes its geometry report to `build/report/` and fails on a miss of the four layout invariants that `signoff/geometry.listed` does not list |
| `make benches` | writes the ngspice decks in `benches/` again from their templates |

`bash .ci/run` does what CI does: it installs what it needs into a fresh virtual environment, runs `make test`, builds from source, runs `make check-geometry`, `signoff run` on `signoff/rectifier.toml`, `signoff/supply_monitor.toml` and `signoff/primitives.toml`, and prints the open items.

## Tools

The project needs these on the machine:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC in KLayout and Magic, LVS in netgen, extraction, the specification table and the planted faults) |
| Magic | drawing every cell from the generated Tcl, and writing GDS |
| netgen, KLayout, ngspice | called by `signoff` |
| the sky130A PDK under `$PDK_ROOT` | rules, Magic technology, models |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds the open items a row each with its reason: the parts that are not built yet, and the planted faults that a row misses, with their measured figures.

The Python packages are jinja2, numpy and klayout (the klayout wheel from PyPI), with pytest for the tests.

## Layout

| folder | contents |
|---|---|
| `amprect/` | `tech` (the SKY130 rules, named after the kit's rule numbers), `pattern`, `geometry`, `route`, `magic`, `netlist`, `build`, `primitives/` (matched pair, cross-coupled pair, current mirror, MiM array, res_xhigh_po array, pnp 1:8 cluster, guard ring), `blocks/`, `sizing/`, `measure/`, `verify/` (geometry report and layout invariants, in KLayout Python) |
| `templates/` | one SPICE template per primitive and block |
| `benches/` | ngspice decks written by `make benches` from `templates/benches/`: `rectifier_vout.sp` (the -10 dBm point), `rectifier_sweep.sp` (-20 to -5 dBm), `rectifier_zin.sp` (input R and C), `rectifier_sens.sp` (the power for 1.0 V into 1 MOhm), `rectifier_read.sp` and `rectifier_write.sp` (the power for 1.0 V and 1.6 V into 50 kOhm), `rectifier_vmax.sp` and `rectifier_vmax_1meg.sp` (the power for 2.0 V), `rectifier_sens_free.sp` (one free run from 0 V, the second computation of the sens figure), `rectifier_body.sp` (stage 2 gate voltages, for the body study); for the monitor `supply_monitor_thresholds.sp` (slow ramp), `supply_monitor_startup.sp` (fast rises), `supply_monitor_iq.sp`, `supply_monitor_overvoltage.sp` (VDD at 3.2 V), `supply_monitor_step.sp` (40 ns steps) and `supply_monitor_dip.sp` (40 ns falls from 1.8 V to 1.3 V and to 0.6 V and back); every monitor bench starts the divider at 0 V with a `.nodeset`, which keeps the solver off a false root of the kit's res_xhigh_po model |
| `signoff/` | `rectifier.toml`, `supply_monitor.toml`, `primitives.toml` (one sample of each primitive, with the project's own limits), the locked limits files copied from the lock, `pending`, and `geometry.listed` (the geometry misses that `pending` carries) |
| `views/` | `report/rectifier.json`, the rectifier's geometry report as `make check-geometry` writes it; `lef/rectifier.lef` and `lef/supply_monitor.lef`, the abstracts that `python -m amprect.lef` writes with Magic; `rectifier.sym` and `supply_monitor.sym`, the xschem symbols; `verilog_a/rectifier.va`, a behavioural model of the rectifier's VOUT and PCE against absorbed power and load, written by `studies/rectifier_va_fit.py` and checked against the transistor bench in `tests/test_verilog_a.py`. Sign-off checks that the report and the LEF equal the ones just built |
| `doc/` | `design_review.rst` (review findings and what covers each), `rectifier_sizing.rst` (sizing record and layout), `rectifier_benches.rst` (benches, measured rows, faults), `crossings.rst` (crossings and the 2.0 V point), `supply_monitor_sizing.rst` (the monitor's circuit, sizing, benches and results), `primitives.rst`, and the datasheets `rectifier.rst` and `supply_monitor.rst` |
| `studies/` | sign-off configurations for runs outside CI: the corner crossings, the 2.0 V points, the stage 2 body study and the read and write levels at every corner (`levels.toml`), `cost.py`, which tabulates the core-seconds, transients and simulated time of a sign-off run per bench and per fault entry, `step_accuracy.py`, which holds each bench at its step ceiling against the same deck at T/256, `sens_free.py`, which checks the sens figure at tt against one long free run, and `sizing_sweep.py`, which runs the benches on schematic netlists of other switch widths, lengths and Cc at tt and writes `sizing_sweep.csv`, `layout_sizes.py`, which draws, extracts and runs candidate sizes, `extraction_cost.py`, which times one transient on each extraction, and `switch_fit.py`, which fits the constants of the stage model (`amprect.sizing.stage_model`) to the kit; for the monitor `monitor_devices.py`, which fits the kit figures of its pnps, MOS pairs and resistors (`monitor_devices.csv`), and `monitor_cases.py`, which runs its ramp-rate, amplifier-offset, temperature and leakage cases; `datasheet_plots.py`, which draws the datasheet plots and tables; `rectifier_va_fit.py`, which fits the Verilog-A model |
| `tests/` | pytest; `tests/cases/` for inputs we write, `tests/faults/` for planted faults |

The build writes `build/tcl/CELL.tcl`, `build/mag/CELL.mag`, `build/gds/CELL.gds` and `build/spice/CELL.spice`. Nothing under `build/` is committed.
