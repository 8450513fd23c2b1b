.. ---------------------------------------------------------------------------
.. and2_network.rst -- pull-down network study of the SABL AND2
.. ---------------------------------------------------------------------------

1. SABL AND2 pull-down network
==============================

The pull-down network of atr_sabl_and2_1 decides how evenly the gate draws
energy over the four input transitions. Its layout script draws it from three
variables: ``spare_fingers`` (A-gated spare devices MS and MS_N, 0.65 um a
finger), ``keep_mk`` (the always-on device MK under MB_N) and ``lane_reach``
(the li1 lane that evens the wiring of the network tops T and T_N). The default
is two spare fingers with MK kept. Each variant below was drawn from the same
script with its own settings, extracted by ``signoff extract`` against a
schematic netlist edited to match it, and run through the nominal NED sequence
of section 1.1. Every figure in this section comes from that extracted
netlist.

1.1 Bench
---------

The nominal NED deck (``python3 -m atrail.ned CELL --corner CORNER``) runs one
ngspice transient of 17 cycles. The first cycle is a warm-up, and the sequence
then holds every ordered pair of the transitions T1 to T4, so that each
transition follows each of the four once. The conditions are listed below.

.. list-table:: Bench conditions
   :header-rows: 1
   :widths: 28 72

   * - item
     - setting
   * - supplies
     - the gate, the input drivers and the loads each have a source of their
       own, at the corner's VDD
   * - clock
     - ideal, 4 ns period, 40 ps edges, equal halves
   * - inputs
     - each rail is driven by an extracted atr_inv_1 from a 40 ps ramp; a
       calibration run of the first two cycles measures each driver's delay,
       so that the rail crosses half swing 50 ps after CLK rises and 20 ps
       after it falls; the rails measured 42 to 52 ps and 19 to 21 ps, the
       early ones being the heavy A rails of the spare variants, whose
       driver delay varies from cycle to cycle by up to 8 ps
   * - loads
     - four extracted atr_inv_1 on each output rail
   * - transitions
     - T1 (A_N, B_N rise), T2 (A_N, B), T3 (A, B_N), T4 (A, B)
   * - energies
     - VDD times the integral of the gate's own supply current, from CLK's
       half-swing rise to its half-swing fall (evaluation) and on to the next
       rise (precharge)
   * - figures
     - each En is the mean over the four preceding transitions; NSD is the
       population standard deviation over the mean and NED is (max - min) /
       max of E1 to E4; the pair NED is the NED over all 16 (previous,
       current) energies
   * - solver
     - gear, reltol 1e-5, abstol 1e-14, chgtol 1e-17, 5 ps largest step, one
       thread, seed 1

The deck fails, naming the cell, corner and deck, when the rising output does
not pass 90% of VDD in a cycle, the other output passes 10%, an output is
still above 10% at the end of precharge, or any measure fails.

