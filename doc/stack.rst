The two-level stack
===================

A two-level cell stacks four things between VDD and VSS: a load, an upper pair whose gates swing between VDD and VDD − ΔV, a lower pair whose gates sit one level shift V_ls lower, and a tail at VN.
The lower ON device's drain is the upper pair's common source, one V_GS under VDD, and its source is one V_GS under its own gate, so its V_DS is close to V_ls.
The tail's drain is the lower device's source, so its V_DS is VDD − V_ls − V_GS.
V_ls must therefore be large enough for the lower pair and small enough for the tail, and one shift has to serve every corner from −40 to 125 °C.
One-level cells (the buffer) put an always-on series device, the lower ON device of that stack, under their pair, so that their tail sees the same stack and one VN gives every cell the same current.

This study sets the library's swing, tail density and length, pair length and density range, and the shifter, and the buffer is redrawn with them.
All figures below come from two commands on schematic stacks with the kit's models (``scripts/stack_study.py``, decks ``benches/study/stack_window.sp`` and ``benches/study/stack_shifter.sp``), and from ``signoff`` on the extracted buffer.
The study runs every corner of the specification at −40, 25 and 125 °C: tt at 1.20 V with typical resistors, ss at 1.08 V with worst-case resistors and ff at 1.32 V with best-case resistors.
The four locked corners are among these nine conditions.
VN comes from the stand-in fixture of the configuration, an ideal 50 µA into a diode-connected tail copy 20 µm wide at L = 1 µm, which fixes the tail density at 2.5 µA/µm.
The stack carries I_S = 30 µA with ideal loads of ΔV/I_S.
Pair density d is I_S over the width of one pair side.

Windows of shift
----------------

For each swing, pair length and density, ``python3 scripts/stack_study.py windows`` (252 runs, 12 s on 4 threads) sweeps an ideal shift from 0 to 0.7 V in 5 mV steps and keeps the shifts at which the tail and the lower ON device both have V_DS − V_DSAT ≥ 50 mV.
The window below is common to all nine conditions.

===========  ==============  ============  ============  ============  ============  ============  ============  ============
ΔV, pair L   d = 2 µA/µm     3             4             6             8             12            20
===========  ==============  ============  ============  ============  ============  ============  ============  ============
0.30, 0.26   280–475 mV      280–445       280–425       285–385       295–355       none          none
0.30, 0.13   260–385         260–355       260–335       265–300       270 only      none          none
0.35, 0.26   315–475         305–445       300–425       305–385       310–355       none          none
0.35, 0.13   280–385         275–355       275–335       275–300       none          none          none
===========  ==============  ============  ============  ============  ============  ============  ============  ============

The lower edge is set everywhere by ff at 1.32 V and 125 °C, where the lower ON device has the smallest V_GS relative to the upper one, and the upper edge by the tail at ss, 1.08 V (at −40 °C for low densities, at 125 °C from 6 µA/µm up).
Each condition's own window is printed by the same command; at ss, 1.08 V, ΔV = 0.30 V, L = 0.26 µm and 2 µA/µm, for example, it is 165–475 mV at −40 °C and 240–495 mV at 125 °C, so cold and hot ss alone would leave a wide window, and the fast hot corner takes 40 mV of it.

Two results bound the rest of the library.
The windows close as the density rises, because the tail's edge falls with the lower device's V_GS and the lower edge rises with its V_DSAT; at L = 0.13 µm they close near 8 µA/µm, and at 20 µA/µm, the density the plan's probe found for a 4.5 GHz latch, no shift works at any swing or length (ss at 125 °C has no window at all).
The 0.35 V swing moves the lower edge up by 20 to 35 mV and also puts ΔV above the lower pair's threshold at hot typical silicon (the plan's probe found 0.32 to 0.33 V there), so it buys nothing.

Shifters
--------

Each candidate drives both gates of the lower pair of the stack above, one copy per wire, at ΔV = 0.30 V, L = 0.26 µm and 2 µA/µm (pair 15 µm per side), and presents only a gate to its input.
``python3 scripts/stack_study.py shifters`` (36 runs, 94 s on 3 threads) measures the shift with the input at VDD, the current of one shifter, the headroom of the tail, the lower ON device and both shifter sinks, the share of the tail current steered to the right output, and the settling of each output: the time from the input's 50% point until it stays within 5% of ΔV (15 mV) of its final value, with 500 ps bits, once after a single bit and once after 64 equal bits.
The area is an estimate from the drawn outline of each device (two are needed per shifted pair).

