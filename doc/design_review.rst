Design review
=============

The plan was reviewed once before any design work (findings R1 to R10), and a second reading of the plan and the specification found four more cases (C1 to C4).
The review of the first frame and cell found D1 to D3, a later reading E1 to E6, the review of the stack study's choice F1 to F5, the review of the plan's change after it G1 to G5, two probes beside that review H1 to H3, the review of the operating-point change J1 to J4, and faults found in the committed views K1 onward.
This table keeps each finding with the case that fails, how bad it is, what was done about it, and the test or run that covers it.
A finding that nothing covers yet names its row on ``signoff/pending``.

Runs named below:

* ``signoff run signoff/sg13g2_mcml.toml``, the whole sign-off, on the committed sources.
* ``scripts/run_deck.sh benches/study/headroom_cold.sp``, the schematic of mcml_buf_1 (``cdl/mcml_buf_1.cdl``) at ss, 1.08 V, with worst-case resistors and VN from the stand-in for mcml_bias, at −40, 25 and 125 °C.
* ``scripts/run_deck.sh benches/study/headroom_replica.sp``, the same with VN set at each temperature for a swing of exactly 0.35 V, as mcml_bias is to hold it.
* ``scripts/run_deck.sh benches/study/follower_settle.sp``, the buffer's follower alone at ss, 1.08 V, driving one series-device gate, at the buffer's sink current (1.8 µA) and at 0.45·I_S (22.5 µA).
* ``python3 scripts/stack_study.py windows``, ``shifters``, ``tied``, ``standin`` and ``stage``, the stack study at held current (``doc/stack.rst``).
* ``make sizes``, the sizing loop on every drawn cell, and ``tclsh scripts/size_floor.tcl``, one floor by the same measure (``doc/sizing.rst``).
* ``python3 scripts/operating_point.py map`` and ``decide``, the operating-point study at held current, with ``scripts/shift_schemes.py`` and ``scripts/divider_probe.py`` (``doc/stack.rst``).