Against reltol 1e-6 with a 2 ps step (abstol 1e-13, because 1e-14 stops on a
driver's branch current with a time step too small), the default cell moved
by 0.009 fJ at most in any En and by 0.002 points in any NSD or NED, and took
54 s against 20 s. A 10 ps step moved no En by more than 0.002 fJ from the
5 ps step and saved no time. On one core, the deck takes 16 to 30 s for a
cell and corner, most of it in the main transient.

1.2 Variants
------------

The variants are listed below with what they cost. Devices are counted in the
matching schematic, where a spare strip with more than two fingers is split
into one device for each floating contact, because the layout joins no two
such contacts. Gate width is the sum over all devices of the cell. The wiring
is the extracted capacitance of T and T_N to every other net, after
``lane_reach`` was retuned so that the two agree within 2%.

.. list-table:: Network variants (um, um2, fF, %)
   :header-rows: 1
   :widths: 14 9 12 10 10 11 20 14

   * - variant
     - devices
     - gate width
     - cell width
     - area
     - lane_reach
     - T / T_N wiring
     - T - T_N
   * - plain
     - 16
     - 10.60
     - 8.16
     - 27.17
     - 0.56
     - 0.637 / 0.637
     - 0.11
   * - stacked
     - 17
     - 11.25
     - 9.12
     - 30.37
     - 0.22
     - 0.645 / 0.645
     - -0.01
   * - spares2
     - 18
     - 13.20
     - 10.08
     - 33.57
     - 0.56
     - 0.962 / 0.961
     - 0.08
   * - default
     - 19
     - 13.85
     - 11.04
     - 36.76
     - 0.22
     - 0.970 / 0.970
     - 0.04
   * - spares4
     - 21
     - 16.45
     - 12.96
     - 43.16
     - 0.22
     - 1.295 / 1.294
     - 0.04
   * - spares1
     - 19
     - 12.55
     - 12.00
     - 39.96
     - 0.65
     - 1.030 / 1.030
     - -0.06
   * - spares3
     - 21
     - 15.15
     - 13.92
     - 46.35
     - 0.65
     - 1.354 / 1.355
     - -0.02

Here plain has ``spare_fingers`` 0 and ``keep_mk`` 0, stacked has 0 and 1,
spares2 has 2 and 0, and spares1 to spares4 have that many fingers with MK
kept. An odd finger count puts a diffusion break on the right strip, so
spares1 and spares3 are one and two sites wider than their even neighbours.

1.3 Balance at tt
-----------------

The figures of every variant at tt are given below, with NSD and NED in
percent and the pair NED in parentheses (run on 2026-12-20 as
``python3 -m atrail.variants --uncoupled --reference``).

.. list-table:: Extracted variants at tt
   :header-rows: 1
   :widths: 16 30 16 16 10 12

   * - run
     - E1 to E4, evaluation (fJ)
     - evaluation NSD / NED (pair)
     - precharge NSD / NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - plain
     - 47.05 46.89 48.30 46.69
     - 1.34 / 3.34 (3.89)
     - 1.72 / 4.16 (4.16)
     - 25.1
     - 212 to 251
   * - stacked
     - 46.39 46.82 47.94 46.59
     - 1.28 / 3.23 (3.80)
     - 2.20 / 5.07 (5.07)
     - 25.5
     - 243 to 261
   * - spares2
     - 44.74 44.65 46.85 45.85
     - 1.98 / 4.70 (5.03)
     - 2.52 / 6.15 (6.30)
     - 36.0
     - 226 to 278
   * - default
     - 43.96 44.42 46.47 45.75
     - 2.23 / 5.40 (5.81)
     - 2.80 / 7.21 (7.38)
     - 36.4
     - 262 to 279
   * - spares4
     - 43.43 43.89 45.94 45.18
     - 2.24 / 5.46 (5.80)
     - 2.14 / 5.39 (5.62)
     - 45.9
     - 275 to 298
   * - spares1
     - 43.96 44.44 46.54 45.89
     - 2.32 / 5.55 (6.01)
     - 3.15 / 8.17 (8.30)
     - 33.3
     - 257 to 273
   * - spares3
     - 43.37 43.84 45.92 45.27
     - 2.32 / 5.55 (5.96)
     - 2.35 / 5.98 (6.21)
     - 42.9
     - 272 to 293

The plain network gives the lowest NED in both phases, and every variant with
spare devices is worse than it. Each spare lengthens the A_N line, which runs
on the met1 track beside the VPWR rail, while the A line runs one track lower.
In the default cell A_N couples 0.65 fF to VPWR and A 0.14 fF, so a rising A_N
returns about 1.6 fJ more to the gate supply in evaluation and draws it again
in precharge. MK's gate riser adds the same on B_N (0.15 fF against 0.02 fF).

The table below repeats the runs with every capacitance between an input rail
and VPWR or VPB moved to VGND. It shows the network alone and is a diagnostic,
not a layout.

.. list-table:: Extracted variants at tt, input-to-supply capacitance on ground
   :header-rows: 1
   :widths: 16 30 16 16 10 12

   * - run
     - E1 to E4, evaluation (fJ)
     - evaluation NSD / NED (pair)
     - precharge NSD / NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - plain.uncoupled
     - 47.97 47.86 48.99 47.43
     - 1.19 / 3.19 (3.73)
     - 1.82 / 3.72 (3.72)
     - 24.3
     - 212 to 251
   * - stacked.uncoupled
     - 47.78 47.79 49.13 47.36
     - 1.39 / 3.61 (4.15)
     - 1.40 / 2.88 (2.88)
     - 24.5
     - 243 to 261
   * - spares2.uncoupled
     - 47.73 47.63 48.23 47.23
     - 0.75 / 2.08 (2.40)
     - 0.85 / 2.08 (2.12)
     - 33.8
     - 226 to 278
   * - default.uncoupled
     - 47.57 47.56 48.33 47.14
     - 0.90 / 2.47 (2.86)
     - 0.66 / 1.63 (1.68)
     - 33.9
     - 262 to 279
   * - spares4.uncoupled
     - 47.55 47.53 48.29 47.05
     - 0.93 / 2.57 (2.91)
     - 0.36 / 0.88 (0.96)
     - 42.9
     - 275 to 298
   * - spares1.uncoupled
     - 47.64 47.65 48.42 47.30
     - 0.86 / 2.31 (2.74)
     - 0.84 / 1.91 (1.94)
     - 30.8
     - 257 to 273
   * - spares3.uncoupled
     - 47.59 47.58 48.30 47.17
     - 0.85 / 2.33 (2.72)
     - 0.43 / 1.02 (1.08)
     - 39.8
     - 272 to 293

Without that coupling the spare devices do what the schematic study found in
precharge, where four fingers bring the NED from 3.7% to 0.9%. The evaluation
NED stays between 2.1% and 2.6% for every variant with spares, against 0.4% in
the schematic study, and E3 remains the highest energy. What sets that
remainder (the coupling of the input lines to the sense and network nodes is
the next candidate) was not isolated here.

1.4 Balance at ss
-----------------

The two best variants at tt (plain and stacked) were run at ss, together with
the default and spares4 for comparison (run on 2026-12-20 as
``python3 -m atrail.variants plain stacked default spares4 --corner ss
--uncoupled --reference``). The ranking is the same as at tt.

.. list-table:: Extracted variants at ss
   :header-rows: 1
   :widths: 16 30 16 16 10 12

   * - run
     - E1 to E4, evaluation (fJ)
     - evaluation NSD / NED (pair)
     - precharge NSD / NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - plain
     - 36.75 36.62 37.64 36.46
     - 1.24 / 3.13 (3.71)
     - 1.74 / 3.99 (4.01)
     - 20.2
     - 291 to 359
   * - stacked
     - 36.19 36.53 37.38 36.35
     - 1.24 / 3.16 (3.84)
     - 2.18 / 4.84 (4.88)
     - 20.5
     - 344 to 376
   * - default
     - 34.63 35.00 36.49 35.86
     - 2.05 / 5.10 (5.70)
     - 2.48 / 6.64 (6.96)
     - 28.6
     - 370 to 397
   * - spares4
     - 34.49 34.86 36.28 35.59
     - 1.95 / 4.94 (5.49)
     - 1.80 / 4.81 (4.98)
     - 35.5
     - 385 to 424

1.5 XOR2 reference
------------------

The XOR2 gate has a symmetric network, and its figures from the same runs are
given below. Its A_N line has the same place beside the VPWR rail (0.60 fF
against 0.06 fF for A), so it is no more balanced than the AND2 as drawn.

.. list-table:: atr_sabl_xor2_1
   :header-rows: 1
   :widths: 16 30 16 16 10 12

   * - run
     - E1 to E4, evaluation (fJ)
     - evaluation NSD / NED (pair)
     - precharge NSD / NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - atr_sabl_xor2_1
     - 46.43 45.20 47.61 47.38
     - 2.04 / 5.06 (6.50)
     - 2.81 / 5.74 (5.83)
     - 29.0
     - 259 to 278
   * - atr_sabl_xor2_1
     - 36.37 35.47 37.23 37.10
     - 1.91 / 4.71 (6.54)
     - 2.54 / 5.23 (5.47)
     - 23.0
     - 366 to 405
   * - atr_sabl_xor2_1.uncoupled
     - 38.47 37.57 37.94 37.81
     - 0.87 / 2.34 (4.25)
     - 0.40 / 1.04 (1.08)
     - 21.6
     - 366 to 405
   * - atr_sabl_xor2_1.uncoupled.tt
     - 49.25 48.01 48.57 48.34
     - 0.93 / 2.51 (3.98)
     - 0.39 / 1.02 (1.03)
     - 27.1
     - 259 to 278

1.6 Recommendation
------------------

As drawn, the plain network (``spare_fingers`` 0, ``keep_mk`` 0) should be the
default. Against the present default at tt it lowers the evaluation NED from
5.40% to 3.34% and the precharge NED from 7.21% to 4.16%, and it does the same
at ss (3.13% and 3.99% against 5.10% and 6.64%). It also takes 26% less area and
31% less precharge energy, and its CLK-to-output delay is 212 to 251 ps
against 262 to 279 ps. The spare devices and MK
should come back only once the input lines couple equally to VPWR, for
example with A and A_N on tracks at the same distance from the rail and MK's
gate tied away from B_N. Their gain should then be measured again with
``python3 -m atrail.variants``, where spares4 is the candidate in precharge.

1.7 Rebuilding the tables
-------------------------

``python3 -m atrail.variants`` rebuilds every variant under build/variants/
(schematic netlist, signoff configuration, Magic layout with ``lane_reach``
tuned, extraction) and runs the NED deck on each. Names select variants,
``--corner`` adds corners, ``--uncoupled`` adds the runs with input-to-supply
capacitance on ground, and ``--reference`` adds the XOR2. It writes
build/variants/report_CORNERS.txt and .csv. The variant layouts are extracted
and matched against their schematics, but no DRC was run on them.