==  =====================================================================  ==========  ========  ==========  =====  ========  =====  ==========  ===========
id  circuit                                                                shift (mV)  current   lower swing  tail   lower ON  sink   steering    area (µm²)
==  =====================================================================  ==========  ========  ==========  =====  ========  =====  ==========  ===========
S1  NMOS follower 16 µm, L = 1 µm, 6 µA sink                               258–403     5.4–7.1   255–265     112    32        297    ≥ 98.6%     30.0
S2  NMOS follower, I·R on five rppd segments (20 µA), PMOS follower        247–345     19–28     156–178     194    113       −66    ≥ 93.6%     48.5
S3  S2 with 60 fF MIM across the resistor                                  247–345     19–28     156–178     194    113       −66    ≥ 93.6%     87.8
S4  NMOS follower 6 µm, L = 1 µm, 6 µA sink                                324–451     5.3–6.9   253–263     71     90        251    ≥ 98.7%     15.5
==  =====================================================================  ==========  ========  ==========  =====  ========  =====  ==========  ===========

Headroom columns are the least over the nine conditions, in mV, and current is in µA.
S2 is the nearly flat shift the plan hoped for: the I·R part is a ratio of resistors times the swing, and the two followers' V_GS cancel to within 100 mV over process and temperature.
But its low input sits 0.3 V lower than its high one, and there the sink under the PMOS follower's gate falls into triode at ss (−25 to −66 mV), so the lower pair sees 156 to 178 mV instead of 0.30 V and steers only 93.6% at ss, 125 °C.
The PMOS follower's V_GS, with its bulk at VDD, is what leaves no room at 1.08 V; the capacitor of S3 changes none of this and settles only 0.1 to 0.3 ns sooner.
S1, the wide follower of the plan's probe, falls about 0.56 mV/K and leaves the lower ON device 32 mV at ff, 125 °C.
S4 is the same follower at 6 µm: its larger V_GS moves the whole band up by about 50 mV, into the middle of the window, and every headroom stays at 71 mV or more.

Settling (ps) at the slow conditions, the worse of the two shifters:

==  ===============  ===============  ================  ================
id  rise, 1 bit      fall, 1 bit      rise, 64 bits     fall, 64 bits
==  ===============  ===============  ================  ================
S1  435 to > 490     > 490            637–968           1563–1659
S2  > 490            > 490            1051–1483         968–1257
S3  > 490            > 490            932–1324          720–929
S4  > 490            > 490            743–1071          1541–1727
==  ===============  ===============  ================  ================

No candidate settles within one bit of 500 ps, let alone within one stage delay.
A follower's fall is slewed by its sink current into a lower-pair gate of about 30 fF, and its last millivolts follow the weak-inversion exponential, so the output keeps creeping for a nanosecond after a long run of equal bits.

The choice
----------

============================  ==================================  =====================
value                         choice                              where
============================  ==================================  =====================
swing ΔV                      0.30 V                              ``sizes/library.tcl``
tail density and length       2.5 µA/µm at L = 1 µm               ``sizes/library.tcl``
pair length                   0.26 µm (2·Lmin)                    ``sizes/library.tcl``
pair density for the loop     2 to 4 µA/µm of one side            ``sizes/library.tcl``
shifter                       S4: follower 4 × 1.5 µm, L = 1 µm;  ``sizes/library.tcl``,
                              sink 2.4 µm, L = 1 µm, at VN        ``mcml::shifter_devices``
============================  ==================================  =====================

The swing is 0.30 V because it widens every window and keeps the swing under the lower pair's threshold at hot typical silicon.
The pair stays at 2·Lmin because its windows are 30 to 90 mV wider than at 0.13 µm.
The density range stops at 4 µA/µm, where the window is still 145 mV wide, so that the spread of a shifter's V_GS over process and temperature (about 130 mV for S4) fits with margin.
With one VN per bias domain the tail density is a library value, and a cell's tail width is its I_S over 2.5 µA/µm; the sizes reader refuses a tail that is off by more than 1% (``mcml::sizes::check_tail``).

The shifter is S4, because it is the only candidate that keeps every headroom row at every condition and takes no DC current from its pin.
It misses the settling rule: after 64 equal bits it takes 0.74 to 1.73 ns at the slow corners, against one stage delay of the buffer of about 0.19 to 0.35 ns (the Liberty delays below), so it is 4 to 10 times too slow for a clock or data input.
That is the least miss among the four, since S2 and S3 are no faster and also miss the swing, and it stands on ``signoff/pending`` as ``unmet:study:shifter_settling``.
The buffer is not hurt by it, because its shifter's input is tied to VDD and never moves.
AND2 and the latch will need a faster lower-level input; the candidates are a shifter that runs at several times the current (a follower at 20 µA shifts 0.53 V cold and leaves the window), or a driver that produces the shifted levels itself, and this is left to the speed study and the latch.

The buffer redrawn
------------------

