The two-level stack
===================

A two-level cell stacks four things between VDD and VSS: a load, an upper pair whose gates swing between VDD and VDD − ΔV, a lower pair whose gates sit one level shift V_ls lower, and a tail at VN.
The lower ON device's drain is the upper pair's common source, one V_GS under VDD, and its source is one V_GS under its own gate, so its V_DS is V_ls + V_GS,lower − V_GS,upper.
The tail's drain is the lower device's source, so its V_DS is VDD − V_ls − V_GS,lower.
V_ls must therefore be large enough for the lower pair and small enough for the tail, and one shift has to serve every corner from −40 to 125 °C.
A source follower moves the wrong way for this: its V_GS grows as it cools, while the room that the tail leaves shrinks, because the lower device's V_GS grows too.
One-level cells (the buffer) put an always-on series device, the lower ON device of that stack, under their pair, so that their tail sees the same stack and one VN gives every cell the same current.

This study sets the library's swing, tail and lower-pair densities, the tail and pair lengths, and the shifter, and the buffer is rebuilt with them.
Its last section, the operating point, chooses the swing, the pair length and the shift again for speed, with every rule held.
It runs every corner of the specification at −40, 25 and 125 °C: tt at 1.20 V with typical resistors, ss at 1.08 V with worst-case resistors and ff at 1.32 V with best-case resistors.
The four locked corners are among these nine conditions.
Every figure comes from ``scripts/stack_study.py`` (schematic stacks with the kit's models, decks under ``benches/study``) or from ``signoff`` on the extracted buffer, and each table names its command.
The study's stacks carry I_S = 30 µA with ideal loads of ΔV/I_S, and their devices have the finger widths that mcml_buf_1 draws (2.0 µm for the upper pair, 1.5 µm for the lower pair, 3.0 µm for the tail).
The finger width matters through the narrow-width effect: a follower in 1.5 µm fingers shifts 16 to 20 mV more than one in 6 µm fingers (``tied``), and the rule-sized stack's cold tail keeps about 28 mV less with the drawn fingers than with 6 µm ones.

The stand-in for mcml_bias
--------------------------

Until mcml_bias passes, VN comes from a stand-in that does what mcml_bias will do with an ideal amplifier (``benches/vn_standin.sp``, written from ``sizes/library.tcl`` by ``scripts/write_standin.tcl``; ``make views`` rebuilds it and the sign-off's ``rebuilt`` check compares it).
It is a replica half-cell on a supply of its own: one load of six rppd segments (0.5 by 3 µm, 10.0 kΩ at typical resistors), an upper device at VDD, a lower device whose gate comes from the library shifter with its input at VDD, and a 12 µm tail.
An ideal transconductor compares the replica's output with VDD − ΔV and charges a capacitor, so that the loop's dominant pole sits at the amplifier's output, and that node sets the current of an ideal source into a diode-connected tail copy whose gate is VN.
The source's current is bounded at twice the replica's nominal 30 µA, as a PMOS source would bound it in mcml_bias.
The bound matters because the shifter's sink also sits at VN: raising VN raises the sink current and the shift, and lowers the replica tail's V_DS, so with a strong sink the loop's feedback turns positive and an unbounded VN runs to the supply with every tail off (finding H1).
The loop's DC gain is 1000, which holds the replica's swing within 0.1 mV of 0.30 V; a gain of 10⁴ or more made the operating point of the ``drive_shifted`` bench fail at ss, −40 °C.

The tail current is then ΔV/R at every condition: 30.1 µA at typical, 27.2 to 27.6 µA at ss (worst-case resistors) and 32.8 to 33.2 µA at ff.
The first stand-in, an ideal 50 µA into a 20 µm diode, gave 21.0 to 32.3 µA and about 40 mV more cold headroom than a held current does (finding F4), and it is retired.
``tests/test_standin.py`` checks the buffer's tail current under the stand-in against 0.30 V over the load's own resistance from a second simulation at ss, 1.08 V, −40 °C, within 1%; the retired fixture misses it by more than 10%.

One operating point is shown at every condition by ``python3 scripts/stack_study.py standin`` (18 runs, 3 s).
With the loop opened at the amplifier's output and the drive swept over its whole range, the replica's output crosses VDD − ΔV exactly once, from above.
With the loop closed, a power-up from every node at 0 V (supply ramp of 1 µs, then 2 µs) ends at the operating point's VN within 1 mV.

===============  =========  ==========  ======================  =================
condition        crossings  VN (mV)     VN after power-up (mV)  replica tail (µA)
===============  =========  ==========  ======================  =================
typ_1p20V_m40C   1          381.9       381.9                   30.16
typ_1p20V_25C    1          354.0       354.0                   30.07
typ_1p20V_125C   1          304.5       304.5                   29.74
slow_1p08V_m40C  1          430.4       430.4                   27.64
slow_1p08V_25C   1          401.9       401.9                   27.54
slow_1p08V_125C  1          350.8       350.8                   27.23
fast_1p32V_m40C  1          337.4       337.4                   33.18
fast_1p32V_25C   1          310.7       310.7                   33.10
fast_1p32V_125C  1          263.2       263.2                   32.77
===============  =========  ==========  ======================  =================

A stand-in whose shifter is a 6/1 µm follower on a 24 µA sink, the case of H1, fails the check at ss, −40 °C: its open loop never crosses VDD − ΔV, and the closed loop settles on its bound with a swing of 0.268 V. ``tests/test_standin.py`` keeps that case as one that the check must refuse.
mcml_bias's own bench still has to show the same with its real amplifier.

Windows at held current
-----------------------

For each swing, pair length and pair densities, ``python3 scripts/stack_study.py windows`` (387 runs, 20 s on 8 threads) sweeps an ideal shift from 0 to 0.7 V in 5 mV steps, with a replica of the same stack at the same shift holding the tail at I_S, and keeps the shifts at which the tail and the lower ON device both have V_DS − V_DSAT ≥ 50 mV.
It also measures the upper pair's gain at its crossing at slow_1p08V_125C, from two copies 10 mV either way across balance.
The common window below is the intersection over the nine conditions; d is the upper pair's density and lower the lower pair's, in µA per µm of one side.

======  =======  =====  =====  ===============  ================  =====  ===========
ΔV (V)  L (µm)   d      lower  window (mV)      width (mV)        gain   gain ≥ 2.4
======  =======  =====  =====  ===============  ================  =====  ===========
0.30    0.26     0.5    0.5    265–465          200               2.58   yes
0.30    0.26     0.5    2.5    195–405          210               2.57   yes
0.30    0.26     1      1      260–440          180               2.44   yes
0.30    0.26     1      2.5    215–405          190               2.44   yes
0.30    0.26     2      2      260–410          150               2.23   no
0.30    0.26     2.5    2.5    260–400          140               2.14   no
0.30    0.26     4      4      270–375          105               1.94   no
0.30    0.26     8      8      285–320          35                1.63   no
0.30    0.13     2.5    2.5    250–310          60                2.34   no
0.35    0.26     2.5    2.5    280–400          120               2.42   yes
======  =======  =====  =====  ===============  ================  =====  ===========

The lower edge is set everywhere by ff, 1.32 V, 125 °C, where the lower ON device has the least V_GS against the upper one, and the upper edge by the tail at ss, 1.08 V, −40 °C (at 125 °C from 8 µA/µm up).
NM ≥ 0.4·ΔV needs a gain of about 2.4 (``doc/noise_margin.rst``), which at ΔV = 0.30 V and L = 0.26 µm an upper pair reaches at 1 µA/µm or less; at today's 2.5 µA/µm it is 2.14 (finding F2).
A denser pair closes the window (none at 12 µA/µm and above), and L = 0.13 µm narrows it to 60 mV at 2.5 µA/µm, so the pair stays at 2·Lmin.
The 0.35 V swing meets the gain at 2.5 µA/µm but narrows the window by 20 mV and puts ΔV past the lower pair's threshold at hot typical silicon (the plan's probe found 0.32 to 0.33 V there), so the library keeps 0.30 V.

The upper pair's density only moves the lower edge, through V_GS,upper, and the lower pair's density moves the whole window, through V_GS,lower.
So the lower pair's density can be chosen for speed: at 2.5 µA/µm its gate is a fifth of the one at 0.5 µA/µm, and the window at the NM-meeting upper density (195–405 mV) is as wide as any.
The library's lower-pair density is 2.5 µA/µm, the same as the tail's, and the buffer's series device (12 µm for 30 µA) and the replica take it; ``mcml::sizes::check_lower`` refuses a series device more than 1% off I_S over that density.

Shift and window have to be compared condition by condition, because the follower's shift falls as it warms while the window rises.
At the rule-sized stack (d = 0.5, lower 2.5) the windows of the two binding conditions are 110–405 mV at ss, 1.08 V, −40 °C and 195–700 mV at ff, 1.32 V, 125 °C (the per-condition table of the same command), while a follower's shift falls by 150 to 170 mV between the two.

Stage delay
-----------

One stage delay of the library is the ring period of mcml_buf_1 over ten, measured by ``benches/ring.sp`` on the extracted cell.
``python3 scripts/stack_study.py stage`` runs that bench at the nine conditions (9 runs, about 150 s) and writes ``sizes/stage_delay.tcl``, which the settling rule reads; at the four locked corners it gives the sign-off's own ring figures.

===============  ================  ================
condition        ring period (ps)  stage delay (ps)
===============  ================  ================
typ_1p20V_m40C   2314.7            231.5
typ_1p20V_25C    2413.6            241.4
typ_1p20V_125C   2622.9            262.3
slow_1p08V_m40C  2468.0            246.8
slow_1p08V_25C   2577.8            257.8
slow_1p08V_125C  2807.0            280.7
fast_1p32V_m40C  2152.2            215.2
fast_1p32V_25C   2242.1            224.2
fast_1p32V_125C  2435.3            243.5
===============  ================  ================

These are the rebuilt buffer's, with its provisional pair at 2.5 µA/µm, and the shifter below was chosen against them.
The sizing loop has since moved the pair to 0.6 µA/µm for NM, and the file now holds 742 to 980 ps (``doc/sizing.rst``); it has to be made again whenever the buffer changes.

Shifters at held current
------------------------

Each candidate drives both gates of the lower pair, one copy per wire, in the stack at held current, and the replica's lower gate goes through a copy of the same candidate with its input at VDD, as mcml_bias's replica will.
Every candidate presents only gates to its input pin.
``python3 scripts/stack_study.py shifters`` (270 runs, 31 minutes on 8 threads) measures, at every condition and at two stacks, the shift with the input at VDD, the headroom of the tail, the lower ON device and every sink (every device at VN), the share of the tail current steered, the settling of each output to within 5% of ΔV (15 mV) of its final value after one and after 64 equal bits of 500 ps from an ideal input edge, the amplitude of a shifted clock at 4.5 and 3 GHz, the DC current of the two shifters of a pair, the DC current and the charge into the input pin, and an area estimate from the device outlines.
The rule-sized stack has its upper pair at 0.5 µA/µm, where the gain at ss, 125 °C is 2.57; the buffer's stack has the provisional 2.5 µA/µm.

=======  ========================================================================  ===================
shifter  circuit                                                                   area estimate (µm²)
=======  ========================================================================  ===================
S4       follower 6/1 µm on a 6 µA sink, the first library shifter                 15.5
F12      follower 12/1 µm on a 6 µA sink                                           24.2
F24      follower 24/1 µm on a 6 µA sink                                           42.7
F48      follower 48/1 µm on a 6 µA sink                                           76.8
SL24     follower 48/1 µm on a 24 µA sink                                          88.2
SL36     follower 72/1 µm on a 36 µA sink                                          130.3
SL48     follower 96/1 µm on a 48 µA sink                                          173.6
SL60     follower 120/1 µm on a 60 µA sink                                         215.5
SW48     follower 192/1 µm on a 48 µA sink                                         314.1
SW60     follower 240/1 µm on a 60 µA sink                                         391.1
SX48     follower 96/2 µm on a 48 µA sink                                          275.4
SS36     follower 96/0.26 µm on a 36 µA sink                                       90.1
IR       NMOS follower, I·R of half the swing from VN, PMOS follower               72.1
IR75     NMOS follower, I·R of three quarters of the swing from VN, PMOS follower  80.4
U0       none: the lower pair at the upper levels                                  0.0
=======  ========================================================================  ===================

The rule-sized stack, least headroom over the nine conditions, the worst settling as a ratio to that condition's stage delay, and the least clock amplitude:

=======  ==========  =========  =============  =========  ============  ================  ============  ==========  ========  ==============  ============  =========
shifter  shift (mV)  tail (mV)  lower ON (mV)  sink (mV)  steering (%)  settling / stage  4.5 GHz (mV)  3 GHz (mV)  pin (fF)  upper pin (fF)  current (µA)  rows held
=======  ==========  =========  =============  =========  ============  ================  ============  ==========  ========  ==============  ============  =========
S4       319-465     -2         159            226        98.9          5.50              128           138         15        87              14.1          no
F12      272-427     32         119            263        98.9          5.25              149           157         25        87              13.9          no
F24      239-405     51         91             285        98.9          5.21              167           173         44        86              13.9          yes
F48      197-372     81         55             317        98.8          5.71              179           183         82        86              13.8          yes
SL24     259-413     45         108            277        98.9          1.71              218           222         83        86              55.6          no
SL36     262-416     42         110            270        98.9          1.09              228           231         122       86              93.2          no
SL48     259-413     45         108            277        98.9          0.88              231           234         160       86              111.1         no
SL60     261-415     43         109            273        98.9          0.70              234           236         199       86              147.4         no
SW48     226-391     64         80             299        98.9          1.00              232           234         307       86              110.7         yes
SW60     227-392     63         81             295        98.9          0.82              234           236         382       86              146.9         yes
SX48     284-417     41         129            273        98.9          0.04              252           252         293       87              111.2         no
SS36     258-450     12         107            236        98.8          1.18              187           206         67        87              93.8          no
IR       108-147     295        17             121        94.0          5.74              16            25          44        85              42.4          no
IR75     156-203     248        54             53         94.4          5.23              11            17          44        86              44.7          yes
U0       0-0         399        -105           -          99.1          0.04              300           300         18        84              0.0           no
=======  ==========  =========  =============  =========  ============  ================  ============  ==========  ========  ==============  ============  =========

A follower's shift spans 133 to 192 mV over the nine conditions whatever its size, so what a size changes is mostly where that range sits.
S4, the first library shifter, sits high: its tail has nothing left at ss, −40 °C.
A wider follower (F24, F48) or a follower at half the density (SW48, SW60) moves the range down until both rows hold; one at L = 0.26 µm (SS36) or at L = 2 µm (SX48) sits higher.
The sink current sets the fall, which is slewed into the lower gate and the follower's own source, and with a 6 µA sink no follower settles in under five stage delays.
Sized for slew (C·ΔV over a stage delay), sinks of 24 to 60 µA settle in 1.7 to 0.7 stage delays, and at 48 µA under a 192 µm follower (SW48) both rows hold and every edge settles within a stage.
SX48's settling is not a speed: its 192 µm² of gate couples the input edge straight through to the output, and the same coupling puts 290 fF on its pin.
The I·R shifts keep a narrow range (108 to 147 mV for half the swing) because the PMOS follower's V_GS cancels most of the NMOS follower's, but that cancels the shift too, and their high-resistance node passes only ±16 to 25 mV of a 4.5 GHz clock; with three quarters of the swing (IR75) every row holds, with 54 mV on the lower ON device and 53 mV on the sink at worst, but it steers only 94.4% at 125 °C and passes ±11 mV of a 4.5 GHz clock.
Their sink at the low input level stays out of triode (53 mV or more), unlike that of S2 in the first study, whose drop was larger (about 0.33 V).

A slew-sized sink moves the problem to the pin, because the follower must be wide to keep its V_GS low: SW48 puts about 300 fF on its input against 78 to 86 fF for an upper-pair gate of the same rule-sized stack, which is itself four to five times the lower gate, and the driving cell carries that load.
That figure is outside the choice below and stands on the pending list as ``unmet:study:shifter_pin_load``.

The buffer's stack (upper pair at 2.5 µA/µm, the provisional buffer):

=======  ==========  =========  =============  =========  ============  ================  ============  ==========  ========  ==============  ============  =========
shifter  shift (mV)  tail (mV)  lower ON (mV)  sink (mV)  steering (%)  settling / stage  4.5 GHz (mV)  3 GHz (mV)  pin (fF)  upper pin (fF)  current (µA)  rows held
=======  ==========  =========  =============  =========  ============  ================  ============  ==========  ========  ==============  ============  =========
S4       319-466     -4         102            226        98.8          5.32              121           127         15        21              14.1          no
F12      272-427     30         63             263        98.7          5.10              144           147         26        21              14.0          no
F24      239-405     49         35             285        98.7          5.08              163           166         45        21              13.9          no
F48      197-372     78         -1             317        98.7          5.57              177           179         82        21              13.8          no
SL24     259-413     43         52             277        98.7          1.80              217           220         83        21              55.7          no
SL36     262-417     39         54             270        98.7          1.23              227           229         122       21              93.3          no
SL48     259-413     43         52             277        98.7          0.97              230           232         161       21              111.3         no
SL60     261-415     41         53             273        98.7          0.78              233           235         200       21              147.7         no
SW48     226-391     62         24             299        98.7          1.07              232           233         307       21              110.9         no
SW60     227-392     60         25             295        98.7          0.88              234           236         383       21              147.1         no
SX48     284-417     39         73             273        98.8          0.04              253           253         294       21              111.4         no
SS36     258-450     10         51             236        98.6          1.24              186           204         67        21              94.0          no
IR       109-147     288        -40            120        92.7          5.51              16            24          44        21              42.4          no
IR75     156-204     242        -3             52         93.4          5.06              11            17          44        21              44.8          no
U0       0-0         378        -147           -          98.5          0.04              300           300         22        21              0.0           no
=======  ==========  =========  =============  =========  ============  ================  ============  ==========  ========  ==============  ============  =========

At 2.5 µA/µm the upper pair's larger V_GS takes about 56 mV from the lower ON device, and no candidate whose tail holds keeps that row at ff, 1.32 V, 125 °C; this is why the rebuilt buffer's series device misses its row there (below).


The unshifted lower pair
------------------------

U0 drives the lower pair straight from the upper levels, as data for the speed study (``doc/speed.rst``, not yet written); no rule-sized cell may use it.
Its lower ON device sits in triode by 42 to 105 mV at the rule-sized stack (85 to 147 mV at the buffer's), while the tail keeps 399 mV or more, and it still steers 99.1% or more of the tail current at the rule-sized stack (98.5% at the buffer's).
It takes no current and puts 17 to 18 fF on its pin, a fifth of an upper-pair gate, and its edge is the driver's own.


The choice
----------

==============================  ============================================  =======================
value                           choice                                        where
==============================  ============================================  =======================
swing ΔV                        0.30 V                                        ``sizes/library.tcl``
tail density and length         2.5 µA/µm at L = 1 µm                         ``sizes/library.tcl``
lower pair and series density   2.5 µA/µm                                     ``sizes/library.tcl``
pair length                     0.26 µm (2·Lmin)                              ``sizes/library.tcl``
upper pair density range        0.5 to 1 µA/µm of one side                    ``sizes/library.tcl``
replica                         30 µA, upper device at 2.5 µA/µm, one load    ``sizes/library.tcl``,
                                of six rppd segments of 0.5 by 3 µm           ``mcml::standin``
shifter                         SW48: follower 32 × 6 µm, L = 1 µm;           ``sizes/library.tcl``,
                                sink 8 × 2.4 µm, L = 1 µm, at VN              ``mcml::shifter_devices``
buffer's tied copy              follower 8 × 1.27 µm, L = 1 µm;               ``sizes/library.tcl``,
                                sink 0.6 µm, L = 1 µm, at VN                  ``mcml::shifter``
stage delay                     the ring of mcml_buf_1 over ten               ``sizes/stage_delay.tcl``
==============================  ============================================  =======================

The shifter is chosen by the order of the plan: every 50 mV row held at every condition, no current from the pin (at most 1 nA; every candidate draws pA), then settling within one stage delay, then current.

=======  =========  ==============  ==================  ================  ============  ==========
shifter  rows held  no pin current  settles in a stage  settling / stage  current (µA)  rule-sized
=======  =========  ==============  ==================  ================  ============  ==========
S4       no         yes             no                  5.50              14.1          yes
F12      no         yes             no                  5.25              13.9          yes
F24      yes        yes             no                  5.21              13.9          yes
F48      yes        yes             no                  5.71              13.8          yes
SL24     no         yes             no                  1.71              55.6          yes
SL36     no         yes             no                  1.09              93.2          yes
SL48     no         yes             yes                 0.88              111.1         yes
SL60     no         yes             yes                 0.70              147.4         yes
SW48     yes        yes             yes                 1.00              110.7         yes
SW60     yes        yes             yes                 0.82              146.9         yes
SX48     no         yes             yes                 0.04              111.2         yes
SS36     no         yes             no                  1.18              93.8          yes
IR       no         yes             no                  5.74              42.4          yes
IR75     yes        yes             no                  5.23              44.7          yes
U0       no         yes             yes                 0.04              0.0           no
=======  =========  ==============  ==================  ================  ============  ==========

F24, F48, SW48, SW60 and IR75 hold every row, and of these only SW48 and SW60 settle within a stage at every condition, so the one of less current is chosen: SW48, at 111 µA for the two shifters of an input pair.
Its worst case is the fall after 64 equal bits at ss, 1.08 V, 125 °C, 279.8 ps against a stage delay of 280.7 ps, so it has no margin to give to layout; SW60 settles in 0.82 of a stage at worst for a third more current, and a drawn two-level cell re-measures its shifter's settling.
The upper pair density range is where SW48 holds the rows: at 0.5 µA/µm (the shifter runs) and at 1 µA/µm, where its shift stays inside the per-condition window of every condition, by 11 mV at ff, 1.32 V, 125 °C, 14 mV at ss, 1.08 V, −40 °C and 50 mV or more elsewhere (``windows``).

The replica's upper device takes the buffer's 2.5 µA/µm, so that the stand-in copies the buffer's stack; it only sets its lower device's V_DS, not the current.


The buffer rebuilt
------------------

The buffer's series gate comes from a copy of the shifter with its input tied to VDD.
It never moves, so it is scaled to the least current whose shift stays within 5 mV of the library shifter's at every condition, with its sink at 50 mV or more (``python3 scripts/stack_study.py tied``, 324 runs, 24 s).
Its fingers must fit the rows of the buffer (1.5 µm for the follower, 2.4 µm for the sink), and narrow fingers raise the follower's threshold by about 20 mV, so the follower has to be wider than the scale alone gives.

=============  ==============  ============  =========
copy           offset (mV)     current (µA)  sink (mV)
=============  ==============  ============  =========
1/32 × 1       +16.5 to +19.9  1.64          552
1/32 × 1.6     +0.3 to +6.8    1.65          561
1/32 × 1.7     −2.4 to +4.8    1.65          563
1/32 × 1.75    −3.9 to +3.8    1.65          564
1/16 × 1.75    −5.7 to +5.4    3.17          561
1/64 × 1.7     −3.8 to +9.3    0.98          568
=============  ==============  ============  =========

The copy is SW48 at a 32nd of its width with the follower 1.7 times wider: 8 fingers of 1.27 µm at L = 1 µm on a 0.6 µm sink, 1.37 to 1.65 µA, against 6 µA for the tied S4 before (finding F5).
Its follower's fingers come in pairs, because ``mcml::shifter`` takes the output from both outer strips, and each finger is a multiple of 10 nm, because Magic centres it on the 5 nm grid (a width of 1.275 µm left three source strips unconnected, and LVS saw it).
Eight fingers do not fit beside the series device in 28 sites, so the buffer was then 40 sites wide (19.20 by 18.48 µm, 354.8 µm²); a layout that puts the tail under the follower would take most of that back.
The sized buffer is 62 sites wide (``doc/sizing.rst``).

The loads are now six segments of 0.5 by 3 µm, 10.0 kΩ at typical resistors, the replica's, so that the swing is the library's at every corner.
``signoff run signoff/sg13g2_mcml.toml`` judges the extracted buffer with VN from the stand-in; the figures below come from its benches.

==========================  =============  ===============  ===============  ===============
figure (mV, or as given)    typ 1.20 V     slow 125 °C      slow −40 °C      fast 1.32 V
==========================  =============  ===============  ===============  ===============
swing (V)                   0.300          0.299            0.299            0.300
tail                        289.4          185.8            **65.7**         424.3
series device (at 125 °C)   52.4           84.1             84.1             **23.5**
NM0 / ΔV                    0.442          **0.349**        0.533            0.503
NM1 / ΔV                    0.453          **0.361**        0.543            0.515
gain                        2.68           **2.19**         3.37             3.08
ring period (ps)            2414           2807             2468             2152
==========================  =============  ===============  ===============  ===============

The tail keeps 65.7 mV at ss, 1.08 V, −40 °C, where it kept 34.1 mV on the first stand-in's reduced current, and every tail row passes at every corner and temperature.
The series device keeps 23.5 mV at ff, 1.32 V, 125 °C (and 52.4 mV at typical, 125 °C), because the buffer's pair is still at 2.5 µA/µm; ``headroom_buf_series_margin`` stands pending until the sizing loop moves the pair.
``drive_shifted`` drives one and four rule-shifted stacks from the buffer: neither level moves by more than 0.2 µV, the driven tails keep 73.7 mV and the sinks 304 mV at worst, and the driven lower ON devices, which carry the buffer's own pair at 2.5 µA/µm, keep 24.9 mV at ff, 125 °C (pending as ``drive_shifted_lower``).
With the swing held at 0.30 V the provisional pair's gain at ss, 125 °C is 2.19 and NM0 0.349·ΔV, lower than on the first stand-in, whose reduced current gave a 0.325 V swing there; the windows put a gain of 2.57 at 0.5 µA/µm.


The operating point
-------------------

The buffer sized for NM at 0.30 V and 2·Lmin takes 742 to 980 ps a stage (``doc/sizing.rst``), because a 0.30 V swing caps the gain at ss, 125 °C near 2.6 and holds the pair at 0.6 µA/µm.
The swing and the pair length are design variables of the thesis's own problem (Section 3.6, and Section 3.4 for the length), so we choose them again here for speed, with every rule held.
``scripts/operating_point.py`` runs on the decks and fixture of the stack study: every stack carries 30 µA with ideal loads of ΔV/I_S, and the tail stays at 2.5 µA/µm and 1 µm.

The map
~~~~~~~

``python3 scripts/operating_point.py map`` (612 runs on 4 threads in 738 s) takes every swing of 0.30, 0.35 and 0.40 V and every pair length of 0.13, 0.18 and 0.26 µm, one length for the upper pair, the lower pair and the series device, and does five things at each.

1. It finds the densest upper pair that meets NM0 and NM1 ≥ 0.4·ΔV at slow_1p08V_125C, over densities from 0.3 to 12 µA/µm, on a one-level buffer fed back on itself (``benches/study/op_buffer.sp``, the series-voltage method of ``benches/noise_margin.sp``) with its series device at a 0.28 V shift.
2. At that density it draws 30 mismatch samples at slow_1p08V_125C (``mos_ss_mismatch``, seeds 20261221 to 20261250) and keeps the least NM0.
3. It sweeps the shift window at the nine conditions over a lower pair at 1 and at 2.5 µA/µm, with the upper pair's gain at ss, 125 °C, using the windows deck of the stack study.
4. It reads the model's threshold of the upper and of the lower ON device at its own operating point, at the middle of the common window, at every condition. The margin is that threshold less the largest swing (ΔV plus the 5% that ``bias_swing_error`` allows the bias cell) and less three standard deviations of the pair's threshold mismatch, taken from the same 30 samples.
5. It runs the sizing loop's floor (``scripts/size_floor.tcl``) on a scratch copy of the project whose ``sizes/library.tcl`` is at the point's swing and pair length, with the replica's load at 6, 7 or 8 segments so that it keeps 30 µA, and with the wiring of today's layout. The floor is the delay that the buffer approaches as its current grows at a fixed density, so fixed wiring drops out of it.

The worse of NM0 and NM1 over the swing at slow_1p08V_125C, by upper-pair density in µA/µm:

======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
ΔV (V)  L (µm)  0.4     0.5     0.7     1       1.5     2       3       4       6       8       12
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
0.30    0.26    0.4015  0.3999  0.3933  0.3850  0.3702  0.3553  0.3289  0.3059  0.2650  0.2307  0.1743
0.30    0.18    0.4015  0.3999  0.3966  0.3900  0.3785  0.3669  0.3455  0.3274  0.2912  0.2617  0.2097
0.30    0.13    0.4050  0.4033  0.4000  0.3951  0.3869  0.3770  0.3605  0.3440  0.3144  0.2881  0.2391
0.35    0.26    0.4431  0.4417  0.4388  0.4317  0.4203  0.4089  0.3862  0.3649  0.3295  0.2984  0.2451
0.35    0.18    0.4459  0.4445  0.4416  0.4374  0.4274  0.4189  0.4004  0.3834  0.3536  0.3267  0.2787
0.35    0.13    0.4502  0.4488  0.4474  0.4431  0.4360  0.4275  0.4133  0.3991  0.3721  0.3494  0.3070
0.40    0.26    0.4612  0.4636  0.4648  0.4623  0.4536  0.4461  0.4274  0.4099  0.3788  0.3502  0.3019
0.40    0.18    0.4760  0.4760  0.4748  0.4723  0.4648  0.4573  0.4423  0.4274  0.4012  0.3775  0.3353
0.40    0.13    0.4835  0.4835  0.4823  0.4798  0.4735  0.4673  0.4548  0.4424  0.4199  0.4000  0.3614
======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

A wider swing raises the gain directly, and a shorter pair reaches the same g_m/I_D at a higher density, so the densest pair that meets NM goes from 0.4 µA/µm at 0.30 V and 0.26 µm to 8 µA/µm at 0.40 V and 0.13 µm.
Our buffer has ideal loads, and its NM0 at today's point (0.3966 at 0.6 µA/µm) sits 0.004 under the sizing loop's 0.4009 with rppd loads and the layout's wiring; the plan's probe found 0.397 there.
At each point's densest pair:

======  ======  =======  ======  ======  ============  ==========  ==========  ==========  ==========  ==========
ΔV (V)  L (µm)  d        NM0     NM1     NM0 of 30     floor typ   floor ss    floor ss    floor ff    gain ss
                (µA/µm)                  (under 0.4)   25 °C (ps)  125 °C      −40 °C      −40 °C      125 °C
======  ======  =======  ======  ======  ============  ==========  ==========  ==========  ==========  ==========
0.30    0.26    0.4      0.4015  0.4183  0.3886 (17)   987.6       1145.8      1028.8      899.9       2.60
0.30    0.18    0.4      0.4015  0.4183  0.3825 (18)   928.5       1057.7      880.5       865.0       2.61
0.30    0.13    0.7      0.4000  0.4135  0.3713 (25)   534.8       586.9       565.2       476.9       2.59
0.35    0.26    2        0.4089  0.4247  0.3891 (9)    248.8       288.2       256.9       235.4       2.52
0.35    0.18    3        0.4004  0.4162  0.3724 (25)   152.2       176.6       163.9       151.5       2.46
0.35    0.13    3        0.4133  0.4276  0.3766 (13)   148.7       159.8       163.1       145.3       2.58
0.40    0.26    4        0.4099  0.4274  0.3886 (7)    157.7       173.8       163.7       140.9       2.46
0.40    0.18    6        0.4012  0.4137  0.3694 (24)   98.4        106.8       107.9       88.6        2.37
0.40    0.13    8        0.4000  0.4100  0.3611 (27)   72.6        77.3        83.0        66.8        -
======  ======  =======  ======  ======  ============  ==========  ==========  ==========  ==========  ==========

The gain is the two-level stack's at ss, 125 °C over the common window of the lower pair at 2.5 µA/µm, and 0.40 V at 0.13 µm has no such window.
Against the plan's one-level probe (a ring stage with an ideal tail, 2 fF per wire, fan-out 1: 658, 145 and 80 ps at 0.30/0.26, 0.35/0.13 and 0.40/0.13) the floors rank the points the same way and come out at 1145.8, 159.8 and 77.3 ps at ss, 125 °C (the probe's 0.40 V point was at 7 µA/µm).
At today's point the floor at 0.4 µA/µm is 1145.8 ps, against 762.3 ps at the sized buffer's 0.6 µA/µm, which passes NM only with its rppd loads.
No point keeps every one of 30 mismatch samples at 0.4·ΔV at its densest pair: they all sit on the NM bound by construction, and the least sample lies 0.02 to 0.04 under it.

