Noise margin
============

We judge the noise margin of an MCML gate with the worst-case static series-voltage method of *MCML Circuit Design Techniques*, Appendix A.4.
Picture an endless chain of identical gates, each with a noise source in series with its input that pushes against the logic level it receives.
The chain holds its value as long as every stage still restores the level, and an endless chain of identical stages behaves like one stage fed back on itself as a bistable latch.
So we close mcml_buf_1 on itself, put a series source in one input wire, and raise the source until the stored state flips.
The source voltage at the flip is the noise margin of that state.

The buffer is the thesis's inverter with its output wires swapped, so the latch is Y fed to A and Y_N fed to A_N.
NM1 is the margin of the high wire, with the source lowering the high input wire.
NM0 is the margin of the low wire, with the source raising the low input wire.
Both are found in both stored states, which makes four cases, and each is divided by the swing ΔV of the same run, the stored magnitude of v(Y) − v(Y_N) with no noise.

The bench
---------

``benches/noise_margin.sp`` puts two sources in each feedback wire, one that lowers the input and one that raises it.
Each case sweeps one of them while the other three stay at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - stored state
     - figure
     - swept source
     - effect at a positive value
   * - 1 (Y high)
     - ``nm1``
     - ``vlow_a``, Y to A
     - A, the high wire, lowered
   * - 1 (Y high)
     - ``nm0``
     - ``vrise_an``, Y_N to A_N
     - A_N, the low wire, raised
   * - 0 (Y low)
     - ``nm1``
     - ``vlow_an``, Y_N to A_N
     - A_N, the high wire, lowered
   * - 0 (Y low)
     - ``nm0``
     - ``vrise_a``, Y to A
     - A, the low wire, raised

Every sweep is a DC sweep from −0.5 V to 0.5 V in 0.5 mV steps.
At −0.5 V the source pushes the latch into the wanted state so hard that the other state does not exist, because no state survives a series source larger than the swing.
The first point therefore has one solution, and needs no ``.nodeset``.
Each later point starts Newton from the point before, so the sweep follows the stored branch through zero noise and on until the branch ends.
There the pair has no nearby solution left and jumps to the other state.
The margin is the midpoint of the last point that holds and the first that has flipped, so it is resolved to ±0.25 mV.

A slow transient ramp of the source, starting from an ``.ic`` of the state, is the other way to find the flip, and we checked it against the sweep on the schematic at the typical corner (``scripts/run_deck.sh benches/study/noise_margin_ramp.sp``).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - method
     - NM1 in state 1 (mV)
   * - DC sweep, 0.1 mV steps
     - 142.75 (flip between 142.7 and 142.8)
   * - ramp at 1 V/µs
     - 145.78
   * - ramp at 0.1 V/µs
     - 143.40
   * - ramp at 0.01 V/µs
     - 142.89
   * - ramp at 1 mV/µs
     - 142.78

The two agree once the ramp is slow, which shows that the sweep neither jumps early nor strays onto the unstable branch.
The ramp is always late, because a latch close to its fold regenerates slowly, and the error depends on a ramp rate that has to be chosen per corner.
The first ramp within 0.1 mV of the sweep, at 1 mV/µs, takes 300 µs of simulated time for each case.
The DC sweep has no such rate, so the bench uses it.

If any of the four cases is not sound, the bench prints no figure and ngspice exits with status 1.
A case is not sound when the state does not hold at zero noise or at the first step after it, when it never flips within the sweep, or when the swing reaches 0.5 V, where the start of the sweep might hold either state.
A partial set of figures would let the rows pass on the cases that remain, so one bad case fails the run.
Signoff supplies the seed, so the deck sets none, and the mismatch row samples it as it stands.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - figure
     - unit
     - meaning, printed once per stored state (state 1 first)
   * - ``swing``
     - V
     - stored magnitude of v(Y) − v(Y_N) at zero noise
   * - ``nm0``, ``nm1``
     - V
     - series voltage at the flip
   * - ``nm0_ratio``, ``nm1_ratio``
     - 
     - the margin over ``swing``; the ``nm0`` and ``nm1`` rows need at least 0.4 at every corner

The gain that 0.4·ΔV needs
--------------------------

