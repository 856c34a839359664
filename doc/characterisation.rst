Characterisation
================

The Liberty and Verilog views of every drawn cell come from our own ngspice runs on ``build/extracted/CELL.spice``, the netlist that ``signoff extract`` writes and that signoff itself simulates.
``make views`` extracts each cell and then runs ``tclsh scripts/characterise.tcl . signoff/sg13g2_mcml.toml build``, which writes ``build/lib/sg13g2_mcml_CORNER.lib`` for each corner of the locked specification and ``build/verilog/CELL.v``.
``make commit-views`` copies them to ``lib/`` and ``verilog/``, and the sign-off's ``rebuilt`` check compares the committed copies with a fresh build.
The figures in this document were measured on mcml_buf_1 before the stack study (commit 9c5e144), with a 0.35 V swing, 50 µA and the old follower. The redrawn buffer's figures are in ``doc/stack.rst`` and in the committed Liberty files, and the same commands now give those.

How a cell is measured
----------------------

Each input pair is driven by complementary straight ramps between VDD − ΔV and VDD, with ΔV the library swing of ``sizes/library.tcl`` (0.35 V).
The table index is the 20% to 80% time of one input wire, so a ramp lasts slew/0.6.
Both wires of the output pair carry the table's load, and VN comes from the same stand-in fixture as in the sign-off configuration, on a supply of its own.

Delay runs from the crossing of the input pair to the crossing of the output pair, since that is where the next MCML stage switches.
Transition is the 20% to 80% time of one output wire, as a share of that wire's own settled swing.
One run per grid point carries both edges: the input pair rises at t1 and falls at t2, and the run measures the output pair on each edge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Liberty item
     - how it is measured
   * - ``cell_rise``, ``cell_fall``
     - crossing of the input pair to crossing of the output pair, on the edge where the output wire rises or falls
   * - ``rise_transition``, ``fall_transition``
     - 20% to 80% of the output wire's own swing on that edge
   * - pin capacitance
     - charge delivered by the input wire's source over the edge, over ΔV, at 20 ps and 5 fF
   * - ``leakage_power``
     - VDD times the static supply current of the cell in each input state, series device and follower included (the fixture is fed apart)
   * - ``internal_power``
     - energy from VDD over the edge's window, less the static power over the same window, less C·VDD² for the two loaded wires

MCML draws the same current in every state, so the supplies give almost no energy per edge beyond the static power.
A power tool adds C·VDD²/2 for each output wire and edge from the net capacitance, which MCML never draws.
The internal energy is therefore negative by that amount (about −36 fJ per edge at 25 fF and 1.2 V), so that the tool's total comes out at the static power.
It sits on the true output wire only, related to the true input wire, because every edge moves both wires of both pairs and the tool would otherwise count it four times.

Grids are 5 × 5: input slews of 20, 50, 100, 200 and 300 ps and loads of 5, 10, 25, 50 and 100 fF.
Before the grid runs, two calibration runs per corner put one edge at the largest slew into the smallest and the largest load, in a 20 ns window, and measure the time the output pair takes to settle within 0.5% of ΔV.
Each grid run then leaves 1.5 times that settling time, taken linearly in the load, between its edges and after the second one, with a largest step of 50 ps (a short ramp sets its own small steps).
Every grid run checks that both output wires sit within 0.5% of ΔV of their static levels before each edge and at its end, and the build fails on the first run that does not.
A run that ngspice cannot finish, or that prints a figure that is missing or not a number, also fails the build.

The runs go in parallel, one ngspice process with one thread each, in its own folder under ``build/characterise/``, as many at once as ``nproc`` gives (``MCML_JOBS=N`` sets fewer).
Every run folder gets the kit's .spiceinit with ``set num_threads=1`` in front, because the kit's own leaves ngspice at two OpenMP threads whose spinning stalls every run once the cores are full.
The last line gives the count and the time, for example ``characterise: 1 cells at 4 corners, 112 ngspice runs, 49 ngspice seconds, 8 s on 8 jobs`` (``tclsh scripts/characterise.tcl . signoff/sg13g2_mcml.toml OUT`` on this machine; 25 s on 2 jobs).

The Verilog model gives x on both output wires while any input pair has two equal wires, and the function otherwise.
Its specify block takes the delays of the typical corner at 100 ps and 25 fF.

mcml_buf_1
----------