The figures of C1 and D1 to D3 came from the first three decks on the buffer before the stack study (commit 9c5e144), with its follower and a 0.35 V swing; the decks now read the redrawn buffer and give other numbers.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The thesis's rules (NM ≥ 0.4·ΔV, ΔV below threshold, pair at 2·Lmin) put a delay floor of 145 to 300 ps under a buffer stage at 1.2 V, against 43 to 68 ps for sg13g2_inv_1, and a divider near 3 GHz at best.
     - purpose of the library
     - Rules kept with the thesis's own fallback: the sizing loop finds the floor at 2·Lmin and shortens the pair only below it. The divider's 4.5 GHz row binds.
     - ``mcml::size`` finds the floor at 2·Lmin and shortens the pair toward Lmin only below it (``tests/test_size.py``: a required delay below the floor at 2·Lmin takes a shorter pair and says so, one below the floor at Lmin is sized at the fastest point with its shortfall written). The sized buffer's floor is 600 to 762 ps at 2·Lmin, and its ring stage 742 to 980 ps, 22 to 48 times the kit's inverter (``doc/sizing.rst``). The divider's row stands: ``sg13g2_mcml:spec:toggle``
   * - R2
     - A replica of a one-level cell carries 10 to 12% more current than two-level tails at one VN, and with a VREF that follows VDD the latch swing falls to about 0.23 V at the slow corner.
     - wrong results
     - Two-level replica with the cells' own shifter; one-level cells carry an always-on series device; VREF independent of VDD; swing rows for AND2 and the latch.
     - mcml_buf_1 is drawn with its series device and follower, and lvs matches it (whole sign-off); the replica and the rows are not built: ``unbuilt:review:R2``
   * - R3
     - The bias amplifier's NMOS inputs near 0.9 V cannot pull VN down to 0.44 V, so ΔV settles at 0.347 V typical and 0.463 V at ff, 1.32 V, −40 °C.
     - wrong results
     - The amplifier drives a PMOS source into a diode-connected tail copy whose gate is VN; the bias bench also runs at ff.
     - not built: ``unbuilt:review:R3``
   * - R4
     - AND2 puts two drains on Y and one on Y_N, so each wire's 50% point moves about 5 ps off the crossing and the arcs check fails.
     - wrong results
     - ``mcml::tree`` adds an off dummy to the lighter output; a crossing-skew bench compares both timings.
     - the crossing-skew bench (``benches/crossing_skew.sp``, stretch row ``crossing_skew``, whole sign-off) shows that even the buffer, whose pair gives each output two drain strips of the same size, puts each wire's 50% point up to 27.2 ps off the crossing at slow_1p08V_125C, because the pair's common source dips as the inputs cross (``doc/characterisation.rst``); the arcs it moves past the arcs check stand on ``signoff/pending`` as ``tool:`` rows. The tree mapper's dummies are not built: ``unbuilt:review:R4``
   * - R5
     - The upper ON device sits near V_DSAT whatever the sizing, and the shift window of 0.15 to 0.45 V was wrong.
     - blocks the library
     - The 50 mV rule holds for the tail, shifter and lower pair; the window is 0.25 to 0.40 V; the follower runs at low density.
     - ``scripts/stack_study.py windows`` measures the window at held current at every corner from −40 to 125 °C (195 to 405 mV for an upper pair at 0.5 µA/µm over a lower pair at 2.5 µA/µm, ``doc/stack.rst``), and the library shifter holds every row of that stack; the sized buffer (0.6 µA/µm) keeps 67.8 mV on its tail and 76.4 mV on its series device at worst (``headroom_buf``, whole sign-off), and its upper ON device is judged through the gain and NM rows, which pass
   * - R6
     - The block listed cells drawn last, so it could not link while only the first four existed.
     - blocks the library
     - The block netlist is generated from the drawn cells; undrawn cells stand as ``unbuilt:`` rows.
     - ``block/netlist.tcl`` writes the block's netlist from the drawn row cells of the configuration and refuses a cell it does not know; ``tests/test_block.py`` checks that every drawn row cell is instantiated; the block of 12 mcml_buf_1 passes ``routed`` (doc/block.rst)
   * - R7
     - A bias fixture on the cell's VDD doubles its static current and breaks the leakage check.
     - blocks the library
     - The fixture has a supply source of its own; leakage is the measured static current of the cell.
     - the stand-in fixture in ``signoff/sg13g2_mcml.toml`` is fed from its own source ``vfixture``, and the characteriser's leakage is the measured static VDD power of the extracted cell in each state; the arcs check finds both states and the mean equal to its own runs at every corner (whole sign-off)
   * - R8
     - A one-site filler whose NWell stops at its edges is 0.48 µm wide, under NW.a.
     - blocks the library
     - NWell and pSD reach past both side edges by a fixed overhang.
     - the frame's NWell reaches 0.39 µm past both edges (``doc/frame.rst``) and the abutment check passes for mcml_buf_1 in every flip (whole sign-off); the filler is not drawn: ``unbuilt:review:R8``
   * - R9
     - A datasheet made from ``spec/values.csv`` reads a stale or missing file on a clean build.
     - wrong results
     - The datasheet's figures come from the project's own runs inside ``make``.
     - not built: ``unbuilt:review:R9``, ``unbuilt:view:datasheet``
   * - R10
     - The kit's grids at two corners need about 4.3 core-hours of ngspice, and a fault rebuilt with ``make`` repeats it.
     - blocks CI
     - 5 × 5 delay grids and 3 × 3 constraint grids; faults rebuild only their cell; CI prints each stage's time.
     - every fault rebuilds only mcml_buf_1 (``make -B build/magic/mcml_buf_1.done build/gds/mcml_buf_1.gds``), CI prints stage times, and the characteriser uses 5 × 5 delay grids and prints its runs and time (``doc/characterisation.rst``). There are no constraint tables yet, since no sequential cell is drawn

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Tail headroom is judged only at 125 °C, but slow silicon that is cooler has less of it, since the shift and the series device's V_GS grow as it cools. The study run confirms it for mcml_buf_1 at its provisional sizes: tail V_DS − V_DSAT is 50.2 mV at 125 °C, 2.2 mV at 25 °C and −28.2 mV at −40 °C (triode), and the swing falls from 0.357 to 0.298 V, while the series device keeps 98 to 279 mV more than it needs.
     - wrong results
     - The locked corners cannot change here, so the configuration adds five headroom rows at 50 mV that hold at −40, 25 and 125 °C at each corner. The circuit fix (a shift that does not grow as it cools, or a taller tail budget) belongs to the sizing and bias work.
     - the rebuilt buffer's tail keeps 65.7, 110.4 and 185.8 mV at ss, 1.08 V and −40, 25 and 125 °C with VN from the replica stand-in (``headroom_buf``, whole sign-off), and the tail rows pass at every corner and temperature; the AND2 and latch rows wait for their cells
   * - C2
     - The sizing loop would pick ΔV per cell, so a buffer sized at 0.35 V driving a latch sized at 0.45 V leaves about 0.23 of the latch's swing as margin, and no check simulates the pair of cells.
     - wrong results
     - The swing is one value in ``sizes/library.tcl``. A cell's sizes file that sets its own swing is refused, and every input level in the configuration must be the library's swing.
     - ``tests/test_sizes.py`` and ``tests/test_levels.py``; ``mcml::size`` takes the swing from ``sizes/library.tcl`` and moves only I_S and the pair (``doc/sizing.rst``); the replica of mcml_bias is not built: ``unbuilt:review:C2``
   * - C3
     - With the noise-margin rule the divider needs pairs shorter than 2·Lmin for its 4.5 GHz row, and a ``rule:pair_length`` row for that could never clear, so no release could be cut. Even at L = 0.13 µm the plan's probe reached 4.5 GHz only at NM 0.36·ΔV.
     - blocks a release
     - A pair shortened as Section 3.4 of the thesis permits is to be recorded in the datasheet rather than as a pending row, and a latch structure (peaked loads, or a hold pair sized apart) that toggles at 4.5 GHz with NM ≥ 0.4·ΔV is to be simulated before the latch is drawn.
     - not built: ``unbuilt:review:C3``, ``unbuilt:cell:mcml_latch_1``, ``unbuilt:cell:mcml_div2_1``
   * - C4
     - The five locked headroom rows have a minimum of 0 mV where the plan asks for 50 mV, so a tail with 2 mV to spare (mcml_buf_1 at ss, 1.08 V, 25 °C in the study run) would pass.
     - wrong results
     - Five rows of the configuration bound the same figures at 50 mV, also cold (see C1), and ``mcml::size`` is to take the same limit as a constraint.
     - the rows are in ``signoff/sg13g2_mcml.toml``, and the buffer's pass (whole sign-off); ``mcml::size`` takes the ``headroom_buf_tail`` limit for the tail, series device and shifter at every corner and temperature, and refuses a point at 49 mV (``tests/test_size.py``); the AND2 and latch rows wait for their cells: ``unbuilt:review:C4``

