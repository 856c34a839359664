Characterisation
================

The Liberty and Verilog views of every drawn cell come from our own ngspice runs on ``build/extracted/CELL.spice``, the netlist that ``signoff extract`` writes and that signoff itself simulates.
``make views`` extracts each cell and then runs ``tclsh scripts/characterise.tcl . signoff/sg13g2_mcml.toml build``, which writes ``build/lib/sg13g2_mcml_CORNER.lib`` for each corner of the locked specification and ``build/verilog/CELL.v``.
``make commit-views`` copies them to ``lib/`` and ``verilog/``, and the sign-off's ``rebuilt`` check compares the committed copies with a fresh build.
Since signoff times every arc on one wire and our tables are timed at the differential crossing, signoff cannot check the delays, so a second program of our own checks them against single edges at a fine time step (see Accuracy below).
The figures below are of the committed mcml_buf_1, sized by the sizing loop (``doc/sizing.rst``) with VN from the replica stand-in (``doc/stack.rst``), except where a table says otherwise.

How a cell is measured
----------------------

Each input pair is driven by complementary straight ramps between VDD − ΔV and VDD, with ΔV the library swing of ``sizes/library.tcl`` (0.30 V).
The table index is the 20% to 80% time of one input wire, so a ramp lasts slew/0.6.
Both wires of the output pair carry the table's load, and VN comes from the stand-in for mcml_bias of the sign-off configuration (``benches/vn_standin.sp``), on a supply of its own.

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
   * - VN capacitance
     - AC current at 1 MHz through a 0 V probe source between the fixture and the cell's VN, over the probe's voltage, averaged over the input states; the fixture's own capacitance stays out
   * - ``leakage_power``
     - VDD times the static supply current of the cell in each input state, series device and follower included (the fixture is fed apart)
   * - ``internal_power``
     - energy from VDD over the edge's window, less the static power over the same window, less C·VDD² for the two loaded wires

Charges and supply energy are integrated from half a ramp before each edge, in the flat part of the input, and never from the ramp's first breakpoint (see Accuracy below).

MCML draws the same current in every state, so the supplies give almost no energy per edge beyond the static power.
A power tool adds C·VDD²/2 for each output wire and edge from the net capacitance, which MCML never draws.
The internal energy is therefore negative by that amount (about −36 fJ per edge at 25 fF and 1.2 V), so that the tool's total comes out at the static power.
It sits on the true output wire only, related to the true input wire, because every edge moves both wires of both pairs and the tool would otherwise count it four times.

VN is an input pin of every cell in the Liberty, with its capacitance and no arc, because the LEF has it as a pin.
OpenROAD warns (ORD-2001 or ORD-2002) when a cell's LEF and Liberty pins differ, and ``make block`` stops on those warnings.

Grids, windows and time step
----------------------------

Grids are 7 slews by 5 loads: input slews of 20, 100, 300, 500, 750, 1500 and 3500 ps and loads of 5, 10, 25, 50 and 100 fF.
The slews reach past the cell's own output transition at its largest load, because in a path the next MCML cell sees that transition.
mcml_buf_1 gives up to 3.37 ns at 100 fF and a 3.5 ns input (rise at slow_1p08V_125C), and 2.70 to 3.12 ns at the other corners, while it gives 0.76 ns at 5 fF and 1.85 to 2.31 ns when it drives one mcml_buf_1.
``default_max_transition`` is the largest slew and ``max_capacitance`` the largest load.
The characteriser stops when an output transition anywhere in the grid lies past the largest slew, since STA would then extrapolate the next cell's tables.

The points between follow the bend of the delay.
At light loads the delay falls as the input slew grows, down to 0.5 to 1 ns, and then rises slowly (at 25 fF, typical: 771 ps at 20 ps, 558 ps at 500 ps and 638 ps at 3.5 ns).
We chose the seven slews from a sweep of twelve (20, 100, 200, 300, 500, 750, 1000, 1500, 2000, 2500, 3000 and 3500 ps) at every corner, run with ``mcml::characterise::slews`` set to those values (252 ngspice runs).
Linear interpolation between the seven lies within 2.2% of every delay of the sweep and within 17% of every transition.
The transitions vary most at light loads between 0.75 and 1.5 ns, where the next stage's delay moves by about 0.03 ns per ns of its input slew, so such an error moves that delay by a few picoseconds.