Appendix A.4 gives NM against the gain A_v in closed form (equation A.5), and our reference text reads it as

.. math::

   NM = \Delta V \cdot \frac{\sqrt{4A_v^2 - 1 - \sqrt{8A_v + 1}}}{A_v^2\sqrt{2}}
        \cdot \frac{\sqrt{4A_v^2 + 1 + \sqrt{8A_v + 1}}}{2\sqrt{2} - 1}.

Read literally, this gives NM/ΔV between 1.50 and 1.55 at every gain from 2.4 to 10, more than the whole swing, so it cannot be right.
We rederived it from the large-signal transfer of the pair in Appendix B.1.

With the square law, equations B.1 to B.6 give the differential output V_o = R·(β/2)·V_i·sqrt(4·I_T/β − V_i²) up to V_i,max = sqrt(2·I_T/β), and the full swing ΔV = R·I_T beyond it.
The slope at the crossing is A_v = R·sqrt(β·I_T).
With x = V_i/ΔV, y = V_o/ΔV and u = A_v·x/2, the transfer becomes

.. math::

   y = f(x) = 2u\sqrt{1 - u^2} \quad \text{for } u \le 1/\sqrt{2}, \qquad y = 1 \text{ beyond}.

A series source v in one input wire takes v from the differential input of the latch, so a state exists while v/ΔV = f(x) − x has a solution on the stored side.
The state vanishes when the source passes the largest value of f(x) − x, which lies where f'(x) = 1.
Since f'(x) = A_v·(1 − 2u²)/sqrt(1 − u²), that condition gives 4A_v²u⁴ − (4A_v² − 1)u² + (A_v² − 1) = 0.
Its smaller root is the one inside the unsaturated range u² < 1/2:

.. math::

   u^2 = \frac{4A_v^2 - 1 - s}{8A_v^2}, \qquad s = \sqrt{8A_v^2 + 1}.

Putting it back into f(x) − x gives

.. math::

   \frac{NM}{\Delta V} = \frac{\sqrt{4A_v^2 - 1 - s}\,\left(\sqrt{4A_v^2 + 1 + s} - 2\sqrt{2}\right)}{4A_v^2}
   = \frac{\sqrt{4A_v^2 - 1 - s}}{A_v^2\sqrt{2}} \left(\frac{\sqrt{4A_v^2 + 1 + s}}{2\sqrt{2}} - 1\right).

The right-hand form is equation A.5 with two changes to the extracted text.
The inner root is sqrt(8·A_v² + 1), where the text has sqrt(8·A_v + 1), and the last factor is sqrt(...)/(2·sqrt(2)) − 1, where the text divides by 2·sqrt(2) − 1.
Two checks support this reading.
The result is zero at A_v = 1, where a pair fed back on itself stops being bistable.
For a large gain it tends to 1 − sqrt(2)/A_v from above, which is exactly the thesis's own approximation of A.5 (Section 3.4, equation 3.7), said there to improve above a gain of 2.5.

A pair in weak inversion has the transfer y = tanh(A_v·x) instead, and the same steps give NM/ΔV = sqrt(1 − 1/A_v) − ln(sqrt(A_v) + sqrt(A_v − 1))/A_v.
Our pairs run in moderate inversion, so the two forms bracket them.
``benches/noise_margin_closed_form.py`` holds all of these, and ``python3 benches/noise_margin_closed_form.py`` prints the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - A_v
     - square law
     - weak inversion
     - equation 3.7
     - A.5 as extracted
   * - 1.5
     - 0.204
     - 0.138
     - 0.057
     - 1.329
   * - 2.0
     - 0.369
     - 0.266
     - 0.293
     - 1.466
   * - 2.4
     - 0.462
     - 0.345
     - 0.411
     - 1.502
   * - 3.0
     - 0.560
     - 0.434
     - 0.529
     - 1.525
   * - 4.0
     - 0.664
     - 0.537
     - 0.646
     - 1.538
   * - 10.0
     - 0.861
     - 0.767
     - 0.859
     - 1.546