Windows, with the least threshold margin over the nine conditions of the upper and the lower ON device:

======  ======  =====  =======  ===========  ======  ====================  ====================
ΔV (V)  L (µm)  d      lower    common (mV)  width   upper margin (mV)     lower margin (mV)
======  ======  =====  =======  ===========  ======  ====================  ====================
0.30    0.26    0.4    1        230–440      210     11                    **−22**
0.30    0.26    0.4    2.5      190–405      215     11                    **−24**
0.30    0.18    0.4    1        220–400      180     61                    26
0.30    0.18    0.4    2.5      175–365      190     61                    26
0.30    0.13    0.7    1        235–350      115     116                   84
0.30    0.13    0.7    2.5      190–315      125     116                   83
0.35    0.26    2      1        310–440      130     **−52**               **−79**
0.35    0.26    2      2.5      270–400      130     **−52**               **−80**
0.35    0.18    3      1        320–395      75      **−5**                **−30**
0.35    0.18    3      2.5      275–360      85      **−5**                **−31**
0.35    0.13    3      1        315–350      35      52                    28
0.35    0.13    3      2.5      270–310      40      52                    27
0.40    0.26    4      1        370–440      70      **−112**              **−134**
0.40    0.26    4      2.5      330–400      70      **−112**              **−135**
0.40    0.18    6      1        380–395      15      **−64**               **−85**
0.40    0.18    6      2.5      335–355      20      **−64**               **−86**
0.40    0.13    8      1        closed       -       **−15**               **−41**
0.40    0.13    8      2.5      closed       -       **−15**               **−44**
======  ======  =====  =======  ===========  ======  ====================  ====================

