.. ---------------------------------------------------------------------------
.. and2_network.rst -- pull-down network study of the SABL AND2
.. ---------------------------------------------------------------------------

1. SABL AND2 pull-down network
==============================

The pull-down network of atr_sabl_and2_1 decides how evenly the gate draws
energy over the four input transitions. Its layout script draws it from three
variables: ``spare_fingers`` (A-gated spare devices MS and MS_N, 0.65 um a
finger), ``keep_mk`` (the always-on device MK under MB_N) and ``lane_reach``
(the li1 lane that evens the wiring of the network tops T and T_N). The
default is now two spare fingers without MK (``spares2``), chosen in section
1.6. Each variant was drawn from the same script with its own settings,
extracted by ``signoff extract`` against a schematic netlist written to match
it, and run through the nominal NED sequence of section 1.1. Every figure in
this section comes from that extracted netlist.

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
       after it falls; in the tt runs of section 1.5 the rails measured 45
       to 51 ps and 19 to 21 ps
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

1.2 Input wiring
----------------

In the first layout the A_N line ran on the met1 track beside the VPWR rail
over its whole length and the A line one track lower, beside CLK. MK's gate
rose on li1 to the rail beside the B_N riser. Both gave one rail of a pair
several times the other's coupling to VPWR, and the bench measures exactly
that coupling as data-dependent supply charge.

The present layout changes three things, shared by both gates through
``sabl::pair`` in tech/sabl.tcl.

* Each rail of the A pair runs on the top track over one half of the cell
  and on the upper track over the other. The first rail jogs in met1 on the
  axis, and the second passes under it on li1 below the bridge tie. Every
  input riser reaches the top track, so the risers of the two rails match.
* The rail block of each half moves 0.48 um out from the axis
  (``sabl::gap``) to make room for the crossing. This costs two sites in
  every SABL cell.
* MK's gate poly runs up to a contact at the VPWR rail, and no li1 riser
  runs beside B_N. The floating contacts of a spare strip are joined on the
  mid track, so MS and MS_N are one device each at any finger count.

The crossing adds about 0.1 fF to VPWR on the rail that passes under it, so
a cell gives that role to the rail with less coupling from its risers: A in
the AND2 and A_N in the XOR2.

1.3 Coupling
------------

The coupling of each input rail, read from build/extracted/CELL.spice with
``python3 -m atrail.coupling CELL`` on 2026-12-20, is listed below. VPB is
held at VDD by the bench and counts with VPWR. The first layout is shown
with its default network (two spare fingers, MK kept).

.. list-table:: Input rail coupling (fF)
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - layout
     - rail
     - VPWR
     - VPB
     - VGND
     - VNB
     - CLK
   * - AND2, first layout
     - A
     - 0.138
     - 0.226
     - 0.003
     - 0.154
     - 0.672
   * - 
     - A_N
     - 0.645
     - 0.257
     - 0.003
     - 0.176
     - 0.123
   * - 
     - B
     - 0.022
     - 0.067
     - 0.007
     - 0.050
     - 0.152
   * - 
     - B_N
     - 0.154
     - 0.069
     - 0.007
     - 0.050
     - 0.021
   * - AND2, balanced, spares2 (default)
     - A
     - 0.523
     - 0.277
     - 0.003
     - 0.155
     - 0.392
   * - 
     - A_N
     - 0.520
     - 0.247
     - 0.003
     - 0.176
     - 0.491
   * - 
     - B
     - 0.022
     - 0.064
     - 0.007
     - 0.050
     - 0.152
   * - 
     - B_N
     - 0.022
     - 0.064
     - 0.008
     - 0.050
     - 0.152
   * - XOR2, first layout
     - A
     - 0.059
     - 0.157
     - 0.002
     - 0.124
     - 0.534
   * - 
     - A_N
     - 0.604
     - 0.164
     - 0.014
     - 0.107
     - 0.100
   * - 
     - B, B_N
     - 0.022
     - 0.064
     - 0.007
     - 0.050
     - 0.153
   * - XOR2, balanced
     - A
     - 0.458
     - 0.178
     - 0.002
     - 0.128
     - 0.432
   * - 
     - A_N
     - 0.461
     - 0.207
     - 0.014
     - 0.107
     - 0.333
   * - 
     - B, B_N
     - 0.022
     - 0.064
     - 0.007
     - 0.050
     - 0.153

The supply coupling (VPWR and VPB) of the AND2's A pair went from 0.36 and
0.90 fF to 0.80 and 0.77 fF, and of the XOR2's from 0.22 and 0.77 fF to 0.64
and 0.67 fF. B and B_N now agree in the AND2 as well. The rails still differ
towards CLK by up to 0.1 fF, because the crossing and the last risers do
not sit alike beside the clock landings. Neither input couples to Y or Y_N.