NM = 0.4·ΔV needs A_v = 2.121 under the square law, 2.746 in weak inversion, and 2.357 under equation 3.7.
Section 3.2.5 of the thesis calls a margin of about 40% of ΔV enough, and Section 3.4 turns it into A_v ≥ 2.4, which is the 2.357 of equation 3.7 rounded up.
Figure 3.2, the thesis's plot of A.5, is not in our text.
The square law alone would let the gain row ask for only 2.12, but the measurements below put the real threshold near 2.4, as the thesis does.

Measured NM/ΔV against A_v
--------------------------

The runs of this section were made on mcml_buf_1 before the stack study (commit 9c5e144), at a 0.35 V swing; the redrawn buffer at 0.30 V gives NM0/ΔV of 0.380 and a gain of 2.34 at slow_1p08V_125C (``doc/stack.rst``).

The extracted mcml_buf_1 at the four corners, with the first stand-in for mcml_bias (a diode-connected tail copy fed by 50 µA, since retired), comes from ``signoff sim signoff/sg13g2_mcml.toml noise_margin gain --corner typ_1p20V_25C,slow_1p08V_125C,slow_1p08V_m40C,fast_1p32V_m40C --samples 0 -j 2``.
A_v is the ``gain`` bench's slope at the crossing.
Both stored states printed the same figures, so each is given once.
The square-law column is the closed form at the measured A_v (``python3 benches/noise_margin_closed_form.py 2.4065 2.0631 2.7437 2.6695``).

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 12 12 14

   * - corner
     - A_v
     - ΔV (V)
     - NM0 (mV)
     - NM1 (mV)
     - NM0/ΔV
     - NM1/ΔV
     - square law
   * - typ_1p20V_25C
     - 2.407
     - 0.336
     - 139.25
     - 142.75
     - 0.414
     - 0.425
     - 0.463
   * - slow_1p08V_125C
     - 2.063
     - 0.357
     - 121.25
     - 125.25
     - 0.339
     - 0.351
     - 0.386
   * - slow_1p08V_m40C
     - 2.744
     - 0.298
     - 140.25
     - 140.75
     - 0.471
     - 0.473
     - 0.523
   * - fast_1p32V_m40C
     - 2.670
     - 0.325
     - 150.25
     - 153.75
     - 0.463
     - 0.474
     - 0.511

The measured ratio lies 7 to 12% below the square law at every corner and well above the weak-inversion form (0.280 to 0.400 at these gains).
NM0 is the smaller of the two, by 0.4 to 3.3%.
We take this to be the common mode, which we have not probed.
Raising the low wire lifts the input common mode and the pair's common source with it, which takes V_DS from the ON device and lowers its gain near the flip, while lowering the high wire does the opposite.

At the slow hot corner the buffer misses both rows (0.339 and 0.351 against 0.4), together with the gain row (2.063 against 2.4).
The sizes of mcml_buf_1 are still provisional, and this is the first constraint that the sizing loop has to meet there.