Every least margin falls at ff, 1.32 V, 125 °C, and every common window is bounded below by the lower ON device there and above by the tail at ss, 1.08 V, −40 °C.
The threshold rule keeps three points: 0.30 V at 0.18 and 0.13 µm, and 0.35 V at 0.13 µm, where the short pair's reverse short-channel rise of threshold pays for the wider swing.
Today's point breaks it: its lower pair at 0.26 µm (the buffer's series device) keeps −24 mV at ff, 1.32 V, 125 °C, and its output pair passes by only 11 mV.
A wider swing at 0.13 µm is out at 0.40 V by 15 mV on the upper pair, before its window closes.

The threshold's mismatch counts more than the kit's area term alone, because the kit also varies each device's length by 2 nm whatever its size, and the threshold of a short device moves with its length.
Over the 30 samples a pair's threshold difference has a standard deviation of 1.8 to 8.4 mV for the upper pair and 4.5 to 7.4 mV for the 12 µm lower pair, against 1.3 to 7.9 mV and 3.1 to 4.4 mV from the area term (3.9 mV·µm over √(W·L), times √2).
``tests/test_operating_point.py`` checks the sampling against the area term on a 1 by 1 µm pair, where the length term is negligible.

The windows of each condition, in mV of shift, show how far apart the two binding conditions sit:

======  ======  ===  =====  =======  =======  =======  =======  =======  =======  =======  =======  =======
ΔV (V)  L (µm)  d    lower  tt −40   tt 25    tt 125   ss −40   ss 25    ss 125   ff −40   ff 25    ff 125
======  ======  ===  =====  =======  =======  =======  =======  =======  =======  =======  =======  =======
0.30    0.26    0.4  1      135–625  160–645  210–675  130–440  150–460  195–485  140–700  165–700  230–700
0.30    0.26    0.4  2.5    110–590  125–600  170–620  105–405  120–415  155–430  115–700  135–700  190–700
0.30    0.18    0.4  1      135–585  155–605  205–640  125–400  145–415  190–445  140–700  165–700  220–700
0.30    0.18    0.4  2.5    110–550  125–565  160–590  100–365  115–375  150–395  115–700  130–700  175–700
0.30    0.13    0.7  1      155–540  180–555  225–585  140–350  165–360  205–385  160–700  185–700  235–700
0.30    0.13    0.7  2.5    125–500  145–510  180–535  115–315  130–320  165–335  130–690  150–700  190–700
0.35    0.26    2    1      195–625  230–640  295–670  185–440  220–455  280–480  200–700  235–700  310–700
0.35    0.26    2    2.5    170–585  195–595  255–615  165–400  190–410  240–425  175–700  205–700  270–700
0.35    0.18    3    1      210–585  245–600  305–635  200–395  230–410  290–435  215–700  250–700  320–700
0.35    0.18    3    2.5    185–545  210–560  265–580  175–360  200–370  250–385  190–700  220–700  275–700
0.35    0.13    3    1      215–535  245–550  305–580  200–350  230–355  285–380  220–700  255–700  315–700
0.35    0.13    3    2.5    185–495  210–510  260–530  175–310  195–315  240–330  195–685  220–700  270–700
0.40    0.26    4    1      230–620  270–640  350–670  220–440  260–450  335–475  235–700  280–700  370–700
0.40    0.26    4    2.5    205–585  240–595  310–610  200–400  230–410  290–420  210–700  250–700  330–700
0.40    0.18    6    1      255–580  290–600  365–630  240–395  280–405  345–430  260–700  300–700  380–700
0.40    0.18    6    2.5    230–545  260–555  320–575  220–355  250–365  305–380  230–700  265–700  335–700
0.40    0.13    8    1      275–530  310–545  375–575  255–345  290–350  355–370  280–700  320–700  390–700
0.40    0.13    8    2.5    245–490  275–505  330–520  235–305  260–310  310–320  255–680  285–695  345–700
======  ======  ===  =====  =======  =======  =======  =======  =======  =======  =======  =======  =======