The tables below come from the committed ``lib/sg13g2_mcml_CORNER.lib`` (``make views``).
Delays and transitions are at 100 ps and 25 fF, A rising for the rise columns.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - delay A to Y, rise / fall (ps)
     - 160.7 / 158.9
     - 182.1 / 180.2
     - 172.7 / 170.4
     - 143.7 / 141.8
   * - transition of Y, rise / fall (ps)
     - 326.0 / 293.3
     - 356.0 / 335.4
     - 355.7 / 306.5
     - 298.4 / 258.5
   * - delay at 20 ps and 5 fF, rise (ps)
     - 84.5
     - 92.4
     - 95.0
     - 77.3
   * - delay at 300 ps and 100 fF, rise (ps)
     - 496.9
     - 553.7
     - 528.9
     - 448.0
   * - capacitance of A / A_N (fF)
     - 16.4 / 15.8
     - 16.2 / 15.6
     - 15.4 / 14.8
     - 16.8 / 16.1
   * - leakage (µW)
     - 61.4
     - 53.2
     - 44.9
     - 72.2
   * - internal energy per edge at 25 fF (fJ)
     - −36.0
     - −29.2
     - −29.2
     - −43.6

The leakage is the static power of the cell, so it follows the stand-in fixture's tail current (39.9 to 52.3 µA over the corners, finding D2 of ``doc/design_review.rst``) until mcml_bias replaces it.

The sign-off's own checks of these views (``signoff run signoff/sg13g2_mcml.toml``) pass ``logic`` at every corner, ``liberty``, and in ``arcs`` the pin capacitance, the two leakage states, the energy and every transition and most delays.
The delays that ``arcs`` fails are listed on ``signoff/pending`` with a reason that begins with ``tool:``, for the reason below.

Single wire against the crossing
--------------------------------

Signoff times each arc on one wire, from the 50% point of the input wire to the 50% point of the output wire.
Our tables are timed at the crossings, which is what the next stage sees.
The plan expected the two to agree within a picosecond or two, because both output edges are the same RC exponential.
They do not, because the pair's common source dips as the inputs cross (86 mV on the schematic at the typical corner and 25 fF) and recovers from the outputs, so both outputs sit a few millivolts low while they cross.
The rising wire then passes its 50% point late and the falling wire early.

``benches/crossing_skew.sp`` prints the single-wire delay less the crossing delay for every arc, at 100 ps and three loads (``signoff sim signoff/sg13g2_mcml.toml crossing_skew --corner CORNER``).
The A and A_N arcs of one output edge are equal, so each cell stands for two arcs.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - load
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - 5 fF, Y rise / Y fall / Y_N rise / Y_N fall (ps)
     - 2.7 / −1.4 / 3.5 / −1.1
     - 4.6 / −2.6 / 5.3 / −2.3
     - 1.3 / −0.9 / 2.2 / −0.6
     - −0.4 / −0.2 / 0.5 / 0.2
   * - 25 fF
     - 11.2 / −12.1 / 12.8 / −10.6
     - 12.1 / −13.3 / 13.6 / −11.7
     - 10.4 / −11.3 / 12.3 / −9.6
     - 11.0 / −11.3 / 12.5 / −10.0
   * - 100 fF
     - 6.4 / −8.0 / 7.8 / −6.6
     - 8.2 / −9.8 / 9.5 / −8.4
     - 7.3 / −8.9 / 8.8 / −7.4
     - 6.0 / −7.5 / 7.3 / −6.2

The arcs check allows 5% or 2 ps, whichever is larger, so it passes where the delay is long and fails at light loads and short slews, where 5% is 4 ps or less (for example the falling wire 6 to 9 ps early at 50 ps and 5 fF).
The stretch row ``crossing_skew`` (±2 ps) records the gap, and its miss stands on ``signoff/pending``.
The tables at the crossing are checked by a second, independent run instead: ``test_one_grid_point_against_an_independent_run`` in ``tests/test_characterise.py`` characterises one grid point of the schematic and measures the same edge from a plain deck's waveform with numpy.
The delay agrees within 1% (263.0 ps against 261.4 ps at 100 ps and 50 fF) and the transition within 2% (524.6 ps against 526.8 ps).

Benches
-------