Before the grid runs, two calibration runs per corner put one edge at the largest slew into the smallest and the largest load, in a 20 ns window, and measure the time the output pair takes to settle within 0.5% of ΔV.
Each grid run then leaves 1.5 times that settling time, taken linearly in the load, between its edges and after the second one.
Every grid run checks that both output wires sit within 0.5% of ΔV of their static levels before each edge and at its end, and the build fails on the first run that does not.
A run that ngspice cannot finish, or that prints a figure that is missing or not a number, also fails the build.

The largest time step is bounded by the output edge: it is 1/200 of the time the run leaves for the edge, and at most 50 ps.
At the first grid point, where the pin capacitances are taken, it is also at most 1/40 of the input ramp, because the pin's charge flows during the ramp.
The runs use ngspice's trapezoidal integration.
Gear integration at the same step put the delay at 20 ps and 5 fF 0.8% long where the trapezoidal rule gave 0.25% (on the buffer of commit 24d2c6b).

The runs go in parallel, one ngspice process with one thread each, in its own folder under ``build/characterise/``, as many at once as ``nproc`` gives (``MCML_JOBS=N`` sets fewer).
Every run folder gets the kit's .spiceinit with ``set num_threads=1`` in front, because the kit's own leaves ngspice at two OpenMP threads whose spinning stalls every run once the cores are full.
For mcml_buf_1 at four corners, ``MCML_JOBS=N tclsh scripts/characterise.tcl . signoff/sg13g2_mcml.toml OUT`` took 152 ngspice runs and 219 to 239 ngspice seconds, 38 s on 8 jobs and 111 s on 2.
That is about 60 ngspice seconds per cell and corner, so 16 cells stay inside the budget of 20 core-minutes per corner.

The Verilog model gives x on both output wires while any input pair has two equal wires, and the function otherwise.
Its specify block takes the delays of the typical corner at 100 ps and 25 fF.
VN is an input of the model with no function and no path, because the LEF and the Liberty have it as a pin and every netlist from the flow connects it.
``tests/test_verilog.py`` elaborates the block's netlist (``block/netlist.tcl``) against the committed models in Icarus Verilog.

Accuracy
--------

``scripts/liberty_check.py`` checks the written Liberty files against single edges that it simulates and measures itself, with its own deck and numpy.
It reads each arc's ``timing_sense`` and table from the Liberty, works out which input edge and side state give that output edge, and starts the run from the settled operating point.
After the edge it checks the sign of the output pair: a table that says Y rises must leave v(Y) above v(Y_N).
A crossing happens at the same instant whatever the wires are called, so without this sign a characteriser that swapped Y and Y_N would pass on a symmetric cell (finding G4).
Each run starts at 1/100 of the edge (delay plus transition from the table) and halves the step until halving moves no delay, and at the capacitance point no input charge, by more than 0.1%, at most four times.
Delays and transitions must agree within 1% and pin capacitances within 2%.

By default it runs three points at every corner, the light load at a short slew (100 ps, 5 fF), the shortest slew at the light load (20 ps, 5 fF), which is also the capacitance point, and the heaviest point (3.5 ns, 100 fF), with both edges of every arc.
``tests/test_liberty_check.py`` runs that on the committed Liberty files and the freshly extracted cell (208 figures from 24 runs).
``make accuracy`` runs it at every grid point of the rebuilt Liberty files (``--points all``).
The whole grid took 280 runs for 2256 figures (``MCML_JOBS=3 python3 scripts/liberty_check.py signoff/sg13g2_mcml.toml OUT --points all --lib-dir build/lib``, 296 s on 3 jobs), and none lay outside its limit.
The largest differences, table less run over run, were:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - delay
     - transition
     - pin capacitance
   * - typ_1p20V_25C
     - +0.37% (fall, 100 ps, 10 fF)
     - +0.34% (fall, 100 ps, 5 fF)
     - +0.01%
   * - slow_1p08V_125C
     - +0.36% (fall, 100 ps, 5 fF)
     - +0.38% (fall, 100 ps, 5 fF)
     - +0.01%
   * - slow_1p08V_m40C
     - +0.34% (fall, 100 ps, 5 fF)
     - +0.32% (fall, 500 ps, 5 fF)
     - −0.01%
   * - fast_1p32V_m40C
     - +0.40% (rise, 100 ps, 5 fF)
     - +0.36% (fall, 300 ps, 5 fF)
     - +0.01%

Pin capacitances come from charges integrated from the flat part before each edge.
Integrating from the ramp's first breakpoint made the result depend on whether ngspice's ``meas ... integ`` kept the first step there, which moved A's capacitance by up to 8% between two builds of the same net.