A 700 is the end of the sweep.
At 0.35 V and 0.13 µm each condition's own window is 135 to 490 mV wide, while the common one is 35 to 40 mV: a shift that follows the window from ss, −40 °C (175–310 mV) to ff, 125 °C (270–700 mV) fits easily, and a fixed or a follower's shift does not.

Shift schemes for the narrow windows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A follower cannot fit a window of 35 to 40 mV that moves by about 100 mV between the two binding conditions: its shift spreads by 133 to 192 mV over the nine conditions whatever its size, and it moves the wrong way.
``scripts/shift_schemes.py`` measures candidates in the two-level stack at held current at all nine conditions, with the stack study's rules and figures (``benches/study/scheme_stack.sp``, candidates in ``benches/study/schemes.inc``): every 50 mV row (tail, lower ON device, every device at VN and every PMOS current source), the share of the tail current steered, settling to 5% of ΔV after one and after 64 equal bits against one stage delay, the charge into the pin as its load, the DC pin current, the current of the two shifters of a pair, and an area estimate from device outlines.
A scheme with a level line takes it from an ideal loop against a replica of the same stack, which sets the replica's lower gate at the middle of its own window at each condition, as mcml_bias would.

=========  ==================================================================================================
scheme     circuit
=========  ==================================================================================================
SW48       the library follower, 192/1 µm on a 48 µA sink at VN
NIP90      NMOS follower 24/0.13 µm, rppd 0.5 × 9 µm on a 40 µA sink, PMOS follower 16/0.13 µm on a 40 µA
           PMOS source mirrored from VN