For a curve, the study decks step the current of a diode-connected tail copy from 10 to 100 µA on the schematic (``cdl/mcml_buf_1.cdl``), so that the tail current, the swing and the gain rise together.
Each step measures NM1 and NM0 in state 1 with the bench's method, and A_v as the slope of an open-loop copy at the latch's own crossing, the supply less half the stored swing.
The runs are ``scripts/run_deck.sh benches/study/noise_margin_gain_typ.sp`` (tt, 1.20 V, 25 °C, typical resistors) and ``scripts/run_deck.sh benches/study/noise_margin_gain_slow.sp`` (ss, 1.08 V, 125 °C, worst-case resistors).
At 10 µA the gain is below 1 (0.90 typical, 0.77 slow), no state is stored, and the decks print no margin.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 14 12

   * - corner
     - tail (µA)
     - ΔV (V)
     - A_v
     - NM0/ΔV
     - NM1/ΔV
     - square law
     - weak inversion
   * - tt
     - 20
     - 0.132
     - 1.417
     - 0.150
     - 0.154
     - 0.170
     - 0.114
   * - tt
     - 30
     - 0.206
     - 1.801
     - 0.270
     - 0.275
     - 0.311
     - 0.220
   * - tt
     - 40
     - 0.273
     - 2.121
     - 0.353
     - 0.360
     - 0.400
     - 0.292
   * - tt
     - 50
     - 0.336
     - 2.403
     - 0.414
     - 0.425
     - 0.462
     - 0.346
   * - tt
     - 60
     - 0.399
     - 2.660
     - 0.458
     - 0.473
     - 0.509
     - 0.387
   * - tt
     - 70
     - 0.460
     - 2.896
     - 0.489
     - 0.512
     - 0.546
     - 0.421
   * - tt
     - 80
     - 0.522
     - 3.117
     - 0.502
     - 0.542
     - 0.575
     - 0.449
   * - tt
     - 100
     - 0.642
     - 3.517
     - 0.482
     - 0.577
     - 0.620
     - 0.493
   * - ss 125 °C
     - 20
     - 0.120
     - 1.209
     - 0.081
     - 0.081
     - 0.077
     - 0.050
   * - ss 125 °C
     - 30
     - 0.214
     - 1.543
     - 0.195
     - 0.198
     - 0.221
     - 0.151
   * - ss 125 °C
     - 40
     - 0.288
     - 1.821
     - 0.278
     - 0.285
     - 0.317
     - 0.225
   * - ss 125 °C
     - 50
     - 0.357
     - 2.064
     - 0.339
     - 0.351
     - 0.386
     - 0.280
   * - ss 125 °C
     - 60
     - 0.423
     - 2.281
     - 0.384
     - 0.400
     - 0.437
     - 0.323
   * - ss 125 °C
     - 70
     - 0.485
     - 2.471
     - 0.409
     - 0.435
     - 0.475
     - 0.357
   * - ss 125 °C
     - 80
     - 0.542
     - 2.632
     - 0.417
     - 0.453
     - 0.504
     - 0.383
   * - ss 125 °C
     - 100
     - 0.634
     - 2.868
     - 0.412
     - 0.460
     - 0.542
     - 0.417

The 90 µA rows are in the run logs and fall between their neighbours.
From 30 to 60 µA (swings of 0.21 to 0.42 V) the measured NM/ΔV is 0.87 to 0.93 of the square law at the same gain, at both corners.
At larger swings NM0 stops rising and then falls.
The swing is then past the input device's threshold, so the ON device sits in triode (the thesis's reason for ΔV ≤ V_th, at the end of Appendix B.2), and the raised low wire pushes it further in.
At 20 µA on the slow corner the stored swing is less than R·I_T (the gain is below sqrt(2)), so the measured ratio, taken over the stored swing, sits slightly above the closed form.

Interpolating linearly between the 40 and 50 µA rows (typical) and the 60 and 70 µA rows (slow), the smaller of NM0 and NM1 reaches 0.4·ΔV at A_v = 2.34 at the typical corner and at A_v = 2.40 at the slow corner.
So the real threshold is the thesis's 2.4 within 3%, and 0.2 to 0.3 above the square law's 2.12, and the gain row keeps 2.4.

Mismatch
--------

The stretch row ``nm0_mismatch`` runs the bench on 30 mismatch samples at the typical corner (``signoff sim signoff/sg13g2_mcml.toml noise_margin --corner typ_1p20V_25C -j 2``).
Mismatch gives the pair an offset that helps one stored state and hurts the other, so the two states no longer agree.
NM0/ΔV ranged from 0.381 to 0.442 (σ = 0.0136) over the 60 values, and 5 of the 30 samples had one state below 0.4 (samples 1, 2, 7, 17 and 20).
NM1/ΔV ranged from 0.390 to 0.454.
With the nominal margin only 0.014 above the bound at the typical corner, the row misses, and it is reported, not gated.

Tests
-----

``tests/test_noise_margin.py`` checks the closed forms against a direct maximisation of f(x) − x on a grid, and runs the bench through ``tests/benchdeck.py`` on a square-law stand-in of the buffer (``tests/cases/noise_margin/square_law_buf.sp``), where NM/ΔV must match the closed form within 2% at A_v = 1.8 and 3.0.
The stand-in's input offset and common-mode term make the four cases differ, so a case printed under the wrong name fails.
Sweeps that end before the flip, states that flip at zero, a gain below 1, a swing at the start of the sweep and a missing Y_N port must all fail.
On the committed schematic at the typical corner the measured ratios must lie within 25% of the closed form at the gain that ``benches/gain.sp`` measures on the same netlist, and they lie 8 to 11% below it.