The pair capacitances (each net to everything) are given below from the same
runs. T and T_N are matched by ``lane_reach``. S_N carries more
than S. The difference grew with the wider centre, from 1.4% to 2.6% in
the AND2 and from 0.2% to 1.9% in the XOR2, and was not traced further.

.. list-table:: Pair capacitance (fF)
   :header-rows: 1
   :widths: 30 23 23 24

   * - layout
     - Y / Y_N
     - S / S_N
     - T / T_N
   * - AND2, first layout
     - 0.352 / 0.352
     - 2.054 / 2.084
     - 0.970 / 0.970
   * - AND2, balanced, spares2
     - 0.352 / 0.352
     - 2.136 / 2.192
     - 0.971 / 0.971
   * - XOR2, first layout
     - 0.352 / 0.352
     - 1.998 / 2.001
     - 0.655 / 0.656
   * - XOR2, balanced
     - 0.352 / 0.352
     - 2.160 / 2.201
     - 0.665 / 0.666

1.4 Variants
------------

The variants and their cost on the balanced layout are listed below. Devices
are counted in the variant's schematic, gate width is the sum over all
devices of the cell, and the wiring is the extracted capacitance of T and
T_N to every other net after ``lane_reach`` was tuned to match them.

.. list-table:: Network variants (um, um2, fF)
   :header-rows: 1
   :widths: 14 14 9 12 10 10 11 20

   * - variant
     - spare_fingers, keep_mk
     - devices
     - gate width
     - cell width
     - area
     - lane_reach
     - T / T_N wiring
   * - plain
     - 0, 0
     - 16
     - 10.60
     - 9.12
     - 30.37
     - 0.56
     - 0.647 / 0.646
   * - stacked
     - 0, 1
     - 17
     - 11.25
     - 10.08
     - 33.57
     - 0.22
     - 0.655 / 0.655
   * - spares2
     - 2, 0
     - 18
     - 13.20
     - 11.04
     - 36.76
     - 0.56
     - 0.971 / 0.971
   * - default
     - 2, 1
     - 19
     - 13.85
     - 12.00
     - 39.96
     - 0.22
     - 0.979 / 0.980
   * - spares4
     - 4, 1
     - 19
     - 16.45
     - 13.92
     - 46.35
     - 0.22
     - 1.311 / 1.312

1.5 Balance
-----------

The figures of every variant at tt are given below, with NED in percent and
the pair NED in parentheses (run on 2026-12-20 as ``python3 -m
atrail.variants plain stacked spares2 default spares4 --uncoupled
--reference -j 4``). The uncoupled runs move every input-to-supply
capacitance to ground, as a diagnostic of the network alone.

.. list-table:: Balanced layout at tt
   :header-rows: 1
   :widths: 24 20 20 12 14

   * - run
     - evaluation NED (pair)
     - precharge NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - plain
     - 3.49 (3.92)
     - 4.99 (5.02)
     - 28.3
     - 217 to 261
   * - stacked
     - 3.25 (3.77)
     - 5.45 (5.47)
     - 28.7
     - 250 to 264
   * - spares2
     - 2.81 (3.13)
     - 2.27 (2.32)
     - 38.1
     - 230 to 285
   * - default
     - 2.58 (2.96)
     - 2.32 (2.36)
     - 38.5
     - 268 to 286
   * - spares4
     - 3.23 (3.60)
     - 1.30 (1.41)
     - 48.0
     - 279 to 302
   * - atr_sabl_xor2_1
     - 4.15 (5.72)
     - 1.36 (1.42)
     - 31.2
     - 262 to 290
   * - plain.uncoupled
     - 3.34 (3.75)
     - 4.26 (4.27)
     - 26.3
     - 217 to 261
   * - stacked.uncoupled
     - 3.59 (4.08)
     - 3.86 (3.87)
     - 26.5
     - 250 to 264
   * - spares2.uncoupled
     - 2.65 (2.95)
     - 2.11 (2.15)
     - 35.5
     - 230 to 285
   * - default.uncoupled
     - 2.93 (3.28)
     - 1.66 (1.70)
     - 35.6
     - 268 to 286
   * - spares4.uncoupled
     - 3.52 (3.86)
     - 0.87 (0.97)
     - 44.7
     - 279 to 302
   * - atr_sabl_xor2_1.uncoupled
     - 3.95 (5.45)
     - 1.09 (1.11)
     - 28.9
     - 262 to 290