NIP190     the same with 80 µA and rppd 0.5 × 4.5 µm
NIP280     NMOS follower 36/0.13 µm, rppd 0.5 × 3 µm on 120 µA, PMOS follower 24/0.13 µm on 120 µA
FEED       NIP90 with its PMOS follower fed from the level line through rppd 0.5 × 9 µm
LINE       NMOS follower 24/0.26 µm on a 240 µA sink, rppd 0.5 × 3 µm above it carried by a PMOS source
           64/0.5 µm whose gate is the level line
LINEC      NMOS follower 12/0.26 µm on a 40 µA sink, rppd 0.5 × 18 µm above it carried by a PMOS source
           16/1 µm on the level line, cap_cmim 9 × 9 µm from the pin to the lower gate
LINEC140   NMOS follower 12/0.26 µm on a 60 µA sink, rppd 0.5 × 12 µm above it carried by a PMOS source
           24/1 µm on the level line, cap_cmim 9.75 × 9.75 µm from the pin to the lower gate
SHARE4     NIP190 driving the lower gates of four stacks, with 5 fF of wire on each
COUPLE     clock pins only: cap_cmim 7 × 7 µm from the pin, the DC level from a bias line through about
           150 kΩ of rppd
=========  ==================================================================================================

The decision
~~~~~~~~~~~~