The sign check is tested with a deliberate bug, ``tests/faults/liberty_output_swap.patch``, which makes ``mcml::liberty::rising_edge`` take the complement output for the true one.
The characteriser of a patched copy then files every delay under the other edge and writes the opposite ``timing_sense``, and ``liberty_check.py`` fails it because Y falls where the table says it rises; the same flow on an unpatched copy passes (``test_swapped_outputs_fail_the_check``).
A swap in the characteriser's own probes does not get that far, because it times each output crossing in the direction that the cell's function gives.
With Y and Y_N exchanged in the transient deck (``tests/faults/characterise_probe_swap.patch``) it finds the other edge's crossing and stops on a delay that is not positive (``test_swapped_probes_stop_the_characteriser``).

Paths
-----

The tables are checked point by point above, but a library is used in paths, where each cell is driven by another.
``scripts/path_check.py`` times four mcml_buf_1 in a row on the extracted netlist, Y to A and Y_N to A_N, as in the retiming path and the block (``doc/block.rst``).
The first is driven by complementary straight ramps between VDD − ΔV and VDD, 100 ps from 20% to 80%, each wire of the last carries 25 fF, and VN comes from the configuration's fixture.
It measures the delay from the input crossing to the last output crossing on both edges at a 2 ps step, and runs OpenSTA on the same row with the Liberty of each corner (``set_input_transition 0.1``, ``set_load 0.025``, ``report_checks -unconstrained``).
A corner fails when STA is more than 10% shorter than the transistors, or when ``report_check_types -max_slew`` finds a violation, since every net of the row is driven by one mcml_buf_1 within its ``max_capacitance``.
``tests/test_path_check.py`` runs it on the committed Liberty files, and on the files of commit 255fc56, whose slew index stopped at 300 ps (``tests/cases/path_check/lib_300ps``), which must fail.
``MCML_JOBS=4 python3 scripts/path_check.py signoff/sg13g2_mcml.toml OUT`` gave:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner
     - transistors, Y rise / fall (ns)
     - OpenSTA, Y rise / fall (ns)
     - STA against transistors
     - STA, index to 300 ps (ns)
   * - typ_1p20V_25C
     - 3.555 / 3.522
     - 3.761 / 3.732
     - +5.8 / +6.0%
     - 1.843 / 1.880
   * - slow_1p08V_125C
     - 4.056 / 4.019
     - 4.210 / 4.178
     - +3.8 / +4.0%
     - 2.250 / 2.287
   * - slow_1p08V_m40C
     - 3.709 / 3.670
     - 3.986 / 3.954
     - +7.5 / +7.8%
     - 1.488 / 1.521
   * - fast_1p32V_m40C
     - 3.177 / 3.146
     - 3.405 / 3.378
     - +7.2 / +7.4%
     - 1.636 / 1.675

STA comes out long at every corner, on the safe side, and no net breaks max_transition (the largest slew in the row is 2.37 ns at typical against 3.5 ns).
With the index at 300 ps every net of the row broke max_transition, and STA extrapolated the delay of a buffer driven by a buffer from tables in which the delay falls with the input slew, so a middle stage came out at 221 to 525 ps at typical, while the row of four takes 3.56 ns on transistors.

mcml_buf_1
----------

The figures below are copied from the committed ``lib/sg13g2_mcml_CORNER.lib`` (``make views``).
Delays and transitions are at 100 ps and 25 fF, A rising for the rise columns, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - delay A to Y, rise / fall (ps)
     - 725.6 / 710.2
     - 798.5 / 781.9
     - 796.0 / 779.9
     - 657.5 / 644.0
   * - transition of Y, rise / fall (ps)
     - 1132.2 / 1253.2
     - 1255.6 / 1411.3
     - 1238.6 / 1343.0
     - 1022.4 / 1124.4
   * - delay at 20 ps and 5 fF, rise (ps)
     - 574.1
     - 624.3
     - 630.7
     - 525.8
   * - delay at 3.5 ns and 100 fF, rise (ps)
     - 1250.3
     - 1406.1
     - 1326.9
     - 1121.7
   * - capacitance of A / A_N (fF)
     - 72.71 / 72.05
     - 71.48 / 70.82
     - 71.74 / 71.07
     - 74.46 / 73.79
   * - capacitance of VN (fF)
     - 76.45
     - 73.62
     - 77.95
     - 80.19
   * - leakage (µW)
     - 28.9
     - 23.5
     - 23.7
     - 35.2
   * - internal energy per edge at 25 fF, rise / fall (fJ)
     - −35.7 / −36.2
     - −28.9 / −29.4
     - −28.9 / −29.4
     - −43.3 / −43.8

