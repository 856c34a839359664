The two-level stack
===================

A two-level cell stacks four things between VDD and VSS: a load, an upper pair whose gates swing between VDD and VDD − ΔV, a lower pair whose gates sit one level shift V_ls lower, and a tail at VN.
The lower ON device's drain is the upper pair's common source, one V_GS under VDD, and its source is one V_GS under its own gate, so its V_DS is V_ls + V_GS,lower − V_GS,upper.
The tail's drain is the lower device's source, so its V_DS is VDD − V_ls − V_GS,lower.
V_ls must therefore be large enough for the lower pair and small enough for the tail, and one shift has to serve every corner from −40 to 125 °C.
A source follower moves the wrong way for this: its V_GS grows as it cools, while the room that the tail leaves shrinks, because the lower device's V_GS grows too.
One-level cells (the buffer) put an always-on series device, the lower ON device of that stack, under their pair, so that their tail sees the same stack and one VN gives every cell the same current.

This study sets the library's swing, tail and lower-pair densities, the tail and pair lengths, and the shifter, and the buffer is rebuilt with them.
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
lower pair (and series) density 2.5 µA/µm                                     ``sizes/library.tcl``
pair length                     0.26 µm (2·Lmin)                              ``sizes/library.tcl``
upper pair density for the loop 0.5 to 1 µA/µm of one side                    ``sizes/library.tcl``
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
Eight fingers do not fit beside the series device in 28 sites, so the buffer is now 40 sites wide (19.20 by 18.48 µm, 354.8 µm²); a layout that puts the tail under the follower would take most of that back.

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


What is still open
------------------

The shift at held current now holds every headroom row of the rule-sized stack and settles within a stage delay, at 111 µA and about 300 fF of pin load per shifted input pair, which is what the two-level cells will pay.
The sizing loop has since moved the buffer's pair to 0.6 µA/µm (``doc/sizing.rst``), which fixed its series row (76.4 mV) and ``drive_shifted_lower`` (80.2 mV), and the stage delay grew to 742 to 980 ps.
SW48 was chosen as the least current that settles within the old stage of 215 to 281 ps, so the choice has to be made again against the new one (``unbuilt:study:shifter_stage``), and a drawn AND2 or latch has to re-measure its shifter's settling and carry it as a min_pulse_width (finding G2).
mcml_bias has to show with its real amplifier what the stand-in shows with an ideal one, and its replica takes the values above.