With the input pairs balanced, the coupled and uncoupled runs of each
variant with spares lie within 0.7 points of each other, and within 1.6
points for stacked, against up to 5.6 points in the first layout. The spare devices do what the schematic study
found, and the precharge NED falls from 5.0% (plain) to 1.3% (spares4). The
evaluation NED is lowest with two spare fingers. The XOR2's precharge NED
fell from 5.74% to 1.36%, while its evaluation NED (4.15%, E2 the lowest
energy) hardly moves when the supply coupling is taken away, so it is set
by the network and not by the input lines.

The two best variants at tt, default and spares2, were run at ss with the
XOR2 (run on 2026-12-20 as ``python3 -m atrail.variants spares2 default
--corner ss --reference -j 3``). Their figures are given below.

.. list-table:: Balanced layout at ss
   :header-rows: 1
   :widths: 24 20 20 12 14

   * - run
     - evaluation NED (pair)
     - precharge NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - spares2
     - 2.88 (3.29)
     - 2.47 (2.53)
     - 29.9
     - 318 to 406
   * - default
     - 2.77 (3.33)
     - 2.64 (2.70)
     - 30.2
     - 379 to 408
   * - atr_sabl_xor2_1
     - 3.86 (5.81)
     - 0.99 (1.10)
     - 24.7
     - 371 to 425

1.6 Choice of default
---------------------

Each variant is judged by the larger of its evaluation and precharge NED,
taken over tt and ss, as listed below. The default network scores 2.77% and
spares2 2.88%. The two lie within 0.3 points, so the smaller cell is taken,
and spares2 becomes the default (``spare_fingers`` 2, ``keep_mk`` 0,
``lane_reach`` 0.56). It needs 3.2 um2 less area than the default network,
and its CLK-to-output delay starts 38 ps earlier at tt and 61 ps earlier at
ss. Plain, stacked and spares4 are out at tt alone.

.. list-table:: Worst NED over tt and ss (%)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - variant
     - worst at tt
     - worst at ss
     - worst
     - area (um2)
   * - plain
     - 4.99
     - not run
     - at least 4.99
     - 30.37
   * - stacked
     - 5.45
     - not run
     - at least 5.45
     - 33.57
   * - spares2
     - 2.81
     - 2.88
     - 2.88
     - 36.76
   * - default
     - 2.58
     - 2.77
     - 2.77
     - 39.96
   * - spares4
     - 3.23
     - not run
     - at least 3.23
     - 46.35

The schematic cells/atr_sabl_and2_1/atr_sabl_and2_1.sch no longer holds MK,
MB_N has its source on F, and the layout script draws spares2 when no
caller sets the variables. The committed AND2 is 11.04 um wide (36.76 um2)
and the XOR2 10.08 um (33.57 um2), against 9.12 um for the first XOR2. Both
pass DRC, abutment, LVS, PEX, LEF and original in ``signoff run
signoff/atr.toml``.

1.7 First layout
----------------

Before the input pairs were balanced, the plain network gave the lowest NED
and every variant with spare devices was worse than it, because each spare
lengthened the A_N line beside VPWR. Its results at tt (run on 2026-12-20 as
``python3 -m atrail.variants --uncoupled --reference``) are kept below,
in percent.

.. list-table:: First layout at tt, evaluation and precharge NED
   :header-rows: 1
   :widths: 30 35 35

   * - run
     - evaluation NED
     - precharge NED
   * - plain
     - 3.34
     - 4.16
   * - stacked
     - 3.23
     - 5.07
   * - spares2
     - 4.70
     - 6.15
   * - default
     - 5.40
     - 7.21
   * - spares4
     - 5.46
     - 5.39
   * - spares1
     - 5.55
     - 8.17
   * - spares3
     - 5.55
     - 5.98
   * - atr_sabl_xor2_1
     - 5.06
     - 5.74

1.8 Rebuilding the tables
-------------------------

``python3 -m atrail.variants`` rebuilds every variant under build/variants/
(schematic netlist, signoff configuration, Magic layout with ``lane_reach``
tuned, extraction) and runs the NED deck on each. Each variant's schematic
is written from MB_N's model and sizes, whatever network the committed
schematic holds. Names select variants, ``--corner`` adds corners,
``--uncoupled`` adds the runs with input-to-supply capacitance on ground,
and ``--reference`` adds the XOR2. It writes build/variants/report_CORNERS.txt
and .csv. The variant layouts are extracted and matched against their
schematics, but DRC was run only on the committed cells.
``python3 -m atrail.coupling CELL`` prints the tables of section 1.3 from
build/extracted.