``python3 scripts/operating_point.py decide`` (342 runs on 5 threads in 3664 s) reads the map, ranks the points that hold every rule of the map by the buffer's floor at the slower slow corner, and takes the two fastest through the schemes, the mismatch samples and a schematic divider.

======  ======  ===  =====  ===============  ===========  ==================  =================
ΔV (V)  L (µm)  d    lower  slow floor (ps)  common (mV)  threshold margin    breaks
                                                          (mV)
======  ======  ===  =====  ===============  ===========  ==================  =================
0.40    0.13    8    1      83.0             closed       −41                 window, threshold
0.40    0.13    8    2.5    83.0             closed       −44                 window, threshold
0.40    0.18    6    1      107.9            380–395      −85                 threshold
0.40    0.18    6    2.5    107.9            335–355      −86                 threshold
0.35    0.13    3    1      163.1            315–350      28                  every rule held
0.35    0.13    3    2.5    163.1            270–310      27                  every rule held
0.40    0.26    4    1      173.8            370–440      −134                threshold
0.40    0.26    4    2.5    173.8            330–400      −135                threshold
0.35    0.18    3    1      176.6            320–395      −30                 threshold
0.35    0.18    3    2.5    176.6            275–360      −31                 threshold
0.35    0.26    2    1      288.2            310–440      −79                 threshold
0.35    0.26    2    2.5    288.2            270–400      −80                 threshold
0.30    0.13    0.7  1      586.9            235–350      84                  every rule held
0.30    0.13    0.7  2.5    586.9            190–315      83                  every rule held
0.30    0.18    0.4  1      1057.7           220–400      27                  every rule held
0.30    0.18    0.4  2.5    1057.7           175–365      26                  every rule held
0.30    0.26    0.4  1      1145.8           230–440      −22                 threshold
0.30    0.26    0.4  2.5    1145.8           190–405      −24                 threshold
======  ======  ===  =====  ===============  ===========  ==================  =================

The two best points are 0.35 V at 0.13 µm and 0.30 V at 0.13 µm, each over a lower pair at 2.5 µA/µm, whose common window is the wider of the two at the same floor.

The plan's required delay for the library's length is the latch's in the 4.5 GHz divider at the slower slow corner: a latch stage has half a clock period, 111 ps.
Section 3.4 of the thesis starts the pair at 2·Lmin and shortens it while no point is feasible.
At 0.26 µm the fastest point that keeps the threshold rule is 0.30 V at 1145.8 ps, and 0.35 and 0.40 V break the rule there; at 0.18 µm it is 0.30 V at 1057.7 ps.
At 0.13 µm 0.35 V keeps every rule at 163.1 ps, which still misses 111 ps, so the shortening ends at Lmin with a shortfall of 52 ps, and the toggle row stays pending for rule-sized cells, as the plan expects.
The library's pair length is therefore 0.13 µm for every input pair and the series device.

Each scheme at the two best points, judged against the stage delay that the buffer would have there: the floor plus the sizing loop's margin of 25% at the locked corner of the same process, shaped over temperature by today's stage file (``stage_estimate`` in ``scripts/operating_point.py``; 177 to 205 ps at 0.35 V and 0.13 µm).

=========  ============  ===========  ===============  ============  ==================  ============  =========
scheme     rows held at  settling /   current (µA) at  rows held at  settling / stage    current (µA)  pin (fF)
           0.35 V        stage        0.35 V           0.30 V        at 0.30 V           at 0.30 V     at 0.35 V
=========  ============  ===========  ===============  ============  ==================  ============  =========
SW48       no            1.39         118.4            no            0.32                119.0         307
NIP90      no            2.26         186.7            no            0.61                187.0         14
NIP190     no            1.99         395.7            no            0.55                396.4         14
NIP280     no            1.80         602.6            no            0.50                604.9         20
FEED       no            1.76         180.7            no            0.49                200.9         14
LINE       yes           2.33         652.7            no            0.62                651.3         20
LINEC      yes           2.81         98.7             no            0.29                98.2          34
LINEC140   yes           0.61         147.0            no            0.32                146.4         39
SHARE4     no            2.94         395.7            no            0.82                396.4         14
COUPLE     no            22.52        0.0              yes           6.69                0.0           21
=========  ============  ===========  ===============  ============  ==================  ============  =========