mcml_buf_1 now runs at I_S = 30 µA: a 12 µm tail, a pair of 6 fingers of 2.0 µm per side (12 µm, 2.5 µA/µm), a series device of 8 fingers of 1.5 µm (12 µm, the lower ON side of the same stack), loads of six rppd segments (11.3 kΩ at typical resistors), and one S4 shifter with its input tied to VDD for the series gate.
The loads are sized for the tail current that the stand-in VN gives at the typical corner (27.0 µA rather than 30 µA, finding F4), so that the typical swing is the library's 0.30 V; the sizing loop is to do the same with the same fixture.
It is 28 sites wide (13.44 µm by 18.48 µm).
The shifter is drawn by ``mcml::shifter``: its sink sits in the tail row on the cell's VN bar, the follower in the series row, and its output bus runs to the series gate contact.

Against the buffer before this study (commit 9c5e144), from the committed Liberty files (``make views``) at 100 ps input slew and 25 fF:

==============================  ====================  ====================
figure                          before                now
==============================  ====================  ====================
swing                           0.35 V                0.30 V
static power, typical           61.4 µW               39.8 µW
area                            168.5 µm²             248.4 µm²
delay, typical (rise)           161 ps                315 ps
delay, slow 125 °C (rise)       182 ps                350 ps
delay at 20 ps and 5 fF, typ    85 ps                 187 ps
==============================  ====================  ====================

The current falls by a third, because the tail no longer carries 50 µA, although the shifter needs 6 µA where the old follower needed 1.8.
The delay almost doubles: the same density at a lower current asks for larger loads and, at 2.5 µA/µm, a pair 1.5 times as wide, so R·C grows.
The sizing loop may raise I_S within the 2 to 4 µA/µm range, but the density, not the current, sets the floor (finding R1).

Headroom of the extracted buffer
--------------------------------

``signoff run signoff/sg13g2_mcml.toml`` runs ``headroom_buf`` on the extracted buffer at every locked corner, and the project's rows again at −40, 25 and 125 °C.
VN comes from the stand-in fixture, so the tail carries 21.0 µA at ss, −40 °C and 26.3 to 28.9 µA at the other corners instead of 30 µA (finding F4 of ``doc/design_review.rst``).

==========================  =============  ===============  ===============  ===============
figure (mV, or as given)    typ 1.20 V     slow 125 °C      slow −40 °C      fast 1.32 V
==========================  =============  ===============  ===============  ===============
tail                        235.4          106.0            **34.1**         383.7
series device               220.7          164.5            305.5            242.6
shifter sink                656.6          508.1            511.0            805.6
shifter follower            267.0          210.3            350.0            288.5
ON pair device              34.7           −34.5            165.8            60.2
shift (V)                   0.396          0.378            0.451            0.394
swing (V)                   0.302          0.325            0.256            0.293
gain                        2.76           2.34             3.16             3.12
NM0 / ΔV                    0.451          **0.380**        0.500            0.505
==========================  =============  ===============  ===============  ===============

These come from ``signoff sim signoff/sg13g2_mcml.toml swing_buf noise_margin gain headroom_buf --corner typ_1p20V_25C,slow_1p08V_125C,slow_1p08V_m40C,fast_1p32V_m40C``, the same benches that the whole sign-off runs.
At ss, 1.08 V the tail keeps 34.1, 61.0 and 106.0 mV at −40, 25 and 125 °C, so ``headroom_buf_tail`` and ``headroom_buf_tail_margin`` miss 50 mV cold and stand on ``signoff/pending`` with these values.
The series device keeps 96.5 mV or more and the shifter's sink 508 mV or more at every corner and temperature, and those rows pass.
The ON pair device is stated, not gated (it sits at V_GS − ΔV, finding R5).
NM at ss, 125 °C is 0.380·ΔV at a gain of 2.34, still under 0.4 (``nm0`` and ``nm1`` stay pending).

``drive_shifted`` drives one and then four stacks, each with two library shifters on its lower pair, from the extracted buffer.
Neither of the buffer's levels moves by more than 0.5 µV between no load and four loads at any corner, because the shifter presents only gates; a shifter planted in ``tests/test_dc_benches.py`` that draws its current from the pin through 20 kΩ moves them by 236 mV.
The driven stacks keep 105.9 mV on the lower ON device and 267 mV on the shifter sinks at worst, and 38.0 mV on the tail at ss, −40 °C, the same cold shortfall as the buffer's own tail.

What is still open
------------------

The choice keeps every row except the cold tail at the stand-in's VN, NM at ss, 125 °C and the settling rule, and the review of the choice (F1 to F5 in ``doc/design_review.rst``) found it thinner than these figures suggest.
With the tail current held at 30 µA, as mcml_bias will hold it, the cold tail keeps only 5 to 18 mV, because a follower's shift spreads over about 145 mV of process and temperature, as wide as the window itself.
The buffer's gain at ss, 125 °C is 2.34, so NM there is 0.38·ΔV; the 0.30 V swing needs more g_m/I_D than 2.5 µA/µm gives hot.
A shift that tracks the window rather than V_T, with an I·R part whose sink keeps headroom at the low input level, and a stand-in VN that holds I_S, are the next steps; they belong to mcml_bias and the sizing loop, and the rows above stay pending until then.