The leakage is VDD times the cell's whole supply current, the tail's and the follower's, so it follows the stand-in's tail current until mcml_bias replaces it.

The sign-off's own checks of these views (``signoff run signoff/sg13g2_mcml.toml``) pass ``logic`` at every corner and ``liberty``, and in ``arcs`` the pin capacitances, the leakage states, the energies and every slew.
``arcs`` times each table at one grid point and at each sharp bend, 98 delay items in all, and 55 of them miss the 5% or 2 ps that it allows, for the reason below; they stand on ``signoff/pending`` with a reason that begins with ``tool:``.

Single wire against the crossing
--------------------------------

Signoff times each arc on one wire, from the 50% point of the input wire to the 50% point of the output wire.
Our tables are timed at the crossings, which is what the next stage sees.
The plan expected the two to agree within a picosecond or two, because both output edges are the same RC exponential.
They do not, because the pair's common source dips as the inputs cross and recovers from the outputs, so both outputs sit a few millivolts low while they cross.
The rising wire then passes its 50% point late and the falling wire early.

``benches/crossing_skew.sp`` prints the single-wire delay less the crossing delay for every arc, at 100 ps and three loads (``signoff sim signoff/sg13g2_mcml.toml crossing_skew --corner CORNER``; the same values come out of the whole sign-off).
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
     - 32.2 / −39.0 / 31.1 / −39.1
     - 43.0 / −53.5 / 41.9 / −53.4
     - 28.0 / −32.0 / 26.4 / −32.7
     - 28.2 / −33.9 / 27.1 / −34.0
   * - 25 fF
     - 28.0 / −31.3 / 26.6 / −32.1
     - 39.1 / −45.8 / 38.0 / −46.1
     - 24.0 / −25.1 / 22.2 / −26.5
     - 23.9 / −26.3 / 22.6 / −27.0
   * - 100 fF
     - 13.9 / −23.7 / 22.5 / −35.8
     - 16.8 / −37.1 / 34.9 / −59.3
     - 4.2 / −19.6 / 19.1 / −38.4
     - 14.3 / −18.9 / 17.9 / −25.8

In the whole sign-off, signoff's single-wire rises lie from 1.6% below to 21.1% above the tables (−7.2 to +117.3 ps), and its falls from 15.8% below to 1.1% above (−73.3 to +5.3 ps).
The gap grows with the input slew: at 750 ps and 50 fF, slow_1p08V_m40C, our own single edge puts the rising wire's 50% point 117.7 ps after the crossing.
The skew above accounts for them: at 100 ps and 5 fF, typical, the table's fall of A to Y is 513.8 ps, the bench's skew is −39.0 ps, and a single edge of ``liberty_check.py`` timed on the two wires gives 472.9 ps.
The arcs check allows 5% or 2 ps, whichever is larger, so it passes where the delay is long and fails at light loads and at the slews of the bend.
The stretch row ``crossing_skew`` (±2 ps) records the gap, and its miss stands on ``signoff/pending``.

Benches
-------

Each bench is a plain ngspice deck under ``benches/``, run by ``signoff run`` at every corner on the extracted netlist.
The figures below are from the whole sign-off (``signoff run signoff/sg13g2_mcml.toml``, ``build/signoff/sg13g2_mcml/spec/``); ``signoff sim signoff/sg13g2_mcml.toml BENCH --corner CORNER`` gives the same values.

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
     - 0.300
     - 0.300
     - 0.299
     - 0.300
     - met
   * - ``swing_buf.vth_margin`` (swing_below_threshold, ≥ 0 V)
     - 0.126
     - 0.109
     - 0.192
     - 0.117
     - met
   * - ``noise_margin.nm0_ratio`` (nm0, ≥ 0.4)
     - 0.494
     - 0.401
     - 0.587
     - 0.559
     - met
   * - ``noise_margin.nm1_ratio`` (nm1, ≥ 0.4)
     - 0.509
     - 0.416
     - 0.597
     - 0.574
     - met
   * - ``gain.av`` (gain, stretch, ≥ 2.4)
     - 3.26
     - 2.58
     - 4.28
     - 3.89
     - met
   * - ``cmrr.ratio`` (cmrr, ≥ 20)
     - 799
     - 544
     - 890
     - 1131
     - met
   * - ``headroom_buf.tail_mv`` (headroom_buf_tail, ≥ 50 mV)
     - 292.7
     - 190.6
     - 67.7
     - 426.9
     - met
   * - ``headroom_buf.series_mv``
     - 207.9
     - 142.9
     - 293.6
     - 235.9
     - met (own row, ≥ 50 mV)
   * - ``headroom_buf.sink_mv``
     - 729.0
     - 612.1
     - 568.0
     - 858.3
     - met (own row, ≥ 50 mV)
   * - ``headroom_buf.pair_mv`` (ON pair device)
     - −0.2
     - −58.1
     - 98.1
     - 23.7
     - reported
   * - ``ring.period_ps`` (ring, stretch, ≤ 384 ps)
     - 8422
     - 9802
     - 8571
     - 7419
     - missed at every corner
   * - ``ring.inv_period_ps`` (sg13g2_inv_1 ring at fan-out 1)
     - 238.9
     - 384.0
     - 386.9
     - 155.9
     - reported
   * - ``crossover.crossover_ghz`` (crossover, stretch, ≤ 4.5 GHz)
     - 1.61
     - 1.60
     - 1.61
     - 1.63
     - met