No scheme takes current from its pin.
The stage delays at 0.30 V and 0.13 µm are 596 to 734 ps, so every scheme settles there, but none holds every row: LINE, LINEC and LINEC140 were sized for 0.35 V, and their PMOS source keeps only 26 to 45 mV at ss, 1.08 V at the smaller swing; COUPLE holds its rows but serves clock pins only.
The area estimates per shifter (``python3 scripts/shift_schemes.py schemes``) are 314 µm² for SW48 and 186 µm² for LINEC140, 95 µm² of it the capacitor.

At 0.35 V and 0.13 µm every scheme without a line misses a row: the follower's shift (227 to 393 mV) leaves the tail −22 mV at ss, 1.08 V, −40 °C and the lower ON device 17 mV at ff, 1.32 V, 125 °C; the NIP family keeps the stack's rows, but the sink of the shifter whose input is low leaves saturation at ss, 1.08 V (−73 to −111 mV), and it settles in 1.8 to 2.3 stages.
Every scheme that takes its level from a line holds the rows, because the line's loop puts the replica's lower gate at the middle of its window at every condition.
LINE pays for it with 653 µA a pair and LINEC settles in 2.8 stages after 64 equal bits at ff, 1.32 V, −40 °C, where the coupling capacitor and the rise drift apart.
LINEC140 holds every row (tail and lower ON device 88 mV, sinks and sources 63 mV at least), steers 99.3%, settles within 0.61 of a stage, takes no pin current and 147 µA a pair, and puts 39 fF on its pin against 307 fF for SW48.
Its edge passes through a 9.75 × 9.75 µm cap_cmim from the pin to the lower gate, while its DC level comes from an NMOS follower and an I·R rise above it, carried by a PMOS source whose gate is the level line.
The line is a gate line, so it carries no DC current and its drop along a row is nil; the PMOS source needs NWell in the tree region, and the line needs its own Metal2 track.

``python3 scripts/shift_schemes.py line --point 0.35,0.13,3,2.5`` (49 runs on 2 threads in 19 s) shows one operating point for every line scheme at the nine conditions, with the open loop crossing its target once from above, and a power-up from every node at 0 V at ss, 1.08 V, −40 °C that ends within 1 mV of the operating point in VL, VN and the shift (finding H1).

=========  ===================  ==================  =========================================
scheme     one operating point  crossings           power-up at ss, 1.08 V, −40 °C
=========  ===================  ==================  =========================================
FEED       yes, nine of nine    1 at each           ends at the operating point (VL 912 mV)
LINE       yes, nine of nine    1 at each           ends at the operating point (VL 474 mV)
LINEC      yes, nine of nine    1 at each           ends at the operating point (VL 475 mV)
LINEC140   yes, nine of nine    1 at each           ends at the operating point (VL 470 mV)
=========  ===================  ==================  =========================================

Mismatch takes more room than the nominal rule gives.
At 3 µA/µm the least of 30 samples is NM0 0.3766 with 13 under 0.4·ΔV, and every sample keeps NM0 and NM1 at 0.4·ΔV only from 1.5 µA/µm down (least 0.4097 and 0.4238), where the floor doubles to 290.8, 314.8, 317.6 and 264.9 ps at the four locked corners.
At 0.30 V and 0.13 µm no density down to 0.3 µA/µm keeps every sample, since the nominal NM tops out at 0.405 there.
The rule is the nominal NM, so the library takes 3 µA/µm, and the stretch row ``nm0_mismatch_slow`` stays listed with its figure.

The schematic divider (``benches/study/divider.sp``, ``scripts/divider_probe.py``) is two latches as the plan draws them at 30 µA each, with real tails at VN, one pair of shifters on the clock for both latches and 5 fF on every wire; a clock frequency passes when the slave toggles in each of 64 cycles after four start cycles and every half-cycle of its output pair reaches 0.9·ΔV.

======================================================  ====================  ====================
point and clock shifter                                 slow_1p08V_125C       slow_1p08V_m40C
======================================================  ====================  ====================
0.35 V, 0.13 µm, 3 µA/µm, LINEC140                      0.6 GHz               0.6 GHz
0.30 V, 0.13 µm, 0.7 µA/µm, LINEC140 (misses its rows)  0.15 GHz              0.2 GHz
today: 0.30 V, 0.26 µm, 0.6 µA/µm, SW48                 0.125 GHz             0.15 GHz
======================================================  ====================  ====================

The first and last rows come from ``decide`` and the middle one from ``python3 scripts/operating_point.py divider --point 0.30,0.13,0.7,2.5 --scheme LINEC140`` (60 runs on 8 threads in 278 s).
At 0.35 V and 0.13 µm the divider divides up to 0.6 GHz and fails at 0.75 GHz on the swing bound (0.83 and 0.86·ΔV), four to five times today's library and still far under 4.5 GHz, so ``toggle`` stays pending.
The buffer's floor falls by 4.1 to 4.8 times at the four corners.

So the library moves:

==============================  ===================================================
value                           choice
==============================  ===================================================
swing ΔV                        0.35 V
pair length                     0.13 µm (Lmin) for every input pair and the series
                                device, by Section 3.4 against 111 ps
upper pair density              3 µA/µm of one side (NM0 0.4133, NM1 0.4276 at
                                ss, 125 °C)
lower pair and tail             2.5 µA/µm each, tail at L = 1 µm, as today
shifter                         LINEC140, with its level line VL from mcml_bias
buffer floor                    148.7, 159.8, 163.1 and 145.3 ps at the four
                                locked corners, against 677.9, 762.3, 680.2 and
                                599.5 ps today
==============================  ===================================================

The next step moves ``sizes/library.tcl``, the stand-in and the buffer there, with a tied copy of LINEC140 under the buffer's series device.


What is still open
------------------

The library's values in ``sizes/library.tcl``, the stand-in for mcml_bias and mcml_buf_1 are still at 0.30 V and 0.26 µm with SW48, which this study replaces; the next step moves them to the decision above and sizes the buffer again (``unbuilt:study:operating_point``).
LINEC140 was measured on schematic stacks with ideal input edges and an ideal loop on its level line, so a drawn two-level cell has to measure its settling again and carry it as a min_pulse_width (finding G2), and mcml_bias has to make the line with a real amplifier, with one operating point and a power-up at ss, 1.08 V, −40 °C.
The stage delays at the new point are estimates from the floor until the rebuilt buffer's ring gives them, and the threshold rule has to become a bench for every input pair (``unbuilt:review:J2``).