Each bench is a plain ngspice deck under ``benches/``, run by ``signoff run`` at every corner on the extracted netlist.
The figures below are from ``signoff sim signoff/sg13g2_mcml.toml BENCH --corner CORNER``, and the same values appear in the whole sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - figure (row, bound)
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - status
   * - ``swing_buf.dv`` (swing_buf, ≥ 0.25 V)
     - 0.336
     - 0.357
     - 0.298
     - 0.325
     - met
   * - ``swing_buf.vth_margin`` (swing_below_threshold, ≥ 0 V)
     - 0.080
     - 0.039
     - 0.185
     - 0.084
     - met
   * - ``noise_margin.nm0_ratio`` (nm0, ≥ 0.4)
     - 0.414
     - 0.339
     - 0.471
     - 0.463
     - missed at slow_1p08V_125C
   * - ``noise_margin.nm1_ratio`` (nm1, ≥ 0.4)
     - 0.425
     - 0.351
     - 0.473
     - 0.474
     - missed at slow_1p08V_125C
   * - ``gain.av`` (gain, stretch, ≥ 2.4)
     - 2.41
     - 2.06
     - 2.74
     - 2.67
     - missed at slow_1p08V_125C
   * - ``cmrr.ratio`` (cmrr, ≥ 20)
     - 551
     - 290
     - 193
     - 759
     - met
   * - ``headroom_buf.tail_mv`` (headroom_buf_tail, ≥ 50 mV)
     - 180.1
     - 50.2
     - −28.2
     - 326.1
     - missed at slow_1p08V_m40C
   * - ``headroom_buf.series_mv``
     - 174.4
     - 97.9
     - 278.9
     - 208.4
     - reported
   * - ``headroom_buf.follower_mv``
     - 255.4
     - 186.2
     - 359.4
     - 287.9
     - reported
   * - ``headroom_buf.sink_mv``
     - 659.0
     - 529.8
     - 499.2
     - 792.3
     - reported
   * - ``headroom_buf.pair_mv`` (ON pair device)
     - 31.6
     - −28.8
     - 150.1
     - 53.7
     - reported
   * - ``ring.period_ps`` (ring, stretch, ≤ 384 ps)
     - 1242.7
     - 1428.4
     - 1323.2
     - 1122.1
     - missed at every corner
   * - ``ring.inv_period_ps`` (sg13g2_inv_1 ring at fan-out 1)
     - 238.9
     - 384.0
     - 386.9
     - 155.9
     - reported
   * - ``crossover.crossover_ghz`` (crossover, stretch, ≤ 4.5 GHz)
     - 3.41
     - 3.62
     - 3.05
     - 3.34
     - met

Both input states give the same values to the digits shown, and so do both stored states of the noise-margin bench.
The project's own rows run ``headroom_buf`` at −40, 25 and 125 °C at every corner: at ss, 1.08 V the tail keeps −28.2, 2.2 and 50.2 mV, so the 50 mV rows miss cold (finding D1), while the typical and fast corners keep 147 mV or more.
With 30 mismatch samples at the typical corner, ``nm0_ratio`` ranges from 0.381 to 0.442 and 5 samples have one state under 0.4 (stretch row ``nm0_mismatch``).

The NM bench and the study of the gain that 0.4·ΔV needs are described in ``doc/noise_margin.rst``.
``swing_buf``, ``headroom_buf`` and the noise-margin bench read device operating points from probe copies of the cell's devices, driven from the cell's own nodes, since signoff renumbers the devices of an extracted netlist.
``tests/test_dc_benches.py`` checks that the copies have the sizes of ``sizes/mcml_buf_1.tcl``, and that they give the same figures as the schematic's own devices.

Hand checks
-----------

Every figure that signoff does not simulate again is set beside a hand calculation or a second simulation in a test, tightly enough to catch a factor of two or a swapped edge.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - figure
     - check
     - result
   * - Liberty delay and transition
     - one grid point of the schematic against an independent deck measured with numpy (``tests/test_characterise.py``); a second test writes known values for each edge and checks which table each lands in, for a following and an inverting arc
     - within 1% and 2%
   * - ring period
     - 2·N·0.69·R·C with R = ΔV/I_S, C the drain, gate and Miller capacitance C_gd·(1 + A_v) at one output node from probe copies (``tests/test_speed_benches.py``, schematic at the typical corner)
     - 1040 ps against 1398 ps, ratio 0.74 (band 0.67 to 1.5)
   * - power crossover
     - I_S·V_DD/(C·V_DD²) with C the inverter's load and its own drain and Miller capacitance (``tests/test_speed_benches.py``)
     - 3.42 GHz against 3.26 GHz, ratio 1.05
   * - noise margin
     - the closed form of ``doc/noise_margin.rst`` on a square-law stand-in of known gain, and on the schematic at its measured gain (``tests/test_noise_margin.py``)
     - within 2% on the stand-in, 8 to 11% below the square law on the schematic