Both input states give the same values to the digits shown, and so do both stored states of the noise-margin bench.
The project's own rows run ``headroom_buf`` at −40, 25 and 125 °C at every corner: at ss, 1.08 V the tail keeps 67.7, 113.4 and 190.6 mV, and the typical and fast corners keep 248 mV or more; the series device keeps 76.4 mV or more, least at ff, 1.32 V, 125 °C.
With 30 mismatch samples, ``nm0_ratio`` ranges from 0.476 to 0.518 at the typical corner (stretch row ``nm0_mismatch``, met) and from 0.382 to 0.423 at slow_1p08V_125C (stretch row ``nm0_mismatch_slow``, missed and listed on ``signoff/pending``).

The NM bench and the study of the gain that 0.4·ΔV needs are described in ``doc/noise_margin.rst``.
``swing_buf``, ``headroom_buf`` and the noise-margin bench read device operating points from probe copies of the cell's devices, driven from the cell's own nodes, since signoff renumbers the devices of an extracted netlist.
``tests/test_dc_benches.py`` checks that the copies have the sizes of ``sizes/mcml_buf_1.tcl``, and that they give the same figures as the schematic's own devices.

Hand checks
-----------

Every figure that signoff does not simulate again is set beside a hand calculation or a second simulation in a test, tightly enough to catch a factor of two or a swapped edge.
The results of the VN capacitance, ring period, power crossover and noise margin rows are of the buffer of commit 24d2c6b; the tests run the same comparisons on the committed cell.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - figure
     - check
     - result
   * - Liberty delay and transition
     - single edges from a settled state at a converged step, on the extracted cell, at three points of every corner with both edges of every arc, and the sign of the output pair after each edge (``tests/test_liberty_check.py``); a second test writes known values for each edge and checks which table each lands in, for a following and an inverting arc (``tests/test_characterise.py``)
     - within 0.40% (delay) and 0.38% (transition) at every grid point (``make accuracy``); limits 1%
   * - pin capacitance
     - the same runs, charge of the input source integrated with numpy over the edge, over ΔV
     - within 0.01%; limit 2%
   * - VN capacitance
     - charge of a 10 mV step of VN through the probe source, over the step (``tests/test_characterise.py``)
     - 110.9 fF against 109.8 fF at typical; limit 2%
   * - ring period
     - 2·N·0.69·R·C with R = ΔV/I_S, C the drain, gate and Miller capacitance C_gd·(1 + A_v) at one output node from probe copies (``tests/test_speed_benches.py``, schematic at the typical corner)
     - 2108 ps against 2182 ps, ratio 0.97 (band 0.67 to 1.5)
   * - power crossover
     - I_S·V_DD/(C·V_DD²) with C the inverter's load and its own drain and Miller capacitance (``tests/test_speed_benches.py``)
     - 2.21 GHz against 2.11 GHz, ratio 1.05 (band 0.67 to 1.5)
   * - noise margin
     - the closed form of ``doc/noise_margin.rst`` on a square-law stand-in of known gain, and on the schematic at its measured gain (``tests/test_noise_margin.py``)
     - within 2% on the stand-in, 8 to 11% below the square law on the schematic
   * - delay of a path
     - four mcml_buf_1 in a row on the extracted netlist against OpenSTA on the Liberty (``tests/test_path_check.py``)
     - STA 3.8 to 7.8% long; limit 10% short
