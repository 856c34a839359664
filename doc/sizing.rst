Sizing
======

Every cell is sized by ``mcml::size`` (``tcl/mcml/size.tcl``), a loop against ngspice that solves the problem of Section 3.6 of the thesis (*MCML Circuit Design Techniques*).
We look for the least tail current I_S, and so the least power V_DD·I_S, at which the cell meets its required delay while every other constraint holds at every condition:

* NM0 and NM1 at least 0.4 of the swing, by the series-voltage method of ``benches/noise_margin.sp``,
* CMRR at least 20 (``benches/cmrr.sp``),
* the swing below the threshold of the ON input device at its operating point, and the output swing at least 0.25 V,
* V_DS − V_DSAT of at least 50 mV for the tail, the lower devices (the buffer's series device) and both devices of the shifter,
* the pair at 2·Lmin = 0.26 µm, shortened toward Lmin only as Section 3.4 allows.

The limits are read from the specification's rows (``nm0``, ``nm1``, ``cmrr``, ``headroom_buf_tail``, ``swing_buf``), so the loop and the sign-off judge the same numbers.
NM, CMRR and delay are judged at the four locked corners; the operating-point figures at each corner's process and supply at −40, 25 and 125 °C, as the headroom rows are.

What the loop moves
-------------------

The swing (0.30 V) and the tail and lower current densities (2.5 µA/µm each) are the library's, set by the stack study (``doc/stack.rst``), and the loop never moves them.
It moves two things, the tail current and the upper pair's width.

The current comes from the load.
A cell's load is a chain of the replica's own rppd segments (0.5 by 3 µm), so a cell with n segments carries the replica's current times 6/n, and the replica's I·R = ΔV holds for it at every corner.
The tail and the series device take whole fingers of the replica's widths (3.0 µm and 1.5 µm).
We tried narrower fingers first, and a tail of 2.4 µm fingers carried 6% less current than its width promised at ss, −40 °C, so the swing fell to 281 mV.
That leaves the load grid of 1, 2, 3, 4, 6, 8, 12 and 24 segments, 180 µA down to 7.5 µA.

The pair's width is I_S over the pair density, which the loop takes from the library's range of 0.5 to 1.0 µA/µm in steps of 0.1, with fingers of at most 2 µm, in an even number a side.

Each point is simulated on the cell's schematic (``mcml::schematic``) with the wiring capacitance of its extracted layout lumped to VSS on every net that both share (for the buffer, A, A_N, Y, Y_N, CS, NT and SH), under the stand-in for mcml_bias (``benches/vn_standin.sp``), which is the fixture that ``signoff`` uses.
The loop's own decks are in ``benches/sizing``: ``mcml_buf_1_operating.sp`` reads the headroom and the threshold from the schematic's devices in both input states, and ``mcml_buf_1_delay.sp`` drives the cell from a copy of itself into a copy of itself and takes the mean of the rising and falling delays between differential crossings, the same loading as the ring.
NM, gain and CMRR come from the sign-off's own benches.

How the search runs
-------------------

For each pair length, starting at 0.26 µm:

1. The fastest density is the highest one whose point at the replica's current (6 segments) meets every constraint other than delay. NM gets better as the density falls, so the first one that passes is also the fastest.
2. The floor t_d* is the delay the cell approaches as the current grows at that density. We fit t = t_d* + b/I_S through the two largest currents of the grid, at each locked corner.
3. Without a given required delay, t_req is the floor at 2·Lmin at the slower of the two slow corners plus 25%. Once the latch's stage delay for the 4.5 GHz divider is known, the combinational cells take the larger of that delay and their own floor instead.
4. The least current that meets t_req at every locked corner, and every other constraint, is found by bisection over the load grid.

If no current at a length meets t_req, the loop takes the next shorter length (0.24, 0.22 … 0.13 µm).
If none down to Lmin does, the cell is sized at the fastest point that meets every other constraint, and the shortfall is written into its sizes.
Only when no point meets the constraints other than delay does the loop write nothing and fail, naming each broken figure, its condition and how far it is short.
It stops after 60 points.

The sizes file records the required delay and where it came from, the pair length and whether it was shortened, the shortfall, the constraint with the least room, the figures of the chosen point at every condition, and the floors at every length it tried.
A cell with a shortened pair states it here and in its datasheet entry.

``make sizes`` writes sizes/CELL.tcl for every drawn cell, and ``make views`` runs the same loop into build/sizes, where the sign-off compares it with the committed file.
The wiring depends on the layout, which depends on the sizes, so ``make sizes`` goes in rounds: each round sizes every cell with the wiring of the last round's layout, and it stops when no cell's sizes move, or fails after six rounds.
A cell with no sizes yet has no layout, so its first round goes without wiring.
When the pair is too narrow to carry both load chains above it, the layout starts the chains right of the pair and draws the output joins out to them.
From no sizes, ``make sizes`` passed through 7.5 µA (no wiring), 15 µA and 22.5 µA twice before it stopped on the committed sizes; the two smaller layouts on the way were extracted and matched their schematics in ``signoff extract``, but only the committed one is checked by DRC.

mcml_buf_1
----------

The buffer's sizing (``make sizes``, 15 points in 59 to 77 s on 8 jobs):

==============================  ==========================================
tail current                    22.5 µA (8 load segments, 13.3 kΩ)
pair                            20 fingers of 1.88 by 0.26 µm a side, 0.598 µA/µm
series device                   6 fingers of 1.5 by 0.26 µm
tail                            3 fingers of 3.0 by 1 µm
required delay                  952.9 ps, the floor of 762.3 ps at slow_1p08V_125C plus 25%
pair length                     0.26 µm, not shortened
binding constraint              NM0 0.4009 of the swing at slow_1p08V_125C
area                            29.76 by 18.48 µm (62 sites), 550 µm²
==============================  ==========================================

The densities tried at the replica's current, with NM0 at slow_1p08V_125C, which binds at every one of them:

=================  =======  =======  =======  =======  =======
density (µA/µm)    1.0      0.9      0.8      0.7      0.6
NM0 / ΔV           0.3896   0.3929   0.3944   0.3977   0.4009
=================  =======  =======  =======  =======  =======

At 0.6 µA/µm the next current down, 15 µA, takes 1009.9 ps at slow_1p08V_125C, over the required delay, so the loop settles on 22.5 µA.
The loop's figures at the chosen point, on the schematic with the layout's wiring:

================  ==========  =====  =====  =====  ====  =========  =========  ==========
condition         delay (ps)  NM0    NM1    gain   CMRR  tail (mV)  series     input V_th
================  ==========  =====  =====  =====  ====  =========  =========  ==========
typ_1p20V_25C     823.0       0.494  0.509  3.26   799   292.7      207.9      426.4
slow_1p08V_125C   929.4       0.401  0.416  2.58   544   190.6      142.9      409.3
slow_1p08V_m40C   844.5       0.587  0.597  4.28   891   67.8       293.6      491.5
fast_1p32V_m40C   728.5       0.560  0.575  3.89   1131  426.9      235.9      416.7
================  ==========  =====  =====  =====  ====  =========  =========  ==========

The least series headroom is 76.4 mV at fast, 1.32 V, 125 °C, and the least tail headroom 67.8 mV at ss, 1.08 V, −40 °C.
The upper ON device sits 117 mV inside V_DSAT at fast, 1.32 V, 125 °C, which the plan allows, since the gain and NM rows judge it.

The sign-off measures the extracted cell with its own benches (``signoff run signoff/sg13g2_mcml.toml``), and every row of the buffer that the loop looks at passes:
NM0 0.4009 and NM1 0.4159 of the swing at slow_1p08V_125C, gain 2.58 to 4.28 (the stretch row of 2.4 is met), CMRR 544 to 1131, tail headroom 67.8 mV, series headroom 76.4 mV and swing 0.2995 to 0.3002 V.
NM0 has 0.0009 of the swing to spare, so any change of the pair or its layout has to be sized again.

Floors
------

The buffer's floor at 2·Lmin, from the sizes file, and at Lmin, from ``tclsh scripts/size_floor.tcl . signoff/sg13g2_mcml.toml mcml_buf_1 0.13 0.8``:

=================  ===========================  ===========================
condition          floor at 0.26 µm, 0.6 µA/µm  floor at 0.13 µm, 0.8 µA/µm
=================  ===========================  ===========================
typ_1p20V_25C      677.9 ps                     468.3 ps
slow_1p08V_125C    762.3 ps                     512.2 ps
slow_1p08V_m40C    680.2 ps                     488.5 ps
fast_1p32V_m40C    599.5 ps                     409.6 ps
=================  ===========================  ===========================

At Lmin no density of the library's range is feasible.
The short pair's larger V_GS pulls the common source down, and the series device keeps only 32.0 mV at fast, 1.32 V, 125 °C at 0.5 µA/µm, falling to 6.3 mV at 1.0 µA/µm, against 50 mV.
NM alone would allow 0.8 µA/µm there (0.4005), so the Lmin column is the floor at that density with the series row broken, which the loop would never choose.
Shortening therefore buys about a third of the delay, and only with a shift made for the shorter pair.

Against the kit's inverter
--------------------------

The stage delay of the library is the ring period over ten, from ``python3 scripts/stack_study.py stage`` on the extracted buffer (``sizes/stage_delay.tcl``), and the ring bench runs a ring of the kit's sg13g2_inv_1, as the sign-off extracts it, beside the buffer's:

=================  ======================  =====================  =====
condition          mcml_buf_1 stage (ps)   sg13g2_inv_1 stage     ratio
=================  ======================  =====================  =====
typ_1p20V_25C      842.2                   23.9               35.2
slow_1p08V_125C    980.2                   38.4             25.5
slow_1p08V_m40C    857.1                   38.7             22.1
fast_1p32V_m40C    741.9                   15.6                47.6
=================  ======================  =====================  =====

The inverter's stage is timed at mid-supply, in the sign-off run (``inv_stage_ps`` of the ring bench).
The loop's delay at the chosen point is 1.5 to 5.2% under the ring's stage delay; the loop lumps the wiring to VSS and times one pair of edges instead of a free-running ring.

So the rules put the buffer 22 to 48 times slower than the kit's inverter, 25.5 times at slow_1p08V_125C.
The provisional buffer of the stack study (2.5 µA/µm, 30 µA) ran at 215 to 281 ps a stage but missed NM at ss, 125 °C (0.349).
Its density had to fall to 0.6 µA/µm for NM, and at that density the pair's own capacitance per unit of current sets a floor near 600 to 760 ps that no current removes.

What is left
------------

* The required delay is the buffer's own floor plus 25% until the latch's stage delay for the divider is known, and the buffer has to be sized again then.
* The stage delay grew from 215 to 281 ps to 742 to 980 ps, and the library shifter (SW48, 111 µA a shifted pair) was chosen to settle within the old one; the shifter's choice has to be made again against the new stage (``unbuilt:study:shifter_stage``).
* The pair row sets the cell's width: 40 fingers in one row make the buffer 62 sites wide. Folding the pair into two rows is layout work not done yet.
* The map of delay and toggle rate against the NM bound (0.4, 0.3, 0.2 and 0.15·ΔV) and the pair length belongs to the speed study and is not made yet (``unbuilt:study:sizing``).
* The plan's hand check of the ring counts the next stage's C_gd as C_gd·(1 + A_v). At the sized buffer it comes out 1.76 times the ring, so ``tests/test_speed_benches.py`` keeps it as a listed miss and checks the estimate with C_gd counted twice, the charge of a full swing on both its ends, where the ring comes out at 0.80 of the estimate.