Review of the first frame and cell
----------------------------------

The frame and mcml_buf_1 changed the plan in places (an 18.48 µm frame, a source follower for the series gate, one library swing, the 50 mV rows, pins on track crossings).
One fresh reading of the plan and these changes hunted for faults, with schematic runs, and found three.
The project's study decks above repeat its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The follower's shift falls by about 0.75 mV/K, from 0.453 V at −40 °C to 0.329 V at 125 °C, so at ss the tail and the series device cannot both keep 50 mV above V_DSAT over temperature at the provisional sizes. With VN set for a 0.35 V swing the tail has −50.6, −8.0 and 53.8 mV at −40, 25 and 125 °C, while the series device has 276, 210 and 99 mV (``headroom_replica.sp``). Straight-line estimates put the shift that serves both between 0.28 and 0.33 V over the whole range, narrower than the plan's 0.25 to 0.40 V. In the review's own resizing runs, which are not kept in the project, only a tail four times as wide reached 50 mV at both ends, with no margin.
     - blocks the library
     - A study of the level shift over temperature before AND2 and the latch are drawn, aiming at 70 mV of schematic margin so that extraction cannot take it all. The cold rows stay.
     - the level-shift study at held current chose a shifter that holds the tail and lower rows of the rule-sized stack at every condition (``doc/stack.rst``), and the rebuilt buffer's tail keeps 65.7 mV at ss, −40 °C (whole sign-off); the sized buffer's series device keeps 76.4 mV at fast, 1.32 V, 125 °C (``doc/sizing.rst``)
   * - D2
     - The stand-in fixture's diode copy of the tail runs at V_DS = VN, about 0.42 to 0.46 V, while the cell's tail runs at 0.11 to 0.28 V, so the tail carries 39.9, 43.6 and 47.3 µA at −40, 25 and 125 °C at ss rather than 50 µA (``headroom_cold.sp``). The fixture's swings of 0.298 to 0.357 V are the fixture's, and it hides the worst headroom: with the swing held at 0.35 V the cold tail falls from −28.2 to −50.6 mV.
     - wrong results
     - Judge headroom and swing with VN held for the library swing (as ``headroom_replica.sp`` does), report the tail current as measured, and replace the stand-in by mcml_bias.
     - every bench takes VN from the replica stand-in, which holds the swing at 0.30 V (``benches/vn_standin.sp``); ``tests/test_standin.py`` checks the tail current against 0.30 V over the load's resistance at ss, −40 °C within 1% and shows that the diode fixture misses it by more than 10%; the stand-in stays until mcml_bias passes: ``unbuilt:cell:mcml_bias``
   * - D3
     - The buffer's follower is a DC bias, too slow to be the shifter of a lower-level input. At its 1.8 µA sink it takes 1.7, 1.9 and 2.5 ns to make 90% of its fall into one 8 µm gate; at 22.5 µA it takes 0.14 to 0.18 ns, but its shift grows to 0.528, 0.495 and 0.440 V (``follower_settle.sp``), which puts the buffer's tail in triode. So either the two-level cells copy the buffer's follower and are too slow, or the buffer stops copying their stack and one VN no longer gives every cell the same current.
     - blocks the library
     - Define the shifter once for the library (widths, length, sink ratio) in the same study as D1, including the latch's clock edge rate, and let the buffer's series gate come from that shifter. Add a bench that compares the tail currents of the buffer and AND2 at one VN.
     - the shifter is defined once in ``sizes/library.tcl`` and drawn in the buffer as its tied copy (lvs, whole sign-off), and the chosen shifter settles within one stage delay at every condition (``scripts/stack_study.py shifters``); the bench comparing the tail currents of the buffer and AND2 waits for AND2: ``unbuilt:review:D3``

