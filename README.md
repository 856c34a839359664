# sg13g2_mcml

sg13g2_mcml is a MOS current-mode logic (MCML) cell library for IHP SG13G2 at 1.2 V.
It serves the retiming path and the divide-by-two of an optical-link receiver, where static CMOS runs out of speed.
Every gate steers a constant tail current into one of two rppd loads, so each signal is a pair of wires (X and X_N) that swings between VDD and VDD − ΔV.

Cells are Tcl procedures that place Magic's SG13G2 device generators in a fixed frame.
The same Tcl package writes each cell's CDL from its device list and sizes, never from the layout.
The characteriser simulates the extracted cells at every corner of the specification and writes the Liberty and Verilog views, timed at the differential crossings (doc/characterisation.rst).
The sizing loop sets each cell's tail current and pair width against ngspice at the library's swing and densities (doc/sizing.rst).
The frame is described in doc/frame.rst, the routed block in doc/block.rst, the two-level stack, the library swing and the level shifter in doc/stack.rst, and the findings of the plan's review with the runs that cover them in doc/design_review.rst.

## What it needs

| tool | used for |
|---|---|
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | Magic tech and generators, KLayout DRC deck, ngspice models |
| Magic | layout, GDS and LEF |
| KLayout (`$PYTHON_EXE` with the `klayout` module) | EXTBlock over the rppd loads, the block's GDS |
| OpenROAD | placing and routing the block |
| OpenSTA (`sta`) | timing a row of cells against the Liberty files (`scripts/path_check.py`) |
| Icarus Verilog | elaborating the block's netlist against the Verilog models |
| ngspice | characterisation, benches and study decks |
| tclsh 8.6 with tcllib | CDL, site LEF, characterisation, Liberty and Verilog |
| Python 3.11 or later with pytest and numpy | tests, and the TOML reader of the characteriser |
| `signoff` | the project's sign-off |

`signoff run signoff/sg13g2_mcml.toml` is the sign-off.
Only a run whose last line is SIGNOFF PASS is signed off.
Until then the open items stand in signoff/pending, a row each with its reason.

## Use

    make         # build the library from source and run the sign-off
    make test    # run the tests

`make sizes` sizes every drawn cell anew with the sizing loop and writes sizes/CELL.tcl (doc/sizing.rst), in rounds until the sizes no longer move with the wiring of their own layout; `make views` runs the same loop into build/sizes, and the sign-off checks that the committed sizes are the ones it writes.
`make views` builds the cells and their views without the sign-off. It runs `signoff extract` on each cell and characterises the extracted netlists on every core (`MCML_JOBS=N` sets fewer), printing the number of ngspice runs and their time.
`make accuracy` checks every grid point of the rebuilt Liberty files against single edges that `scripts/liberty_check.py` simulates at a fine step (doc/characterisation.rst); the tests run the same check at three points of every corner.
`python3 scripts/path_check.py signoff/sg13g2_mcml.toml OUT` times four mcml_buf_1 in a row on transistors and in OpenSTA at every corner, and fails when STA is more than 10% short or finds a max_transition violation (doc/characterisation.rst).
`make block` places and routes the block of every drawn row cell with OpenROAD (doc/block.rst), and stops when OpenROAD finds a cell's LEF and Liberty pins unequal.
`make commit-views` copies the rebuilt LEF, CDL, Liberty and Verilog over the committed ones after a change that moves them; the sign-off checks that the two agree.
`scripts/run_deck.sh benches/study/NAME.sp` runs a study deck on the committed CDL with the kit's models, in its own folder under build/study.
`python3 scripts/stack_study.py COMMAND` runs the stack study (doc/stack.rst) on at most eight cores (`MCML_JOBS=N` sets fewer) and prints its tables: `windows`, `shifters`, `tied` (the buffer's tied copy of the shifter), `standin` (one operating point of the stand-in for mcml_bias) and `stage` (the ring of the extracted buffer, written to sizes/stage_delay.tcl).
`python3 scripts/operating_point.py map` maps swing against pair length at held current (NM, mismatch, windows, threshold margins and the buffer's floor), and `decide` takes the two fastest points that hold every rule through the shift schemes (`scripts/shift_schemes.py`) and the schematic divider (`scripts/divider_probe.py`) to the library's operating point (doc/stack.rst).
Both script files also run alone, on one point: `python3 scripts/shift_schemes.py schemes --point 0.35,0.13,3,2.5 --stage-ps 200` and `python3 scripts/divider_probe.py --swing 0.35 --length 0.13 --density 3 --lower 2.5 --shifter shifter_sw48`.
`make views` also writes the stand-in for mcml_bias from sizes/library.tcl (`scripts/write_standin.tcl`); `make commit-views` copies it to benches/vn_standin.sp, and the configuration's fixture must equal it.

## Layout of the repository

| folder | content |
|---|---|
| block/ | the block's netlist generator, OpenROAD script and GDS writer |
| tcl/mcml/ | the Tcl package: rules and frame numbers, frame, devices, level shifter, sizes reader, sizing loop, schematic writer, build, characteriser, Liberty and Verilog writers |
| cells/ | one Tcl file per cell: its ports, device list and layout procedure |
| sizes/ | each cell's sizes, written by the sizing loop; the library's swing, densities, replica and shifter in sizes/library.tcl; the stage delay in sizes/stage_delay.tcl |
| cdl/, lef/, lib/, verilog/ | committed views, generated by `make` |
| benches/ | ngspice benches that `signoff run` runs at every corner; benches/sizing holds the sizing loop's decks, benches/study the study decks |
| signoff/ | the configuration, the locked limits copy and the pending list |
| scripts/ | batch Magic, KLayout and ngspice drivers, the sizing loop's driver, the Liberty check, the stack and operating-point studies, the shift schemes and the divider probe |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/faults the planted faults |
| doc/ | frame, block, characterisation, noise margin, stack study, sizing, design review |