Later reading
-------------

Findings E1 to E6 came from one reviewer who saw only the requirements and the changed plan.
E2 and E4 belong to the stack study, E6 to the characteriser and E1 to the sizing loop; E3 and E5 belong to mcml_bias and enter this table with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The plan both sized a cell with no feasible point at its fastest point and made the same case an error that writes no sizes. With the latch's required delay below the floor at Lmin, the latch could not be sized, then no combinational cell that takes its delay, and ``make sizes`` would fail CI.
     - blocks the library
     - One behaviour: below the floor at Lmin the cell is sized at its fastest point that meets every other constraint, with the shortfall written; an error only when no point meets the other constraints.
     - ``tests/test_size.py``: a required delay below the floor at Lmin gives sizes with the shortfall written and no error, also when Lmin itself has no density that meets NM and when the fastest current breaks headroom; a case where no point meets NM fails and names ``nm0_ratio`` and its shortfall. The buffer's own sizing needed no shortening (``doc/sizing.rst``)
   * - E2
     - An I·R shifter fed from the input pin draws its DC current through the driver's load. At fan-out 1 the driver's levels fall about 150 mV, and with a speed-up capacitor the last 0.1·ΔV of an edge creeps in over about 12 ns.
     - wrong results
     - No input pin takes DC current, so a shifter presents only gates. The shifter must settle within 5% of ΔV within one stage delay, also after 64 equal bits. A bench drives one and four shifted inputs from an extracted buffer.
     - ``drive_shifted`` (extracted mcml_buf_1 driving one and four stacks through the library's shifter, every corner, whole sign-off) bounds the fall of either driver level at 1 mV and measures 0.2 µV at most, and ``tests/test_dc_benches.py`` plants a shifter that takes its current through 7.5 kΩ from the pin, which the bench shows as a drop of more than 10 mV. Settling is measured by ``scripts/stack_study.py shifters``, and the chosen shifter settles within one stage delay after one and after 64 equal bits (``doc/stack.rst``)
   * - E4
     - With one VN per domain the replica fixes the tail's current density, so a cell's tail width is not a free knob: a wider AND2 tail carries more current (75 µA instead of 50 µA, a 0.45 V swing).
     - wrong results
     - Tail density and length are library values set by the stack study, and a cell's tail width is I_S over that density.
     - ``sizes/library.tcl`` gives 2.5 µA/µm at L = 1 µm (``doc/stack.rst``), the replica stand-in holds its 12 µm tail at ΔV/R, and ``mcml::sizes::check_tail`` refuses a cell whose tail is more than 1% off I_S over the density or of another length (``tests/test_sizes.py``, cases just past 1% both ways); the lower density is a library value too (``check_lower``). ``mcml::size`` sets the tail and series widths from the current at these densities, in whole fingers of the replica's widths, and only moves the current and the pair (``doc/sizing.rst``)
   * - E6
     - Four corners double the characterisation. A fixed 5 ns window at a 1 ps step took 1.2 s of ngspice per grid point of the extracted buffer, so 16 cells need about 130 core-minutes, over an hour on 2 cores.
     - blocks CI on small machines
     - The characteriser sets each run's window from a settling time calibrated per corner and cell, runs on every core, and prints its time. Its budget is 20 core-minutes per corner for the whole library.
     - ``tclsh scripts/characterise.tcl . signoff/sg13g2_mcml.toml OUT`` takes 92 to 102 ngspice seconds for mcml_buf_1 at four corners (112 runs), about 25 core-seconds per corner and cell, 15 s on 8 jobs and 47 s on 2, now that the step is bounded by the edge (69 to 71 ngspice seconds before). The kit's .spiceinit leaves ngspice at two OpenMP threads, which spin: on 8 jobs the runs took 611 ngspice seconds until every run folder got ``set num_threads=1`` (``doc/characterisation.rst``)

Review of the stack study's choice
----------------------------------

The study's choice (``doc/stack.rst``) changed the plan's open values, so one fresh reviewer who saw only the plan and a summary of the choice hunted for faults, with schematic runs of its own that are not kept in the project (ideal loads, and VN solved so that the tail carries exactly I_S = 30 µA, as mcml_bias is to hold it).
It reported five findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With the tail current held at 30 µA, the tail of a stack on S4 keeps only 5 to 18 mV at ss, 1.08 V, −40 °C for pair densities of 2 to 3 µA/µm (9 mV at 2.5), and −15 mV at 4. The window at held current is about 268 to 415 mV, while S4's shift spreads from 311 to 456 mV, so no follower fits it with margin. The study's 71 mV comes from the stand-in fixture, whose tail carries less current cold (F4).
     - blocks the library
     - A shift whose spread lies well inside the window, for example an I·R shift with its current from the replica whose sink keeps headroom at the low input level (S2 fails there only through its sink), and windows quoted at held I_S.
     - ``scripts/stack_study.py shifters`` measures every candidate at held current and chose one whose shift stays inside the window at every condition: at the rule-sized stack the tail keeps 64 mV and the lower ON device 80 mV at worst; the rebuilt buffer's tail keeps 65.7 mV at ss, −40 °C (whole sign-off)
   * - F2
     - The buffer's gain at 125 °C is 2.07 to 2.15 at 2.5 µA/µm and 1.90 to 1.95 at 4 µA/µm, so NM at ss, 125 °C is 0.35·ΔV and 0.31·ΔV; A_v reaches 2.4 at ΔV = 0.30 V only near 0.5 µA/µm (60 µm per side). At ΔV = 0.35 V and 2.5 µA/µm it reaches 2.43.
     - blocks the library
     - Show A_v ≥ 2.4 at ss, 125 °C before a swing is chosen; the nearest passing point is 0.35 V at 2.5 µA/µm or less, and the plan must say at which corners the swing is to stay under threshold.
     - the sizing loop moved the buffer's pair to 0.6 µA/µm at the 0.30 V swing, and the extracted buffer has a gain of 2.58 and NM0 of 0.4009·ΔV at slow_1p08V_125C (whole sign-off, ``doc/sizing.rst``); the swing stays 109 mV under the input device's threshold at worst
   * - F3
     - A divider of two latches at L = 0.26 µm with one S4 per clock wire sees ±165 mV of shifted clock at 0.5 GHz and ±81 mV at 4.5 GHz at ss, 125 °C, and divides up to 0.75 GHz against 1.0 GHz with an ideal shift. Its 6 µA sink slews the falling edge.
     - blocks the divider
     - Size the sink for slew (C·ΔV over a stage delay, tens of µA per wire) or feed the edge forward, and state the current.
     - the chosen shifter (SW48 of ``doc/stack.rst``, a 48 µA sink under a 192/1 µm follower) settles within one stage delay at every condition and passes ±232 mV of a 4.5 GHz clock at worst, at 111 µA and about 300 fF of pin load per input pair; the divider is not drawn: ``sg13g2_mcml:spec:toggle``, ``unmet:study:shifter_pin_load``
   * - F4
     - The stand-in's ideal 50 µA into the 20 µm diode gives the tail 20.4 µA at ss, −40 °C and 31.4 µA at ff, 125 °C, because the tail sits at V_DS of 0.1 to 0.6 V and the diode at its V_GS. Every bench before mcml_bias sees swings of 0.20 to 0.31 V, and headroom about 40 mV better than at 30 µA.
     - wrong results
     - A stand-in that holds I_S (a replica stack with an ideal amplifier), and the windows rerun with it.
     - the replica stand-in (``benches/vn_standin.sp``) holds the swing, so the tail carries ΔV/R (27.2 to 33.2 µA over the conditions); ``tests/test_standin.py`` compares it with a second simulation of the load, and ``scripts/stack_study.py standin`` shows one operating point at every condition
   * - F5
     - The buffer spends 6 µA (20% of I_S) on a static gate level, where a quarter-width follower and sink give the same shift for 1.5 µA. Two-level cells add about 12 µA (40%) for their two shifters. The frame is 44 tracks tall where the plan estimated 27 to 35.
     - cost
     - Scale the buffer's shifter down, and state the frame's height against the estimate in the frame study.
     - the buffer's tied copy of the shifter is scaled to 1.4 to 1.7 µA, the least current whose shift stays within 5 mV of the library shifter's (``scripts/stack_study.py tied``); its follower's narrow fingers need 8 of them, and the buffer grew from 28 to 40 sites to hold them (``doc/stack.rst``). The frame's height is for the frame study: ``unbuilt:study:frame``

Review of the change after the stack study
------------------------------------------

The plan changed in five places after the stack study (the faster family's terms, the level-shift study, the sizing loop's variables, the tables' accuracy, a stand-in that holds the swing), and one fresh reviewer found G1 to G5.
G4 belongs to the characteriser; G1, G2, G3 and G5 belong to the level-shift study.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The change let the sizing loop widen a cell's lower device to win cold tail headroom. The replica in mcml_bias has the same stack and keeps 5 to 18 mV at ss, 1.08 V, −40 °C whatever the loop does, a widened cell's tail sits 32 to 77 mV above the replica's, and a wider lower device loads the shifter.
     - blocks the library
     - The lower pair's density is a library value, fixed with the tail density by the level-shift study; the loop moves only I_S and the upper pair.
     - ``sizes/library.tcl`` gives the lower pair 2.5 µA/µm (``doc/stack.rst``); the buffer's series device and the stand-in's replica take it, and ``mcml::sizes::check_lower`` refuses a series device more than 1% off (``tests/test_sizes.py``, cases just past 1% both ways). ``mcml::size`` moves only I_S and the upper pair (``doc/sizing.rst``)
   * - G2
     - A shifter that settles in 0.74 to 1.73 ns makes the CLK and B arcs, timed from a settled state, hold for no clock above 0.3 to 0.7 GHz, and nothing in the views says so.
     - wrong results
     - A lower-level pin carries a min_pulse_width, high and low, equal to its shifter's 5% settling time at each corner; a latch bench at a 1 GHz clock compares CLK to Q with the Liberty value.
     - not built, since no cell with a lower-level pin is drawn: ``unbuilt:review:G2``. The chosen shifter's settling after 64 equal bits, 183 to 280 ps over the conditions (``scripts/stack_study.py shifters``), is the figure that the min_pulse_width will carry
   * - G3
     - The window (268 to 415 mV at held current) was measured at 2 to 4 µA/µm, where NM at ss, 125 °C is 0.38·ΔV; a pair dense enough for NM has a smaller V_GS, which moves the window's lower edge down, so the study aimed at a window that no rule-sized cell has.
     - wrong results
     - Measure the window and every candidate at pair sizes that meet NM, condition by condition, with a follower scaled to sit inside it.
     - ``scripts/stack_study.py windows`` measures the window at held current for upper pairs from 0.5 to 8 µA/µm with the upper pair's gain at ss, 125 °C (2.57 at 0.5 µA/µm over a lower pair at 2.5, window 195 to 405 mV), and ``shifters`` measures every candidate, scaled followers among them, at that stack and at the buffer's, at every condition (``doc/stack.rst``)
   * - G5
     - "One stage delay" had two values in the plan, 173 to 185 ps and 238 to 304 ps, so a shifter settling in 220 ps passes one and fails the other, and a sink sized for slew differs by 1.8 times.
     - wrong results
     - The stage delay is the ring period of mcml_buf_1 over ten at each condition, stated once, and every ratio is taken from it.
     - ``scripts/stack_study.py stage`` writes ``sizes/stage_delay.tcl`` from the ring bench on the extracted buffer (742 to 980 ps over the nine conditions for the sized buffer, 215 to 281 ps for the first one), and the settling rule reads it; ``tests/test_stack_study.py`` judges a settling time between 173 and 304 ps at slow_1p08V_125C against that condition's own ring figure and refuses a stage file with a condition missing, doubled, unknown or garbled
   * - G4
     - A characteriser that swapped Y and Y_N would file every delay under the other edge. In a symmetric cell rise and fall agree within a few percent, so a check of delay values passes, and signoff's arcs check, which would see it, stands pending with ``tool:`` rows.
     - wrong results
     - The second run takes each arc's sense and table from the written Liberty and checks the sign of the output pair after its edge.
     - ``scripts/liberty_check.py`` does so at three points of every corner on the committed Liberty (``test_tables_agree_with_single_edges``); a copy characterised with ``tests/faults/liberty_output_swap.patch`` fails it on the sign and an unpatched copy passes (``test_swapped_outputs_fail_the_check``), and a swap in the deck's own probes stops the characteriser on a negative delay (``test_swapped_probes_stop_the_characteriser``)

Probes beside that review
-------------------------

Two schematic probes run beside the review of the change, one of the shift window at held current and one of the divider with an unshifted clock pair, found H1 to H3.
H1 belongs to the stand-in and mcml_bias and enters here; H2 and H3 belong to the latch and the speed study and enter with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A shifter's sink at VN puts a positive path into any loop that sets VN: raising VN raises the sink current and the shift and lowers the tail's V_DS. With a 6/1 µm follower on a 24 µA sink at ss, 1.08 V, −40 °C no VN let the tail hold 30 µA, and an ideal loop ran VN to VDD and turned the stack off.
     - blocks the library
     - The stand-in and mcml_bias are shown to have one operating point at every condition, started from all nodes at 0 V; the bias bench includes the power-up at ss, −40 °C.
     - the stand-in bounds its amplifier's current at twice the replica's, as mcml_bias's PMOS source will, and ``scripts/stack_study.py standin`` shows one crossing of the open loop and a power-up from 0 V that ends at the operating point at every condition; ``tests/test_standin.py`` runs that check at ss, −40 °C and keeps the H1 shifter as a case that it must refuse. mcml_bias's own bench is not built: ``unbuilt:cell:mcml_bias``

Review of the operating-point change
------------------------------------

The sized buffer showed what the rules cost at 0.30 V and 2·Lmin, and the plan changed: the swing, the pair length and the shift are chosen together by an operating-point study, the shift has to follow the two-level window, and a mismatch row at the slow hot corner was added.
One fresh reading of the change, with small threshold runs, found J1 to J4, and the operating-point study (``doc/stack.rst``, "The operating point") covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - The study picks a short pair while the buffer, sized before the latch at its own floor, stays at 0.26 µm, where its threshold at its operating point is 375 to 399 mV at three sign-off corners, so the loop finds no point that meets the threshold rule at a wider swing and ``make`` stops. A lower pair at 0.26 µm is an input device too and fails by as much.
     - blocks the library
     - The pair length is a library value for every input pair and the series device, chosen once by Section 3.4 at the divider latch's required delay; combinational cells take the latch's stage delay.
     - ``python3 scripts/operating_point.py map`` measures each swing at one length for the upper pair, the lower pair and the series device, and runs the sizing loop's floor with the library's pair length moved, so that the loop's series device takes it too. ``decide`` picks one length for the library. The length as a value of ``sizes/library.tcl`` that ``mcml::size`` reads for every cell is not built: ``unbuilt:review:J1``
   * - J2
     - The threshold rule's pass depends on an unstated convention: at 0.40 V and 0.18 µm the threshold is 351 to 357 mV at ff, 1.32 V, 125 °C yet passes at the four sign-off corners, and the margin at 0.13 µm is 10 to 15 mV before the swing's own spread.
     - wrong results
     - The threshold is the model's, of the ON device at its own operating point, at all nine conditions and for every input pair; ΔV at its largest (the bias cell's allowed error included) plus three standard deviations of the pair's threshold mismatch must stay below it.
     - ``operating_point.py map`` takes that margin for the upper and the lower ON device at the nine conditions, with the 5% of ``bias_swing_error`` and the mismatch from 30 samples, and only points that keep it are ranked. Today's lower pair (the buffer's series device) misses it by 24 mV at ff, 1.32 V, 125 °C, and 0.40 V misses it at every length. ``tests/test_operating_point.py`` fails a pair 0.1 mV past its margin, picks the least margin in both orders and checks the sampled spread against the kit's area term. The bench for every input pair inside the sign-off is not built: ``unbuilt:review:J2``
   * - J3
     - At 0.40 V and 0.13 µm the cold slow window tops out at 305 mV, while an sg13_lv_nmos follower at L = 1 µm shifts 0.44 V at 1 µA/µm and 0.30 V only at 0.005 µA/µm, and a gate-only bias line sets only its current.
     - wrong results
     - The plan names an upward term: an NMOS then a PMOS follower with an I·R between them, or a level line with its own drop and current budget.
     - ``python3 scripts/operating_point.py decide`` runs ten schemes of ``scripts/shift_schemes.py`` at the two best points. At 0.35 V and 0.13 µm the follower SW48 shifts 227 to 393 mV and leaves the tail −22 mV at ss, 1.08 V, −40 °C; the NMOS-then-PMOS family (NIP) keeps the stack's rows but its sink leaves saturation at ss, 1.08 V; the schemes whose level comes from a line hold every row, and LINEC140 (an NMOS follower, an I·R rise carried by a PMOS source whose gate is the level line, and a coupling cap_cmim for the edge) also settles within 0.61 of a stage at 147 µA a pair and 39 fF of pin load. ``python3 scripts/shift_schemes.py line`` shows one operating point of each line at the nine conditions and a power-up at ss, 1.08 V, −40 °C that ends there. mcml_bias's own line is not built: ``unbuilt:cell:mcml_bias``
   * - J4
     - The change read as if shortening reached 4.5 GHz, while the probe under every rule reached 2.0 GHz at 0.40 V and 0.13 µm, and a latch output carries about twice the one-level probe's load.
     - wrong results
     - The toggle row stays pending for rule-sized cells, and points are ranked by a schematic divider's toggle rate at both slow corners as well as by the one-level stage.
     - ``decide`` ranks the points that hold every rule by the buffer's floor and runs the schematic divider (``scripts/divider_probe.py``, 64 cycles with every half-cycle at 0.9·ΔV, 5 fF per wire) at both slow corners: 0.6 GHz at 0.35 V and 0.13 µm with LINEC140 on the clock, 0.125 and 0.15 GHz for today's library. ``tests/test_divider_probe.py`` fails a half-cycle at 0.899·ΔV, a missed and an extra toggle and a short or garbled waveform, and picks the highest passing frequency in both orders. The divider cell and its toggle bench are not built: ``sg13g2_mcml:spec:toggle``

Faults found in the views
-------------------------

Each of these was found by using a committed view as a user would, and is covered by a test that fails on the view where it was found.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 20 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The slew index stopped at 300 ps while a buffer's output transition reaches 3 ns, so STA timed four buffers in a row 43 to 60% short.
     - wrong results
     - Slews up to 3.5 ns.
     - ``tests/test_path_check.py``
   * - K2
     - The Verilog models had no VN port while the LEF and the Liberty have it, so the block's netlist failed to elaborate in Icarus Verilog.
     - blocks simulation
     - VN is an input of every model, with no function and no path.
     - ``tests/test_verilog.py``
   * - K3
     - doc/characterisation.rst, doc/frame.rst and doc/stack.rst gave the figures of earlier builds of mcml_buf_1 as those of the committed cell.
     - misleads users
     - Figures copied from the committed views and the sign-off.
     - no test; documents are read, not checked
