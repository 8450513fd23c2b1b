=======================
Atrail cell library
=======================

.. ---------------------------------------------------------------------------
.. datasheet.rst -- template, cells and measured figures
.. ---------------------------------------------------------------------------

1. Description
==============

Atrail is a library of power-balanced dual-rail standard cells for SKY130
(sky130A). Its central cells are sense-amplifier-based logic (SABL) gates, whose
energy per cycle should not depend on the data, surrounded by the static and
dual-rail cells that a masked-key datapath needs. Each cell is drawn in Magic
from its own xschem schematic on the row template of section 2, extracted by the
sign-off tool, and characterised by the library's own ngspice runs on that
extracted netlist at the corners of section 4.

This release holds the template, the row cells atr_tap_1, atr_fill_1,
atr_inv_1, atr_clkbuf_4 and atr_conb_1, the SABL gates atr_sabl_and2_1 and
atr_sabl_xor2_1 with their balance bench, and the first routed block (section
8). The DCVS and sequential cells are listed in the pending list of the
sign-off configuration until they are built.

2. Template
===========

Cells sit on a site of their own (atr_core) and do not abut the kit's
sky130_fd_sc_hd cells. The height, site width and met1 pitch are fixed by the
specification. The other numbers below were fixed for this library and are held
in one Python module (atrail/template.py), from which the Magic procedures that
every cell script sources (tech/template.tcl) are generated.

.. list-table:: Row template (um)
   :header-rows: 1
   :widths: 34 16 50

   * - item
     - value
     - note
   * - site atr_core
     - 0.48 x 3.33
     - class CORE, symmetry Y; cell widths are whole sites
   * - met1 tracks
     - 0.37 pitch, 0.185 offset
     - horizontal, nine tracks a row
   * - li1 pin tracks
     - 0.48 pitch, 0.24 offset
     - vertical, at site centres
   * - pin access on li1
     - 0.04 margin around the mcon (a 0.25 square)
     - every signal pin holds a 0.25 square of li1 centred on at least one
       li1 and met1 track crossing; where a li1 track meets a pin, the pin
       reaches 0.125 on each side of the track and 0.25 along it, so every
       crossing on it holds the square, or else it keeps clear of the track
   * - met1 rails
     - 0.48 wide
     - centred on y = 0 (VGND) and y = 3.33 (VPWR), full cell width
   * - li1 rails
     - 0.17 wide
     - under the met1 rails, tied by one mcon at every site centre
   * - nwell
     - y = 1.665 to 3.52
     - 0.19 past both side edges and the top edge, so that abutted and flipped
       rows share one well
   * - nsdm band (logic cells)
     - y = -0.19 to 1.41
     - Magic mask hint across the full width
   * - psdm band (logic cells)
     - y = 1.79 to 3.52
     - Magic mask hint across the full width; no implant between 1.41 and 1.79
   * - tap implants
     - psdm 0.19 to 1.41, nsdm 1.79 to 3.14
     - the bands swap, with a 0.38 strip of the logic implant kept on each
       rail, so that no implant corner of a tap meets the same implant
   * - diffusion limits
     - ndiff top 1.28, pdiff bottom 1.92
     - leave room for the input poly contacts between the bands
   * - edge clearances
     - diff 0.135, poly 0.105, li1 0.085, met1 0.07
     - half of each spacing rule, so any two cells abut
   * - standard-cell area marker
     - yes
     - every cell carries areaid.sc over its full outline
   * - taps
     - atr_tap_1, one site
     - at most 27 um apart in a row, so no cell is more than 15 um from a tap

The pin margin keeps a router's mcon off the edge of the pin. 0.04 um is the
room that is left on the x = 0.72 track beside a source strap (0.425 + 0.17 =
0.72 - 0.085 - 0.04), and tests/test_pins.py holds the rule on every LEF.

The implant bands do not meet on one line. A tap carries psdm below and nsdm
above, the reverse of a logic cell, and bands that met on one line would touch
corner to corner at every tap, which the kit's nsdm.1 and psdm.1 rules forbid.
The 0.38 um gap between the bands keeps that corner apart.

3. Cells
========

Every cell has the supply ports VPWR and VGND on the met1 rails and the well
ports VPB (nwell) and VNB (substrate), which a block ties to VPWR and VGND
through atr_tap_1. The devices are nfet_01v8 and pfet_01v8 with a 0.15 um gate.

The table below lists the cells of this release with their devices.

.. list-table:: Cells of this release
   :header-rows: 1
   :widths: 18 12 30 40

   * - cell
     - sites
     - pins
     - devices (W in um)
   * - atr_inv_1
     - 2
     - A (in), Y (out)
     - nfet 0.65, pfet 1.00
   * - atr_clkbuf_4
     - 7
     - A (in), X (out)
     - input stage nfet 0.65, pfet 1.00; output stage nfet 2.60 and pfet
       4.20, four fingers each
   * - atr_conb_1
     - 3
     - HI (out), LO (out)
     - pull-up of HI: pfet 0.64 with its gate on LO; pull-down of LO: nfet
       0.42 with its gate on a diode-connected pfet 0.64, so no gate is tied
       to a rail
   * - atr_tap_1
     - 1
     - none
     - ntap to VPWR, ptap to VGND
   * - atr_fill_1
     - 1
     - none
     - no device
   * - atr_sabl_and2_1
     - 23
     - A, A_N, B, B_N, CLK (in), Y, Y_N (out)
     - SABL frame of section 3.1 and the AND/NAND network of section 7
   * - atr_sabl_xor2_1
     - 21
     - A, A_N, B, B_N, CLK (in), Y, Y_N (out)
     - SABL frame of section 3.1 and a fully connected XOR/XNOR network of
       six nfet 0.65

3.1 SABL gates
--------------

A SABL gate evaluates while CLK is high and precharges while it is low. In
precharge the pfet pair MPC and MPC_N holds the sense nodes S and S_N at VDD,
so both outputs are low. When CLK rises, the clocked foot MFT connects the
pull-down network to VGND, the network discharges the top (T or T_N) that the
input vector selects, and the cross-coupled pair MPX, MNX (and MPX_N, MNX_N)
resolves, pulling one sense node low. The output inverters give Y = !S and
Y_N = !S_N, so exactly one rail rises in every evaluation of a valid input
pair. The always-on nfet MBR joins the two tops, so that both tops and every
node of the fully connected network discharge in every evaluation, whatever
the vector. An input pair that arrives after CLK has risen still evaluates,
which lets SABL gates cascade inside one evaluation phase.

Each output function is written as the network conducts, so that it also
holds while one input pair is valid and the other is still at the spacer. In
the AND2 every path from T_N to the foot passes MB or MB_N, so Y_N stays low
until the B pair is valid, even when A_N has risen. Its function
B_N | (A_N & B) equals A_N | B_N for every valid pair. The XOR2's functions
and the AND2's Y already need both pairs.

The pins are listed below. Dual-rail pins carry the true rail under the plain
name and the false rail with the suffix _N.

.. list-table:: Pins of the SABL gates
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - function
   * - A, A_N, B, B_N
     - in
     - input pairs, both low (the spacer) in precharge; one rail of each
       pair rises in evaluation, and rails only rise while CLK is high
   * - CLK
     - in
     - precharge while low, evaluation while high
   * - Y, Y_N
     - out
     - AND2: Y = A & B, Y_N = B_N | (A_N & B); XOR2: Y = (A & B_N) | (A_N & B),
       Y_N = (A & B) | (A_N & B_N); both low in precharge
   * - VPWR, VGND, VPB, VNB
     - supply
     - as for every cell

The frame devices are common to both gates and are listed below. Sizes start
from logical effort against atr_inv_1. Each output inverter is an atr_inv_1,
which drives four of its own kind at an effort of four. A sense node carries
2.72 um of gate (its output inverter and the cross-coupled pair), and the
evaluation path stacks three 0.65 um nfets over the two-finger foot, which
gives the gate a logical effort near three against atr_inv_1.

.. list-table:: Frame devices (W in um, L 0.15 um)
   :header-rows: 1
   :widths: 24 14 62

   * - devices
     - W
     - role
   * - MPC, MPC_N
     - pfet 0.42
     - precharge of S and S_N, gate CLK
   * - MPX, MPX_N
     - pfet 0.42
     - cross-coupled pull-ups of the sense pair
   * - MNX, MNX_N
     - nfet 0.65
     - cross-coupled pull-downs, from S to T and S_N to T_N
   * - MPY, MNY and MPY_N, MNY_N
     - pfet 1.00, nfet 0.65
     - output inverters
   * - MBR
     - nfet 0.42
     - always-on bridge from T to T_N, gate VPWR
   * - MFT
     - nfet 1.30, two fingers
     - clocked foot from F to VGND

Both rails of every pair use the same device type, finger count and gate
direction. The layout draws one rail's half of the frame (precharge,
cross-coupled pair, output inverter and output pin) with one Magic procedure
(sabl::rail in tech/sabl.tcl), called twice as mirror images about the cell's
centre line, which lies on a li1 track, so both gates are an odd number of
sites wide. The two sense wires trade rows on that line (section 3.1.2). The
XOR network is drawn by one procedure for both halves. The AND network is not
symmetric, and its layout and variants are described with their study in
section 7. The A and A_N pins and pads sit on the input pad row (1.99 to 2.16
um), and the B and B_N pins and pads on row H above it (2.72 to 2.89 um), so
that B's li1 meets the A riser beside it only around the top track (section
5.7).

3.1.1 XOR network wiring
~~~~~~~~~~~~~~~~~~~~~~~~

The middle nodes N1 and N2 of the XOR network used to run on the low and mid
met1 tracks over the whole cell, so N1 lay beside F and N2 beside S, S_N and
CLK. Each node now runs on the foot track over one half and on the low track
over the other, trading tracks on the axis, and F moves to the mid track
(``sabl::foot mid``). The li1 under-pass of A_N is raised from 2.15 to 2.23
um to take it further from S_N's cross wire. Devices, sizes and the cell
width of 21 sites (10.08 um, 33.57 um2) are unchanged.

The table below compares the committed layout with the new one, read with
``python3 -m atrail.coupling atr_sabl_xor2_1`` and ``python3 -m atrail.ned
atr_sabl_xor2_1 --corner CORNER`` on 2026-12-20. NED is in percent.

.. list-table:: XOR2 network wiring (fF, %)
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - before
     - after
   * - N1 / N2 total
     - 1.648 / 1.584
     - 1.591 / 1.676
   * - N1 / N2 to F
     - 0.624 / 0.092
     - 0.368 / 0.334
   * - N1 / N2 to S and S_N
     - 0.131 / 0.476
     - 0.081 / 0.109
   * - N1 / N2 to CLK
     - 0.006 / 0.151
     - 0.004 / 0.004
   * - A / A_N total
     - 2.249 / 2.488
     - 2.244 / 2.465
   * - S / S_N total
     - 2.160 / 2.201
     - 2.193 / 2.207
   * - evaluation NED at tt (E1 to E4 in fJ)
     - 4.15 (47.21 45.25 46.43 46.16)
     - 2.34 (47.16 46.06 46.47 46.96)
   * - precharge NED at tt
     - 1.36
     - 1.04
   * - evaluation / precharge NED at ss
     - 3.86 / 0.99
     - 2.24 / 0.70

The goal of 2% at tt is not met. With every capacitance of the new netlist
replaced by the mean of itself and its mirror image, the evaluation NED falls
to 0.32%, so what remains is in the wiring and not in the devices. It comes
from the frame. The cross wires of S and S_N lie one above the other, so S
sees more of F, CLK and the network below it, and S_N alone sees the A_N
under-pass above it. The gate then draws about 0.8 fJ more when S stays high
(E1 and E4) and less in E2, where A_N rises beside S_N while S_N stays high.
Section 3.1.2 makes the two cross wires trade rows on the axis, as the input
rails do.

3.1.2 Sense wiring
~~~~~~~~~~~~~~~~~~

Each sense node reaches the far cross gate on a li1 wire. Both wires used to
run the whole way on one row each, S on row A (1.44 to 1.61 um) and S_N on
row B (1.78 to 1.95 um). Each wire now runs on row A over its own half and on
row B over the other half, and both cross gates take the far wire on row B,
so ``sabl::rail`` draws the same half for both rails with no row arguments.
The two wires trade rows at the axis in ``sabl::swap``, which both gates call
with the side whose wire stays on li1.

* The li1 wire (S_N in both gates) drops to 1.285 to 1.455 um under the
  other wire's first mcon, rises to row B on the axis and steps up to 1.875
  to 2.045 um over the second mcon.
* The other wire (S) hops over it on met1 between rows A and B, from 0.38 um
  before the axis to 0.70 um past it. Its mcons are centred at 1.71 and 1.62
  um, the highest and lowest that CLK and F on the mid track leave.
* The hop puts 1.1 um of met1 between F and CLK on S alone, so the met1 sense
  run of S_N goes on from its sense column to 0.665 um before the axis.
* The A under-pass of the AND2 is raised from 2.15 to 2.23 um, as in the
  XOR2, to clear the step of the li1 wire. 2.23 um is now the default of
  ``sabl::pair``.

Devices, sizes, pins and cell widths are unchanged (XOR2 21 sites, 10.08 um,
33.57 um2, AND2 23 sites, 11.04 um, 36.76 um2). Each sense node gains about
0.2 fF, and the mean precharge energy rises by 0.6 to 0.8 fJ at tt. The AND2's
``lane_reach`` was tuned again by ``python3 -m atrail.variants`` to 0.57 um,
which matches T and T_N within 0.12%.

Letting S stay on li1 instead gave a lower evaluation NED for the XOR2 at tt
(0.48%) but raised its precharge NED to 1.06%, and gave the AND2 0.99% and
2.01%. A shorter stub, ending 0.80 or 0.95 um before the axis, or a wider one
of 0.21 um raised the XOR2's precharge NED at tt to between 1.09% and 1.37%
in every run tried.

The table below compares the layout before this change with the new one,
read on 2026-12-20 with ``python3 -m atrail.coupling CELL``, the neighbour
totals of S and S_N summed from build/extracted/CELL.spice, and ``python3 -m
atrail.ned CELL --corner CORNER``. Capacitance is in fF, NED in percent and
energy in fJ. A neighbour of S is compared with its mirror image for S_N, so
S to A stands beside S_N to A_N.

.. list-table:: Sense wiring before and after (fF, %, fJ)
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - figure
     - XOR2 before
     - XOR2 after
     - AND2 before
     - AND2 after
   * - S / S_N total
     - 2.193 / 2.207
     - 2.399 / 2.431
     - 2.136 / 2.192
     - 2.322 / 2.364
   * - S / S_N to CLK
     - 0.403 / 0.441
     - 0.537 / 0.485
     - 0.448 / 0.486
     - 0.581 / 0.531
   * - S / S_N to F
     - 0.304 / 0.269
     - 0.396 / 0.358
     - 0.039 / 0.053
     - 0.036 / 0.055
   * - S / S_N to M
     - none
     - none
     - 0.185 / 0.183
     - 0.239 / 0.233
   * - S to A, S_N to A_N
     - 0.050 / 0.116
     - 0.052 / 0.095
     - 0.039 / 0.056
     - 0.059 / 0.053
   * - S to A_N, S_N to A
     - 0.038 / 0.055
     - 0.058 / 0.053
     - 0.059 / 0.141
     - 0.062 / 0.105
   * - S / S_N to VPWR and VPB
     - 0.384 / 0.463
     - 0.420 / 0.443
     - 0.385 / 0.464
     - 0.423 / 0.445
   * - S / S_N to VGND and VNB
     - 0.348 / 0.291
     - 0.315 / 0.333
     - 0.376 / 0.294
     - 0.321 / 0.360
   * - S to T, S_N to T_N
     - 0.097 / 0.069
     - 0.092 / 0.098
     - 0.134 / 0.077
     - 0.131 / 0.111
   * - evaluation E1 to E4 at tt
     - 47.16 46.06 46.47 46.96
     - 46.67 46.61 46.95 46.62
     - 45.37 45.27 45.68 44.39
     - 45.10 45.01 45.30 44.85
   * - evaluation NED at tt (pair)
     - 2.34 (4.82)
     - 0.72 (3.00)
     - 2.81 (3.13)
     - 0.97 (1.29)
   * - precharge NED at tt (pair)
     - 1.04 (1.05)
     - 1.01 (1.06)
     - 2.27 (2.32)
     - 2.01 (2.05)
   * - evaluation NED at ss (pair)
     - 2.24 (5.22)
     - 0.65 (3.52)
     - 2.88 (3.29)
     - 1.01 (1.40)
   * - precharge NED at ss (pair)
     - 0.70 (0.73)
     - 0.68 (0.74)
     - 2.47 (2.53)
     - 2.20 (2.28)
   * - mean precharge energy at tt
     - 31.25
     - 32.03
     - 38.14
     - 38.71
   * - CLK to output at tt (ps)
     - 265 to 290
     - 269 to 286
     - 230 to 285
     - 229 to 287

The goal of 1% at tt is met by the XOR2, and the AND2 falls from 2.81% to
0.97%. The precharge NED of the XOR2 is set by the A pair and not by the
sense wires. In every run the two transitions in which A_N rises (E1 and E2)
draw about 0.31 fJ more in the precharge that follows than the two in which A
rises, before the change and after it. The AND2's precharge NED of 2.0% at tt
comes from its network (section 7.5) and is now the larger of its two
figures. S_N still carries 0.03 fF (XOR2) and 0.04 fF (AND2) more than S,
mostly towards the supplies.

The gates passed DRC, abutment, LVS, PEX, LEF and original in ``signoff run
signoff/atr.toml`` after this change, and the views and the figures of
section 5 were rebuilt from it.

3.2 Clock driver and filler
---------------------------

atr_clkbuf_4 drives the precharge clock of the SABL gates, and OpenROAD's
clock tree synthesis builds a block's clock tree from it. Its input stage is
drawn as atr_inv_1, so A loads its driver as atr_inv_1 does (2.55 fF). The
output stage has four fingers of nfet 0.65 and pfet 1.05. The input stage
rises more slowly than it falls, which delays the falling edge of X, so the
output pull-up is wider than the ratio of atr_inv_1 (p/n 1.62 against 1.54).
At 16 atr_inv_1 loads, with its input driven by an atr_clkbuf_4 at the same
load, the rise and fall delays then agree within 4% at tt and ss (section
5.8). A faster input edge, as at a leaf buffer of a tree whose root drives
only a few buffers (atr_sbox), makes the fall well over 4% slower than the
rise. At light loads the input stage dominates, and at the middle table entry
X rises in 116 ps and falls in 145 ps. The four gates of the output stage are
joined by a poly bar between the diffusions, contacted beside the first
source, and the two drains are joined on li1 across the same band, which forms
the X pin.

atr_fill_1 fills the gaps of a placed row. It holds the rails and their mcons,
the nwell and the pwell, and no device or implant.

4. Characterisation
===================

Each cell is characterised on the netlist that `signoff extract` writes, with
the kit's combined device models through the trimmed include (the parameter
files of the corner, the global and FET model files, and the `.param` lines of
the library section). The corners below are characterised in this release.

.. list-table:: Corners
   :header-rows: 1
   :widths: 12 14 14 16 44

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - Liberty
   * - tt
     - tt
     - 1.80
     - 25
     - lib/atr__tt_025C_1v80.lib
   * - ss
     - ss
     - 1.60
     - 100
     - lib/atr__ss_100C_1v60.lib

Delays are taken at 50% of VDD and transitions from 20% to 80%, with a slew
derate of 1.0. The input is a straight ramp whose 20% to 80% time equals the
table's input transition. Every NLDM table has the seven by seven indices
below, in geometric steps over the same ranges as the kit's tables. The largest
input transition is also the library's default_max_transition and the
max_transition of every output, and the largest load is each output's
max_capacitance.

.. list-table:: Table indices
   :header-rows: 1
   :widths: 30 70

   * - index
     - values
   * - input transition (ns)
     - 0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5
   * - output load (pF)
     - 0.0005, 0.001077, 0.002321, 0.005, 0.01077, 0.02321, 0.05

Where an output of a static cell follows an input in more than one state of
the other inputs (as in an XOR), each state gets its own
timing and internal_power group with `when` and `sdf_cond`, and one more timing
group without a condition carries the worst delay and the worst transition over
the states, each taken point by point on its own. The state with the later edge
is not always the one with the slower edge. On sky130_fd_sc_hd__xor2_1, run
through the characteriser at 1.5 ns and 0.05 pF, A to X falls later with B low
but its transition is 242 ps against 539 ps with B high
(tests/test_characterise.py). An arc that only one state lets through has one
group and no condition. Power tables use the axis input_transition_time, which
OpenSTA's report_power needs.

The internal energy of a rising output is the supply energy over the edge less
leakage and the load's C VDD^2, and that of a falling output is the supply
energy less leakage. The falling output of atr_inv_1 has a small negative
internal energy at some points, because the rising input couples charge back
into VPWR. Leakage is simulated in every input state. atr_conb_1 has no device
across the rails, so its leakage lies below what ngspice resolves, and its
Liberty carries a bound of 1 fW instead of the reading.

The Verilog models take their specify delays from the typical Liberty, at the
middle entry of each table (0.1225 ns, 0.005 pF).

4.1 Tables between grid points
------------------------------

OpenSTA reads a table between its grid points by bilinear interpolation. The
kind of error that this leaves is measured by `make between` (atrail.between),
which runs every arc again at four points that lie between grid points on both
axes (0.186 and 0.988 ns against 0.0034 and 0.034 pF, the geometric middles of
two grid cells) and compares each table with ngspice. Delay and transition must
agree within the specification's 5% or 2 ps, which `make check` enforces. The
energies are reported and are not bounded by this check. The table below gives
the worst point of each table kind over atr_inv_1 and the CLK arcs of the SABL
gates at tt and ss in the run of 2026-12-20 (build/between/report.txt), errors
being Liberty less ngspice.

.. list-table:: Worst error between grid points (make between, 2026-12-20)
   :header-rows: 1
   :widths: 22 12 20 16 30

   * - table
     - corner
     - point (ns, pF)
     - error
     - note
   * - cell_rise
     - tt
     - 0.988, 0.034
     - -4.22%
     - -23.4 ps
   * - cell_fall
     - tt
     - 0.988, 0.0034
     - -4.87%
     - -4.8 ps
   * - rise_transition
     - ss
     - 0.988, 0.0034
     - -3.06%
     - -6.8 ps
   * - fall_transition
     - ss
     - 0.988, 0.0034
     - +4.33%
     - +3.4 ps, atr_sabl_xor2_1 CLK to Y (clear)
   * - rise_power
     - tt
     - 0.988, 0.034
     - +0.25 fJ
     - +2.6% of 9.57 fJ
   * - fall_power
     - tt
     - 0.988, 0.034
     - +0.24 fJ
     - the falling edge's internal energy is near zero (-0.33 fJ), so the
       percentage means little

The five by five grid of the first release missed by up to 10.7% between
points near 260 and 950 ps. On seven by seven, the largest delay error sits in
the top grid cell of input transition (0.6507 to 1.5 ns) and is within 0.2
points of the bound, so a cell with a more curved delay there can miss. The
check then fails, and the cell goes on the pending list.

Where an arc has several side states, the check reads each state's tables
against its own simulation and the unconditional tables against the worst of
the states at the same point. Those tables take the worst state at each grid
point, so between points they can read above every state where the worst
state changes. This library has no such static arc yet. The CLK arcs of the
SABL gates are read the same way, against the worst of their four vectors.
A probe of the kind-models
arcs check of `signoff`, on sky130_fd_sc_hd__xor2_1 characterised this way,
found the unconditional B to X rise transition at ss 7.1% above ngspice at 466.5
ps and 3.66 fF, a point that the four points of `make between` do not reach.

4.2 Clocked cells
-----------------

The SABL gates are characterised as clocked cells by atrail/clocked.py. Each
output rail is an ff group loaded with its rail's function on the rising edge
of CLK and cleared while CLK is low. For atr_sabl_and2_1 these are
``ff (IQ, IQN) {clocked_on : "CLK"; next_state : "A&B"; clear : "!CLK";}`` for
Y and ``ff (IQ_N, IQN_N)`` with next_state ``"B_N|(A_N&B)"`` for Y_N. Each output
has a rising_edge arc from CLK (cell_rise and rise_transition, evaluation) and
a clear arc from CLK (cell_fall and fall_transition, precharge), on the grid of
section 4 with the CLK transition as index_1, and an internal_power group from
CLK whose rise_power is the evaluation energy and whose fall_power is the
precharge energy. Every data rail has setup_rising and hold_rising against
CLK, with a rise and a fall constraint, and CLK has min_pulse_width_high and
min_pulse_width_low. The sign-off configuration gives each gate
``precharge = "!CLK"`` and, as legal inputs, the dual-rail pairs or the
all-low spacer.

The arc decks hold the inputs at one valid vector and start from the
precharged operating point with CLK low. CLK rises and falls once, and each
phase lasts the CLK edge, 1.5 ns and 40 kOhm times the load. Each table
takes, point by point, the worst of the vectors that raise its output, which
is what signoff's arcs check expects of an arc without a `when`. The 1.5 ns
are set by the energy. With the inputs held high the network tops recharge
slowly, and the precharge energy of the AND2 at ss read 22.7, 33.8, 36.7 and
38.1 fJ over phases of 0.5, 1, 2 and 4 ns. The clocked decks run at reltol
1e-5, which on the extracted AND2 at tt moved no delay by more than 0.03%, no
transition by more than 0.3% and no energy by more than 0.5% against the
1e-6 of the static decks, and halved their time.

The constraints and pulse widths are scalars, found by bisection with 50 ps
transitions on CLK and on the data and a 5 fF load on each output. signoff's
arcs check simulated the scalars at the same 50 ps transitions in this
release. A setup or hold search flips one input pair
(both rails switch together, so the inputs stay legal) at a time measured
between half-swing points, before the CLK edge for setup and after it for
hold. A run works when the rail that should rise ends above 90% of VDD, the
other rail stays below 10%, and the delay from CLK is no more than 1% above
that of a reference run, whose pair flips 0.5 ns before CLK (setup) or not at
all (hold). This is the criterion that signoff applies (no glitch, under 1%
push-out). Each search runs the reference, both ends of its bracket, which
must work and fail, and 12 bisection steps over -0.5 to 0.5 ns (setup) or
-0.5 to 0.8 ns (hold), and the Liberty takes the upper end of the final
bracket. Each rail and edge takes the greatest value over the vectors in
which the flip changes the output.

The minimum CLK high width is the shortest pulse after which the evaluating
rail still peaks above 90% of VDD with the other rail below 10%, the worst
over the four vectors. The minimum low width is the shortest precharge
between an evaluation and one of the opposite output after which the second
evaluation is still within 1% push-out, the worst over the four vectors.
signoff does not simulate pulse widths, and tests/test_clocked.py checks both
2 ps either side of the Liberty value in simulations of its own.

The data-to-output delay is the delay of a cascaded gate. CLK has risen, the
vector's high rails rise together and cross half swing 200 ps after CLK does,
and the delay runs from that crossing to the output's. It is taken over three
data transitions and three loads of the grid (every other index), the worst
over the vectors that raise each output, and written beside the Liberty as
lib/atr__CORNER.data_to_output.txt, because the ff form has no place for it.
tests/test_clocked.py measures one point again in a deck of its own, with the
data 300 ps after CLK, and holds the two within 3%. Measured from CLK
instead, that delay reads 300 ps longer, and the planted fault
data_delay_from_clock shows that the test catches a deck that does so.

Leakage is given in nine states: the spacer in precharge and each vector in
precharge and in evaluation. With CLK high the sense latch also has
metastable operating points, which the solver found in some states (tens of
uW through the output inverters at ss), so each state is read at the end of
a 10 ns transient that starts from the precharged operating point, twice,
8 and 10 ns in, which must agree within 1%. Input capacitance is the charge
over swing of each pin ramped alone, with CLK low and the data at the spacer.

The ff form predicts a stored 0 against a rail that rises after CLK. A SABL
gate evaluates such a rail, as the cascade needs. signoff's hold check stores
0 on Y_N of atr_sabl_and2_1 from the spacer and raises A_N or B_N after CLK,
which no hold short of the end of evaluation can meet. These four items (two
rails, two corners) stand in the pending list (design review S1). The Liberty
keeps the hold from a valid pair, which the gate meets and which signoff
checks on every other rail and edge.

The Verilog model of a SABL gate evaluates in phase: each rail is its
function ANDed with CLK, so a cascaded gate whose inputs rise after CLK still
evaluates, and both rails clear when CLK falls. The rise delay of each CLK path
is the rising_edge cell_rise and the fall delay the clear cell_fall, at the
middle table entry. $setup and $hold come from the constraints, with a
negative limit written as 0 and its Liberty value in a comment, because
Verilog's $setup and $hold take none, and $width from the pulse widths. The
data rails have no path delay, because the Liberty has no data-to-output arc.
A two-gate case (tests/cases/cascade: atr_sabl_xor2_1 into atr_sabl_and2_1,
ports rising 50 ps after CLK) runs in Icarus Verilog with these models in
tests/test_sabl_verilog.py. Both gates give their complementary pair in the
same evaluation phase in all eight cycles and return to (0, 0) in every
precharge, while models of the ff form leave both gates at (0, 0).

tests/test_late_pair.py runs the extracted atr_sabl_and2_1 at tt and ss with
5 fF on each output, A valid (A_N rising 0.2 ns after CLK) and the B pair at
the spacer until 1.2 ns after CLK, and reads Y and Y_N 0.1 ns before B rises
and 1.2 ns after it, against the model in Icarus Verilog. The model and the
cell agree at both times and both corners: Y_N is low while B is at the
spacer and high once B has risen, and Y stays low.

`make between` reads each CLK arc's tables against the worst vector at the
four points of section 4.1 as well.

5. Measured figures
===================

5.1 Area
--------

The table below compares each cell's area with the cell of the same function in
sky130_fd_sc_hs, the kit's library on 3.33 um rows, whose sizes were read from
the merged LEF of the sky130hs platform of OpenROAD-flow-scripts. atr_inv_1 fits
in two sites because its source straps run along the left edge and its input
contact sits between the implant bands, beside the output strap.

.. list-table:: Area against sky130_fd_sc_hs
   :header-rows: 1
   :widths: 20 16 34 16 14

   * - cell
     - area (um2)
     - sky130_fd_sc_hs cell
     - area (um2)
     - ratio
   * - atr_inv_1
     - 3.197
     - inv_1
     - 4.80
     - 0.67
   * - atr_conb_1
     - 4.795
     - conb_1
     - 4.80
     - 1.00
   * - atr_clkbuf_4
     - 11.189
     - clkbuf_4
     - 9.59
     - 1.17
   * - atr_tap_1
     - 1.598
     - tapvpwrvgnd_1
     - 1.60
     - 1.00
   * - atr_fill_1
     - 1.598
     - fill_1
     - 1.60
     - 1.00
   * - atr_sabl_and2_1
     - 36.763
     - and2_1
     - 7.99
     - 4.60
   * - atr_sabl_xor2_1
     - 33.567
     - xor2_1
     - 12.79
     - 2.62

The SABL gates are 2.6 to 4.6 times the area of the kit's static gates.
Each holds 18 devices, against 6 in sky130_fd_sc_hd__and2_1 and 10 in
sky130_fd_sc_hd__xor2_1 (read from the kit's SPICE), every device of one
rail is matched by one on the other, and the two halves of the frame sit
apart so that the A pair can trade tracks on the centre line.

5.2 Timing, energy and leakage
------------------------------

The figures below are read from the committed Liberty files, which `make` wrote
on 2026-12-20, at the middle table entry (0.1225 ns input transition, 0.005 pF
load). The delay and transition are the means of the rising and falling output,
and the energy is the mean internal energy per output transition.

.. list-table:: atr_inv_1 at the middle table entry
   :header-rows: 1
   :widths: 10 16 18 16 20 20

   * - corner
     - delay (ps)
     - transition (ps)
     - energy (fJ)
     - A capacitance (fF)
     - leakage, mean (nW)
   * - tt
     - 75.5
     - 56.2
     - 2.89
     - 2.526
     - 0.252
   * - ss
     - 95.7
     - 65.1
     - 2.43
     - 2.485
     - 1.415

5.3 Fan-out of four against the kit's inverter
----------------------------------------------

The fan-out-of-four bench (`make compare`, atrail.fo4) places the inverter
under test behind two shaping stages of its own kind. Every stage drives four
copies, one of which is the next stage, and every copy drives four more, so the
edge at the input of the inverter under test is shaped and loaded as its output
edge is. The two agree within 1% at tt, and tests/test_fo4.py holds them within
25%. The bench integrates the current of the inverter's own supply over one
cycle. Both cells are the netlists that `signoff extract` writes, so both carry
their layout's capacitance. The table gives the run of 2026-12-20.

.. list-table:: Fan-out-of-four bench (make compare, 2026-12-20)
   :header-rows: 1
   :widths: 12 28 14 14 14 18

   * - corner
     - cell
     - rise (ps)
     - fall (ps)
     - mean (ps)
     - energy per transition (fJ)
   * - tt
     - atr_inv_1
     - 90.0
     - 77.0
     - 83.5
     - 19.41
   * - tt
     - sky130_fd_sc_hd__inv_1
     - 116.9
     - 78.0
     - 97.5
     - 18.76
   * - ss
     - atr_inv_1
     - 122.7
     - 117.5
     - 120.1
     - 15.29
   * - ss
     - sky130_fd_sc_hd__inv_1
     - 169.1
     - 123.3
     - 146.2
     - 14.71

The kit's inverter has the same device widths, but its pull-up is a high-Vt
pfet_01v8_hvt, so its output rises 30% later at tt (116.9 ps against 90.0 ps)
and its leakage with A high is 50 times lower (0.0105 nW against 0.504 nW in the
Liberty). Atrail uses pfet_01v8 throughout, as the specification requires.
tests/test_fo4.py reads the Liberty of atr_inv_1 at the bench's own input
transitions and load and holds the bench's delays within 5% of it and its
energy per cycle within 1% at tt. The first release drove the three side copies
from the ideal source, so the inverter under test saw edges of 30 and 16 ps and
its mean delay read 62 ps.

5.4 SABL gates at a fan-out of four
-----------------------------------

The table below reads each SABL output driving four atr_inv_1 from the
committed Liberty and data-to-output files (`make summary`, 2026-12-20, after
the B pads moved to row H; the
ss rows from the same command on the ss files). CLK and the data arrive with
the output's own transition at that load, as in a cascade of like gates. The
cycle energy is the gate's internal energy of one evaluation and one
precharge (rise_power plus fall_power) plus C VDD^2 of the load.

.. list-table:: SABL gates driving four atr_inv_1 (make summary, 2026-12-20)
   :header-rows: 1
   :widths: 8 20 8 12 12 12 12 12

   * - corner
     - cell, output
     - load (fF)
     - transition (ps)
     - CLK to output (ps)
     - CLK to clear (ps)
     - data to output (ps)
     - energy per cycle (fJ)
   * - tt
     - atr_sabl_and2_1 Y
     - 10.10
     - 119.4
     - 273.5
     - 409.8
     - 272.2
     - 88.20
   * - tt
     - atr_sabl_and2_1 Y_N
     - 10.10
     - 119.5
     - 273.0
     - 412.6
     - 272.7
     - 88.48
   * - tt
     - atr_sabl_xor2_1 Y
     - 10.10
     - 117.3
     - 267.5
     - 388.2
     - 255.9
     - 84.87
   * - tt
     - atr_sabl_xor2_1 Y_N
     - 10.10
     - 117.3
     - 266.3
     - 387.7
     - 255.2
     - 84.83
   * - ss
     - atr_sabl_and2_1 Y
     - 9.94
     - 169.2
     - 446.2
     - 593.0
     - 424.4
     - 69.10
   * - ss
     - atr_sabl_and2_1 Y_N
     - 9.94
     - 169.3
     - 445.0
     - 598.1
     - 425.7
     - 69.37
   * - ss
     - atr_sabl_xor2_1 Y
     - 9.94
     - 164.3
     - 437.5
     - 563.2
     - 400.5
     - 66.75
   * - ss
     - atr_sabl_xor2_1 Y_N
     - 9.94
     - 164.6
     - 435.3
     - 562.5
     - 399.3
     - 66.70

The data-to-output delay is close to the CLK-to-output delay, because in both
cases the sense pair resolves from a discharging top through the same stack.
The clear (precharge) delay is the longer one. The minimum-size precharge
pfet charges the sense node, and through the cross-coupled nfet the network
top, before the output inverter can fall.

5.5 Constraints and pulse widths
--------------------------------

The scalars below are read from the committed Liberty files (make, 2026-12-20,
after the B pads moved to row H).
Setup and hold are given for the rising and the falling rail, and the greater
of the two rails of each pair, in ps. A negative setup means that the pair may
flip that long after CLK. The hold is about the CLK-to-output delay at 5 fF,
because a flip during evaluation pushes the output out by more than 1% until
the output has risen.

.. list-table:: Constraints and CLK pulse widths (ps)
   :header-rows: 1
   :widths: 10 16 18 18 18 20

   * - corner
     - cell
     - setup A pair / B pair
     - hold A pair / B pair
     - CLK high / low
     - capacitance A pair, B pair, CLK (fF)
   * - tt
     - and2
     - -8.5 / 8.5
     - 197.0 / 198.6
     - 192.8 / 530.7
     - 4.20, 1.15, 5.71
   * - tt
     - xor2
     - -2.4 / 6.8
     - 194.8 / 192.5
     - 188.2 / 523.2
     - 3.45, 1.17, 5.52
   * - ss
     - and2
     - -32.0 / -2.9
     - 324.2 / 313.8
     - 326.7 / 710.8
     - 4.20, 1.13, 5.62
   * - ss
     - xor2
     - -19.8 / -5.9
     - 316.6 / 306.8
     - 319.2 / 696.3
     - 3.44, 1.14, 5.43

The A pair carries the larger gate load (1.95 um of gate on each rail of the
AND2, with the spare devices) and the long crossing wire of section 7.2.

5.6 Balance
-----------

The balance bench measures how evenly each SABL gate draws energy over the
four input transitions, on its extracted netlist. Its deck, benches/balance.sp,
is written by ``python3 -m atrail.balance decks`` and follows the test
environment of section 4.1.2 of the reference dissertation. signoff runs it as
the bench ``balance`` at tt and ss, and ``make balance`` runs the same deck
and writes build/balance/CELL.CORNER.csv. The conditions are listed below.

.. list-table:: Balance bench conditions
   :header-rows: 1
   :widths: 24 76

   * - item
     - setting
   * - clock
     - ideal source, 4 ns period, 50 ps edges, equal halves; every clocked
       cell takes CLK through two atr_inv_1 of its own
   * - inputs
     - each input pair comes from an atr_sabl_and2_1 used as a buffer (B from
       its CLK, B_N low), so each rail rises one CLK-to-output delay after CLK
       rises and falls one precharge delay after it falls; the buffer's data
       rails come through two atr_inv_1 each and switch in the middle of
       precharge
   * - loads
     - four atr_inv_1 on each output rail
   * - supplies
     - the gate, the drivers (inverters and buffers) and the loads each have
       a source of their own at the corner's VDD
   * - sequence
     - a warm-up T4, then T1 (A_N, B_N rise), T2 (A_N, B), T3 (A, B_N) and T4
       (A, B); the matrix mode (benches/balance_matrix.sp) runs 17 cycles that
       hold every ordered pair of transitions once
   * - energies
     - VDD times the integral of the current of the gate's own supply over
       each half of the source clock: evaluation from its half-swing rise to
       its fall, precharge from the fall to the next rise
   * - figures
     - NSD is the population standard deviation of E1 to E4 over their mean,
       NED is (max - min) / max; in the matrix mode each En is the mean over
       its four predecessors
   * - solver
     - KLU, gear, reltol 1e-3, abstol 1e-13, chgtol 1e-17, 5 ps largest step,
       one thread

A run fails, naming the bench, corner and log, when the rising output of a
cycle stays below 90% of VDD, the other output passes 10%, either output is
above 10% at the end of precharge, an energy is not positive, or a figure is
missing or failed. The NED of each gate and phase is a row of the
specification, with the nominal limits below.

.. list-table:: NED limits of the SABL gates (%)
   :header-rows: 1
   :widths: 30 35 35

   * - gate
     - evaluation NED
     - precharge NED
   * - atr_sabl_and2_1
     - at most 1.0
     - at most 2.0
   * - atr_sabl_xor2_1
     - at most 1.0
     - at most 2.0

The figures and limits hold for input pairs that arrive together, as on this
bench. When the B pair of atr_sabl_and2_1 arrives after its A pair, as on
round2_nor in atr_sbox, T3 draws more evaluation energy and the gate's
evaluation NED is above the 1% limit.

The figures below were written by ``make balance`` on 2026-12-20 from the
committed layouts, with the B pads on row H (section 5.7). signoff's own runs
of the bench (``signoff run signoff/atr.toml --only spec,faults,routed``) gave
the same NED to within 0.001 point. Energies are in fJ and ratios in percent.

.. list-table:: Balance of the SABL gates at a fan-out of four
   :header-rows: 1
   :widths: 8 20 14 18 14 18

   * - corner
     - gate
     - evaluation mean
     - evaluation NSD / NED
     - precharge mean
     - precharge NSD / NED
   * - tt
     - atr_sabl_and2_1
     - 39.05
     - 0.06 / 0.15
     - 51.56
     - 0.53 / 1.29
   * - tt
     - atr_sabl_xor2_1
     - 39.61
     - 0.22 / 0.55
     - 45.81
     - 0.21 / 0.48
   * - ss
     - atr_sabl_and2_1
     - 30.60
     - 0.05 / 0.12
     - 40.91
     - 0.60 / 1.39
   * - ss
     - atr_sabl_xor2_1
     - 31.01
     - 0.22 / 0.57
     - 36.47
     - 0.21 / 0.48

Table 1 of the reference dissertation gives, at schematic level, an
evaluation NSD of 0.10% and a precharge NSD of 0.43% for its SABL AND2 and 0
for its XOR2. The AND2 here is as even in evaluation and somewhat less even
in precharge, where T3 draws the most (51.90 fJ at tt) and T2 the least
(51.24 fJ). The XOR2 is not symmetric after extraction: T3 draws about 0.2 fJ
more in evaluation than T1 and T2.

The quick deck of section 7.1, whose inputs fall 20 ps after CLK, gave higher
figures for the same layouts (AND2 0.97% and 2.01% at tt, and an XOR2 whose
energy depended on the previous transition by up to 3%). Section 7.9 shows
that the input offset accounts for part of that difference.

5.6.1 Energy matrix
~~~~~~~~~~~~~~~~~~~

The matrix mode gives each transition's energy after each of the four. The
AND2's evaluation energies at tt are given below in fJ, one row for each
transition and one column for the transition before it.

.. list-table:: Evaluation energy of atr_sabl_and2_1 at tt after each transition (fJ)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - transition
     - after T1
     - after T2
     - after T3
     - after T4
   * - T1
     - 39.153
     - 39.092
     - 39.127
     - 39.086
   * - T2
     - 39.060
     - 39.014
     - 39.033
     - 39.007
   * - T3
     - 39.084
     - 39.023
     - 39.055
     - 39.015
   * - T4
     - 39.070
     - 39.018
     - 39.042
     - 39.026

The memory effect of a phase is the largest spread of one transition over its
four predecessors, (max - min) / max. The largest is in the AND2's
evaluation, 0.18% at tt and 0.21% at ss, where a transition after T1 draws
the most. Every other gate and phase stays below 0.05%. The NED over
all 16 ordered pairs is 0.37% (AND2) and 0.55% (XOR2) in evaluation at tt,
against 0.15% and 0.55% over T1 to T4 alone.

5.6.2 Bench accuracy and run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench's solver settings were compared with a run at reltol 1e-5 and
abstol 1e-14 without KLU, on the same deck at tt on 2026-12-20, on the
layouts before the B pads moved to row H. No NED moved
by more than 0.01 point. The tight run took 85 s against 13 s, both timed
beside other runs on this machine. Three
checks in tests/test_balance.py hold the figures to a second calculation:

- NSD and NED of four hand-worked unequal energies, in both orders, through
  the bench's figure code;
- each phase energy of every cycle of the AND2 at tt against VDD times the
  supply charge, integrated by numpy over the waveform that ngspice prints,
  between the clock crossings found in that waveform, within 0.5%;
- the evaluation energy that the extra-wire fault adds to T1, T2 and T3 at tt
  against C VDD^2 of the capacitance that it adds to Y_N in the extraction,
  within 10%. The fault adds 0.251 fF (0.81 fJ), and the bench reads 0.75 to
  0.76 fJ more, about 7% below, because part of the wire's capacitance is to
  VPWR and VPB, which the gate's supply does not charge when Y_N rises.

One run of the bench, both gates in one deck, takes 13 s on one thread at
either corner, and the matrix mode 45 s. That is over the plan's 5 s for a
balance deck. ``make balance`` runs the four decks in the pool of ``JOBS``
workers.

5.6.3 Planted faults
~~~~~~~~~~~~~~~~~~~~

Three planted faults show that the bench, the logic check and the pair
balance check each catch an unbalanced AND2. Each is a patch under
tests/faults/ that signoff applies to a copy of the project. Their effect in
the run of 2026-12-20 (``signoff run signoff/atr.toml --only
spec,faults,routed``, on the layouts with the B pads on row H) is given
below.

.. list-table:: Planted balance faults
   :header-rows: 1
   :widths: 18 42 40

   * - fault
     - change
     - effect
   * - extra_wire
     - a met1 stub with one mcon on the Y_N pin (0.25 fF); Y_N rises in T1
       to T3, and T1 and T2 already draw the most evaluation energy at tt and
       ss
     - evaluation NED of the AND2 from 0.15% to 1.97% at tt and from 0.12% to
       2.00% at ss, which fails the row and2_evaluation_ned
   * - swapped_rails
     - Y and Y_N exchanged in the schematic and the layout alike, so LVS
       still matches
     - the logic check fails, because Y stays low after A and B rise
   * - inner_imbalance
     - a met2 plate through a stacked mcon and via1 on the network top T
       (1.04 fF)
     - T/T_N from 0.12% to 51.6% apart, which fails the pair balance check

The wire's capacitance follows finding R6 of the design review: at least
1.5 (NED + limit) E / VDD^2, which is 0.21 fF at tt and 0.20 fF at ss.

5.7 Pair balance
----------------

An imbalance inside the pull-down network can lower the NED of section 5.6
instead of raising it (design review, finding P1), so the extracted netlist
is also checked directly. ``make pairs`` (``python3 -m atrail.pairs CELL``)
sums every capacitor that touches a net in build/extracted/CELL.spice, with
the coupling to its partner counted on both nets, and compares the two nets
of each port pair and of each internal pair that the cell description
declares as balanced. A pair passes when its nets differ by no more than 2%
of the larger net or 0.1 fF, whichever is larger. The AND2 declares its sense
nodes (S, S_N), network tops (T, T_N) and spare-finger nodes (P, P_N), and
the XOR2 declares S, S_N, T, T_N and its middle nodes (N1, N2). A failing pair
that stands in the pending list as ``atrail:pairs:CELL/NET/NET`` is reported
as open and does not fail the check, and such a row must go once the pair
passes.

The totals below were read on 2026-12-20 by ``make pairs`` from the
committed layouts, in fF.

.. list-table:: Pair capacitance of the SABL gates (fF)
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - gate
     - pair
     - first
     - second
     - apart (%)
     - result
   * - atr_sabl_and2_1
     - A / A_N
     - 2.854
     - 2.800
     - 1.90
     - pass
   * -
     - B / B_N
     - 0.451
     - 0.450
     - 0.08
     - pass
   * -
     - Y / Y_N
     - 0.352
     - 0.352
     - 0.18
     - pass
   * -
     - S / S_N
     - 2.322
     - 2.364
     - 1.79
     - pass
   * -
     - T / T_N
     - 0.973
     - 0.972
     - 0.12
     - pass
   * -
     - P / P_N
     - 0.191
     - 0.188
     - 1.38
     - pass
   * - atr_sabl_xor2_1
     - A / A_N
     - 2.377
     - 2.441
     - 2.62
     - pass
   * -
     - B / B_N
     - 0.452
     - 0.454
     - 0.41
     - pass
   * -
     - Y / Y_N
     - 0.353
     - 0.353
     - 0.01
     - pass
   * -
     - S / S_N
     - 2.399
     - 2.431
     - 1.31
     - pass
   * -
     - T / T_N
     - 0.676
     - 0.673
     - 0.46
     - pass
   * -
     - N1 / N2
     - 1.592
     - 1.674
     - 4.90
     - pass

N1 and N2 differ by 4.9%, but by less than the 0.1 fF floor, and the A pairs
pass on the same floor (0.054 and 0.064 fF).

The first layouts missed on the A pair by about 0.22 fF (AND2 2.876 against
2.654 fF, XOR2 2.244 against 2.465 fF), which the first run of the check
found (design review, finding B1). The rail of the A pair whose gates lie
beside B's and B_N's coupled 0.135 fF to each B rail through its riser, pad
and gate poly. The B pads and pins therefore sit on row H (2.72 to 2.89 um),
above the input pads, which cuts that coupling to about 0.09 fF for each B
rail. The other A rail's run beside the clock line reaches 0.26 um past the
outermost riser and is 0.09 um wider towards the clock line, so that the
difference is made up by clock coupling and not by supply coupling. The pair
is left about 0.06 fF apart on purpose. One rail of B rises with every edge of
the pair and then draws no charge through its coupling to the A rail beside
it. Over T1 to T4 the A driver's load, taken as the total less the coupling
to the rising B rail plus that to the falling sense node, then spreads by
0.042 fF in the AND2 and 0.034 fF in the XOR2, against 0.141 and 0.131 fF
before. The totals alone would not show this. A probe of 2026-12-20, whose
script is not part of the library, put the balance bench's A buffer on a
supply of its own. Its evaluation NED over T1 to T4 fell from 1.79% to 0.33%
(driving the AND2) and 0.68% (driving the XOR2) at tt, and its precharge NED
rose from 1.43% to 1.83% and from 0.56% to 0.92%, because the driver
recharges the added clock coupling when CLK falls. The B buffer drew an
evaluation NED of 3.56% (driving the AND2) and 1.81% (driving the XOR2),
against 4.67% and 3.01% before. Its load over T1 to T4 still spreads by
0.087 and 0.078 fF, so a SABL gate that drives another's B pair is not yet
balanced to the 1% limit, and the pending list holds that case.
``python3 -m atrail.coupling CELL --pair A A_N`` lists every net's coupling
to the two rails of a pair.

5.8 Clock driver at sixteen loads
---------------------------------

The clock driver bench (``make compare``, atrail.drive) drives the buffer
under test from an atr_clkbuf_4 that also drives 15 atr_inv_1, so that its
input edge is that of a buffer at the same load, and loads it with 16
atr_inv_1, each of which drives four more. The rise and fall below hold for
that input edge only (section 3.2). Both cells are the netlists that
``signoff extract`` writes. The energy is taken from the buffer's own supply
over one cycle and halved, so it includes charging the load. The table gives
the run of 2026-12-20 on the views of commit 000aa12, in ps and fJ.
tests/test_drive.py holds the bench within 5% of the Liberty delays and 2% of
its energy at tt.

.. list-table:: atr_clkbuf_4 against sky130_fd_sc_hd__clkbuf_4 at sixteen loads
   :header-rows: 1
   :widths: 8 24 10 10 10 10 12 16 12

   * - corner
     - cell
     - area (um2)
     - rise
     - fall
     - mean
     - rise - fall (%)
     - X slew rise / fall
     - energy per transition
   * - tt
     - atr_clkbuf_4
     - 11.189
     - 157.4
     - 163.0
     - 160.2
     - -3.4
     - 86.1 / 60.1
     - 94.02
   * - tt
     - sky130_fd_sc_hd__clkbuf_4
     - 7.507
     - 205.8
     - 203.2
     - 204.5
     - +1.2
     - 118.0 / 82.8
     - 90.26
   * - ss
     - atr_clkbuf_4
     - 11.189
     - 226.2
     - 233.9
     - 230.1
     - -3.3
     - 110.6 / 86.2
     - 73.82
   * - ss
     - sky130_fd_sc_hd__clkbuf_4
     - 7.507
     - 320.5
     - 314.4
     - 317.4
     - +1.9
     - 161.8 / 132.0
     - 70.72

The kit's buffer has high-Vt pull-ups and a pull-down of four 0.42 um
fingers, so it is 28% slower at tt. Most of the energy charges the load
(about 66 fJ per transition at tt), and atr_clkbuf_4 draws 4% more in all.

6. Sign-off and run times
=========================

The library is signed off by `signoff run signoff/atr.toml`, which CI runs whole
after rebuilding every view. The run of 2026-12-20 on a clean clone ended SIGNOFF
OPEN. drc, abutment, lvs, pex, lef, original, logic, liberty, spec, rebuilt and
faults passed for the seven cells, with the four NED rows of section 5.6 and
eight planted faults. The routed check passed on the block of section 8. The
arcs check passed every item but the four holds of section 4.2 (design review
S1), which stand in the pending list.

The tap has no logic, so its stated bench stands in for the logic and arcs
checks. The bench (`python3 -m atrail.ties atr_tap_1`) extracts the built GDS of
the tap in Magic and reads which port labels share a net. It holds the nwell
(VPB) on VPWR and the pwell (VNB) on VGND, as the tap's description declares,
and no net may join the two supplies. These are the rows tap_wells_tied and
tap_supplies_apart, each at least 1. The first release read the current between
the rails instead, which could not fail: the extracted tap is one capacitor
between VGND and VPWR, so that bench read 0 nA both for a tap with no ties and
for one whose ntap was strapped to VGND. The planted faults tap_no_ties and
tap_ntap_to_vgnd show that each row catches such a tap. The check reads
connectivity only, so the size of a tap and its resistance are not judged.

The filler has no logic either. Its stated bench (`python3 -m atrail.ties
atr_fill_1`) extracts the built GDS in the same way. It holds VPWR and VGND on
two nets (fill_rails_apart), the nwell (VPB) and the pwell (VNB) each on a net
that holds no other port (fill_wells_alone), and no device in the extraction
(fill_no_devices, at most 0). The planted fault fill_wells_tied draws the
tap's ties into the filler, which LVS accepts, and fill_wells_alone catches
it. A filler with shorted rails fails the lvs check first, so that case and a
stray device are held by tests/test_ties.py on drawn cases.

The stage times below were printed by `make check` in CI runs of 2026-12-20
on this machine, each on a clean clone with an empty HOME. The eight-core run
is of commit 81dec9c, which holds every stage of this release but the OpenSTA
report (under 1 s) and has the A pairs of the first layouts. The two-core run
(under `taskset -c 6,7`) is of commit fcdbe56, from before the clock driver,
the filler and the block, so it has no figures for the stages that came with
them. Work of other jobs ran beside both. The budgets are those of the plan
for two cores.

.. list-table:: Stage times of make check (s)
   :header-rows: 1
   :widths: 28 18 18 36

   * - stage
     - 8 cores
     - 2 cores
     - budget (2 cores)
   * - install (.ci/run)
     - 16
     - 12
     - 180
   * - netlist, layout, extract
     - 9.4 (7 cells)
     - 6.4 (5 cells)
     - 120 (11 cells)
   * - characterise (tt, ss)
     - 168.9
     - 494.5
     - 600
   * - verilog
     - 0.3
     - 0.2
     - (in characterise)
   * - pairs
     - 0.2
     - 0.2
     - none set
   * - between
     - 4.6
     - 13.4
     - none set
   * - balance (tt, ss)
     - 74.2
     - 82.7
     - 120
   * - block (ORFS), pair checks, precharge check
     - 90.9
     - not run
     - 360
   * - pytest
     - 375.2
     - 381.0
     - 120
   * - signoff run, with faults
     - 106.7
     - 167.4
     - 1200, replaced by the measured 83.4 of the first release
   * - whole CI run
     - 859
     - 1165
     - 3600

The SABL gates take almost all of the characterisation, because the static
cells took 7.1 s on two cores in the first release. Each corner runs eight
grid decks and 64 constraint and pulse-width searches of 15 transients each
for the two gates, and the clocked decks run at reltol 1e-5 for this reason
(section 4.2). The balance stage runs four decks (both modes at tt and ss).
pytest exceeds its two-core line by 261 s in the two-core run, and has grown
since with the tests of the block, the routed and precharge checks and the
cascade bench. Most of it is the comparison of 30 Monte Carlo runs of the
whole kit library against the trimmed include, at about 5 s of model loading
a run, the 1000-device mismatch comparison, the second simulations of the
SABL gates, the NED deck's and the offset sweep's tests, and the balance
bench's second integration and wire-fault checks. The signoff run grew with
the balance and cascade benches at two corners and the faults. The whole
check stays inside the 60 minutes that CI allows.

7. SABL AND2 pull-down network
==============================

The pull-down network of atr_sabl_and2_1 decides how evenly the gate draws
energy over the four input transitions. Its layout script draws it from three
variables: ``spare_fingers`` (A-gated spare devices MS and MS_N, 0.65 um a
finger), ``keep_mk`` (the always-on device MK under MB_N) and ``lane_reach``
(the li1 lane that evens the wiring of the network tops T and T_N). The
default is now two spare fingers without MK (``spares2``), chosen in section
7.6. Each variant was drawn from the same script with its own settings,
extracted by ``signoff extract`` against a schematic netlist written to match
it, and run through the nominal NED sequence of section 7.1. Every figure in
this section comes from that extracted netlist.

7.1 Bench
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
       after it falls; in the tt runs of section 7.5 the rails measured 45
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

7.2 Input wiring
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

7.3 Coupling
------------

The coupling of each input rail, read from build/extracted/CELL.spice with
``python3 -m atrail.coupling CELL`` on 2026-12-20, is listed below. VPB is
held at VDD by the bench and counts with VPWR. The first layout is shown
with its default network (two spare fingers, MK kept). The balanced rows
were read again after the sense wiring change of section 3.1.2, and before
the B pads moved to row H (section 5.7), which changed the coupling of the
A pair to B, B_N and CLK.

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
     - 0.525
     - 0.277
     - 0.003
     - 0.156
     - 0.385
   * - 
     - A_N
     - 0.519
     - 0.247
     - 0.003
     - 0.176
     - 0.491
   * - 
     - B
     - 0.022
     - 0.064
     - 0.006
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
     - 0.457
     - 0.177
     - 0.002
     - 0.128
     - 0.432
   * - 
     - A_N
     - 0.463
     - 0.207
     - 0.014
     - 0.108
     - 0.326
   * - 
     - B, B_N
     - 0.022
     - 0.064
     - 0.009
     - 0.050
     - 0.153

The supply coupling (VPWR and VPB) of the AND2's A pair went from 0.36 and
0.90 fF to 0.80 and 0.77 fF, and of the XOR2's from 0.22 and 0.77 fF to 0.63
and 0.67 fF. B and B_N now agree in the AND2 as well. The rails still differ
towards CLK by up to 0.1 fF, because the crossing and the last risers do
not sit alike beside the clock landings. Neither input couples to Y or Y_N.

The pair capacitances (each net to everything) are given below from the same
runs. T and T_N are matched by ``lane_reach``. Before the sense wiring
change, S_N carried 2.6% more than S in the AND2 (2.136 and 2.192 fF) and
1.9% more in the first balanced XOR2 (2.160 and 2.201 fF), because S_N's
cross wire lay on the upper row. With the wires trading rows, S_N carries
1.8% more in the AND2 and 1.3% more in the XOR2, with about 0.2 fF more on
each node.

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
     - 2.322 / 2.364
     - 0.973 / 0.972
   * - XOR2, first layout
     - 0.352 / 0.352
     - 1.998 / 2.001
     - 0.655 / 0.656
   * - XOR2, balanced
     - 0.353 / 0.353
     - 2.399 / 2.431
     - 0.676 / 0.673

7.4 Variants
------------

The variants and their cost on the balanced layout are listed below. Devices
are counted in the variant's schematic, gate width is the sum over all
devices of the cell, and the wiring is the extracted capacitance of T and
T_N to every other net after ``lane_reach`` was tuned to match them. All
rows are of the layout with the sense wiring of section 3.1.2.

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
     - 0.57
     - 0.648 / 0.647
   * - stacked
     - 0, 1
     - 17
     - 11.25
     - 10.08
     - 33.57
     - 0.22
     - 0.654 / 0.656
   * - spares2
     - 2, 0
     - 18
     - 13.20
     - 11.04
     - 36.76
     - 0.57
     - 0.973 / 0.972
   * - default
     - 2, 1
     - 19
     - 13.85
     - 12.00
     - 39.96
     - 0.22
     - 0.978 / 0.981
   * - spares4
     - 4, 1
     - 19
     - 16.45
     - 13.92
     - 46.35
     - 0.22
     - 1.310 / 1.313

7.5 Balance
-----------

The figures of every variant at tt are given below, with NED in percent and
the pair NED in parentheses (run on 2026-12-20 as ``python3 -m
atrail.variants plain stacked spares2 default spares4 --uncoupled
--reference -j 4``). This table and the next are of the layout before the
sense wiring change of section 3.1.2, and the last table of this section is
of the layout after it. The uncoupled runs move every input-to-supply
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
points for stacked, against up to 5.6 points in the first layout. The spare
devices do what the schematic study found, and the precharge NED falls from 5.0% (plain) to 1.3% (spares4). The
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

After the sense wiring change, every variant was run again on 2026-12-20,
spares2 and default at tt and ss (``python3 -m atrail.variants spares2
default --corner tt --corner ss -j 3``), spares4 likewise (``python3 -m
atrail.variants spares4 --corner tt --corner ss -j 2``), and plain and
stacked at tt (``python3 -m atrail.variants plain stacked -j 2``). The XOR2
was run with ``python3 -m atrail.ned atr_sabl_xor2_1 --corner CORNER``. The
figures are given below.

.. list-table:: Sense wiring layout at tt and ss
   :header-rows: 1
   :widths: 24 20 20 12 14

   * - run
     - evaluation NED (pair)
     - precharge NED (pair)
     - precharge (fJ)
     - CLK to output (ps)
   * - plain, tt
     - 1.61 (2.05)
     - 4.59 (4.62)
     - 28.9
     - 217 to 260
   * - stacked, tt
     - 1.19 (1.71)
     - 5.05 (5.06)
     - 29.3
     - 249 to 263
   * - spares2, tt
     - 0.97 (1.29)
     - 2.01 (2.05)
     - 38.7
     - 229 to 287
   * - default, tt
     - 1.02 (1.42)
     - 2.09 (2.13)
     - 39.0
     - 267 to 288
   * - spares4, tt
     - 1.73 (2.12)
     - 1.20 (1.31)
     - 48.6
     - 278 to 306
   * - atr_sabl_xor2_1, tt
     - 0.72 (3.00)
     - 1.01 (1.06)
     - 32.0
     - 269 to 286
   * - spares2, ss
     - 1.01 (1.40)
     - 2.20 (2.28)
     - 30.4
     - 316 to 408
   * - default, ss
     - 1.26 (1.86)
     - 2.39 (2.45)
     - 30.6
     - 377 to 409
   * - spares4, ss
     - 1.94 (2.54)
     - 1.47 (1.69)
     - 37.6
     - 390 to 431
   * - atr_sabl_xor2_1, ss
     - 0.65 (3.52)
     - 0.68 (0.74)
     - 25.4
     - 383 to 419

The evaluation NED of every variant fell by 1.5 to 2.1 points at tt, and
that of spares2 and default fell below 1.3% at both corners, so their
precharge NED now decides. Their precharge energies spread much as before,
with the lowest energy after T2 and T4. Spares4 keeps the lowest precharge
NED, and its evaluation NED is now the larger of its two figures.

7.6 Choice of default
---------------------

Each variant is judged by the larger of its evaluation and precharge NED,
taken over tt and ss, and within 0.3 points of the lowest score the smaller
cell is taken. On the layout before the sense wiring change, the default
network scored 2.77% and spares2 2.88%, so spares2 became the default
(``spare_fingers`` 2, ``keep_mk`` 0). It needs 3.2 um2 less area than the
default network, and its CLK-to-output delay starts 38 ps earlier at tt and
61 ps earlier at ss.

The scores after the change are listed below. Spares4 now scores lowest,
1.94%, and spares2 follows at 2.20%, 0.27 points above it, so spares2 stays
the default as the smaller cell by 9.6 um2, with ``lane_reach`` retuned to
0.57. The margin to the 0.3 point limit is only 0.03 points. The default network
(2.39%) and plain and stacked (out at tt alone) are behind.

.. list-table:: Worst NED over tt and ss (%)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - variant
     - worst at tt
     - worst at ss
     - worst
     - area (um2)
   * - plain
     - 4.59
     - not run
     - at least 4.59
     - 30.37
   * - stacked
     - 5.05
     - not run
     - at least 5.05
     - 33.57
   * - spares2
     - 2.01
     - 2.20
     - 2.20
     - 36.76
   * - default
     - 2.09
     - 2.39
     - 2.39
     - 39.96
   * - spares4
     - 1.73
     - 1.94
     - 1.94
     - 46.35

The schematic cells/atr_sabl_and2_1/atr_sabl_and2_1.sch no longer holds MK,
MB_N has its source on F, and the layout script draws spares2 when no
caller sets the variables. The committed AND2 is 11.04 um wide (36.76 um2)
and the XOR2 10.08 um (33.57 um2), against 9.12 um for the first XOR2. Both
pass DRC, abutment, LVS, PEX, LEF and original in ``signoff run
signoff/atr.toml``.

7.7 First layout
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

7.8 Rebuilding the tables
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
``python3 -m atrail.coupling CELL`` prints the tables of section 7.3 from
build/extracted.

7.9 Input offset
----------------

The deck of section 7.1 lets its input rails fall 20 ps after CLK falls,
while a rail driven by an upstream SABL gate falls one precharge delay later
(design review, finding R7). ``make offset`` (``python3 -m atrail.offset``)
runs the same deck with the rise and fall offsets of the inputs set to one
value, from 0 to twice the gate's precharge delay in ten equal steps. The
precharge delay is the mean, over the 16 measured cycles, of the time from
CLK's half-swing fall to the half-swing fall of the output that rose, in a
run of the deck at its own offsets. Twice that delay is rounded to the whole
picosecond. The sweep fails when a rail arrives more than 10 ps from its
offset, and in this run every rail was within 3.3 ps.

The figures below come from ``python3 -m atrail.offset --corner tt --corner
ss -j 3 atr_sabl_and2_1``, run on 2026-12-20 on the AND2 of commit 1569a25,
before the B pads moved to row H (section 5.7). The
precharge delay was 337.5 ps at tt and 481.0 ps at ss. NSD and NED are in
percent, with the precharge pair NED in parentheses.

.. list-table:: NSD and NED of atr_sabl_and2_1 against the input offset (%)
   :header-rows: 1
   :widths: 10 10 15 20 10 15 20

   * - offset / delay
     - tt offset (ps)
     - tt evaluation NSD / NED
     - tt precharge NSD / NED (pair)
     - ss offset (ps)
     - ss evaluation NSD / NED
     - ss precharge NSD / NED (pair)
   * - 0.0
     - 0.0
     - 0.40 / 1.06
     - 0.85 / 2.23 (5.60)
     - 0.0
     - 0.40 / 0.98
     - 1.00 / 2.45 (5.72)
   * - 0.2
     - 67.5
     - 0.22 / 0.57
     - 0.99 / 2.33 (2.36)
     - 96.2
     - 0.20 / 0.50
     - 1.11 / 2.53 (2.56)
   * - 0.4
     - 135.0
     - 0.12 / 0.35
     - 1.03 / 2.38 (2.39)
     - 192.4
     - 0.13 / 0.36
     - 1.13 / 2.53 (2.54)
   * - 0.6
     - 202.5
     - 0.10 / 0.25
     - 1.02 / 2.32 (2.32)
     - 288.6
     - 0.10 / 0.26
     - 1.06 / 2.38 (2.38)
   * - 0.8
     - 270.0
     - 0.09 / 0.23
     - 1.03 / 2.36 (2.36)
     - 384.8
     - 0.09 / 0.23
     - 1.04 / 2.30 (2.30)
   * - 1.0
     - 337.5
     - 0.09 / 0.23
     - 0.88 / 2.06 (2.06)
     - 481.0
     - 0.09 / 0.23
     - 0.92 / 2.08 (2.08)
   * - 1.2
     - 405.0
     - 0.10 / 0.24
     - 0.83 / 1.98 (1.98)
     - 577.2
     - 0.10 / 0.23
     - 0.86 / 1.99 (1.99)
   * - 1.4
     - 472.5
     - 0.11 / 0.24
     - 0.81 / 1.96 (1.96)
     - 673.4
     - 0.11 / 0.24
     - 0.84 / 1.98 (1.98)
   * - 1.6
     - 540.0
     - 0.11 / 0.27
     - 0.80 / 1.96 (1.96)
     - 769.6
     - 0.12 / 0.26
     - 0.83 / 2.00 (2.00)
   * - 1.8
     - 607.5
     - 0.12 / 0.29
     - 0.80 / 1.97 (1.97)
     - 865.8
     - 0.13 / 0.28
     - 0.84 / 2.05 (2.05)
   * - 2.0
     - 675.0
     - 0.12 / 0.31
     - 0.79 / 1.97 (1.97)
     - 962.0
     - 0.13 / 0.29
     - 0.87 / 2.11 (2.11)

.. figure:: figures/offset_ned.png

   Evaluation and precharge NED of atr_sabl_and2_1 against the input offset,
   written by ``python3 -m atrail.offset --corner tt --corner ss -j 3
   atr_sabl_and2_1`` on 2026-12-20.

Inputs that fall with CLK raise the precharge NED, as R7 predicts, from
2.06% to 2.23% at tt and from 2.08% to 2.45% at ss against inputs that fall
one precharge delay later. Zero offset is not the worst case. Inputs that
fall while the output is still falling (0.2 to 0.8 delays) give up to 2.38%
at tt and 2.53% at ss. At zero offset the precharge pair NED rises to 5.6%
and 5.7%, because the partial recharge of the network depends on the
transition before. The mean precharge energy at tt rises from 34.3 fJ at
zero offset to 45.5 fJ at one delay, because inputs that are still high when
CLK falls let the network recharge through its tops. The evaluation NED
falls from 1.06% (tt) and 0.98% (ss) at zero offset to 0.23% from 0.8
delays on. The sweep moves both offsets together, so it does not separate
the effect of the rise from that of the fall.

The balance bench of section 5.6, whose inputs come from upstream SABL
buffers, gives lower figures than any point of the sweep (0.20% and 1.37% at
tt on the same layout, 0.15% and 1.29% on the layout with the B pads on row
H). Its rails rise about one CLK-to-output delay after CLK and have the
buffer's own slew, which no single offset of the sweep reproduces. The sweep
is therefore a study of the mechanism of R7, and the bench gives the
signed-off figures.

8. Block
========

8.1 Network
-----------

The block atr_sbox adds a 4-bit key to 4-bit data and passes the sum through
S4, the 4-bit S-box of SKINNY-64 ("The SKINNY Family of Block Ciphers and Its
Low-Latency Variant MANTIS", section 2.2). Its designers define S4 as four
rounds of x0 ^ NOR(x3, x2) on the bits (x3, x2, x1, x0), with the bits rotated
left after each of the first three rounds. Each NOR is an atr_sabl_and2_1 that
takes its two input pairs with the rails swapped, and each XOR is an
atr_sabl_xor2_1. Every signal X is a dual-rail pair carried on the nets X
(true) and X_n (false), and every SABL output is low in precharge, so the
gates cascade within one evaluation. The longest chain is five gates in
series (a key-addition XOR, then the NOR and XOR of round 0 and of round 2
or 3). The network is described in block/network.toml, from which ``make
network`` (``python3 -m atrail.block block/network.toml --out block``) writes
the structural netlist block/atr_sbox.v and the list of its 20 net pairs,
block/atr_sbox.pairs.

The ports of the block are listed below. Bit 0 is the least significant.

.. list-table:: Ports of atr_sbox
   :header-rows: 1
   :widths: 25 15 60

   * - port
     - direction
     - function
   * - CLK
     - input
     - precharge while low, evaluation while high
   * - d0 to d3, d0_n to d3_n
     - input
     - data, precharged dual-rail pairs
   * - k0 to k3, k0_n to k3_n
     - input
     - key, precharged dual-rail pairs
   * - y0 to y3, y0_n to y3_n
     - output
     - S4(d ^ k), precharged dual-rail pairs
   * - capture
     - output
     - !CLK, static
   * - tie_hi, tie_lo
     - output
     - 1 and 0, static

The gates of the network are listed below, with the signal each one drives.
A leading ! marks a pair taken with its rails swapped.

.. list-table:: Gates of atr_sbox
   :header-rows: 1
   :widths: 22 22 56

   * - instance
     - cell
     - function
   * - add0 to add3
     - atr_sabl_xor2_1
     - xi = di ^ ki
   * - round0_nor, round0_xor
     - atr_sabl_and2_1, atr_sabl_xor2_1
     - t0 = !x3 & !x2, y3 = x0 ^ t0
   * - round1_nor, round1_xor
     - atr_sabl_and2_1, atr_sabl_xor2_1
     - t1 = !x2 & !x1, y2 = x3 ^ t1
   * - round2_nor, round2_xor
     - atr_sabl_and2_1, atr_sabl_xor2_1
     - t2 = !x1 & !y3, y1 = x2 ^ t2
   * - round3_nor, round3_xor
     - atr_sabl_and2_1, atr_sabl_xor2_1
     - t3 = !y3 & !y2, y0 = x1 ^ t3
   * - capture_driver
     - atr_inv_1
     - capture = !CLK
   * - tie
     - atr_conb_1
     - tie_hi = 1, tie_lo = 0

The block contains eight atr_sabl_xor2_1, four atr_sabl_and2_1, one atr_inv_1
and one atr_conb_1, and the two static cells are kept off every rail pair.
capture rises as CLK falls, to clock a static register that takes the
outputs. The outputs hold until one precharge delay after CLK falls, so that
register's hold time must fit inside the precharge delay less the inverter's
delay. The tie cell gives the next stage its constants, to avoid wiring a
gate input straight to a supply rail. tests/test_block.py evaluates the
written netlist for all 256 data and key values against the published S4
table. It checks that exactly one rail of every pair rises in evaluation and
that every rail is low in precharge, and runs the same vectors through the
cell models in Icarus Verilog.

8.2 Routed block
----------------

The block atr_sbox is placed and routed by OpenROAD-flow-scripts on the
platform atr130. ``make block`` assembles the platform under build/ with
``python3 -m atrail.platform``, from the sky130hs technology LEF with the site
atr_core and the nwell and pwell layers added, the cell views of this library
and the templates in tech/atr130. No platform or kit file is committed. The
structural netlist is routed as written. Every signal net is marked
dont_touch, and the flow's tie-fanout, timing-repair, port-buffer and
post-route repair steps are switched off, so no rail of a dual-rail pair is
buffered, resized or swapped. Only taps (atr_tap_1, which also close each
row, at most 25.92 um apart), fillers (atr_fill_1) and the precharge clock
tree (atr_clkbuf_4) are added. Antennas are not repaired, because the library
has no diode cell, and the sign-off does not check them.

Two checks of the project follow the flow in ``make block``. ``python3 -m
atrail.kept`` fails when the routed netlist differs from the written one other
than by taps, fillers and the clock tree. ``python3 -m atrail.routed`` reads
the routed netlist and the list of net pairs, and requires that the two rails
of every pair come from the Y and Y_N pins of one instance (or from two input
ports), that every load pin of one rail has the other rail on its partner pin
of the same instance (A and A_N, or swapped), that no rail meets a supply pin,
and that every net on a paired pin is in the list. It fails on a missing net
or partner, a net named twice and an unreadable netlist or list.

The figures below come from ``make block`` on 2026-12-20 on four cores, on a
core of 33.6 by 33.3 um.

.. list-table:: Routed block atr_sbox
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - cells
     - 8 atr_sabl_xor2_1, 4 atr_sabl_and2_1, 1 atr_inv_1, 1 atr_conb_1, 3
       atr_clkbuf_4, 32 atr_tap_1, 382 atr_fill_1
   * - cell area and utilisation
     - 508 um2, 45% of the core
   * - routed wirelength
     - 757 um, 200 vias
   * - detailed-route violations
     - 0
   * - pair check
     - all 20 pairs pass
   * - flow wall time (stage block)
     - 105 s
   * - signoff routed check
     - passed: every row cell as now drawn, LVS and DRC clean

OpenSTA, run on the ff form of the SABL gates (section 8.5), reports a worst
hold slack of -0.113 ns (27 endpoints) and a worst setup slack of +3.05 ns at
tt at the 8 ns clock of block/constraint.sdc. The hold figures time each SABL gate as a
register, which the cascade inside one evaluation is not (design review R2),
and hold repair is switched off because its buffers would land on one rail.
The cascade timing of the block is given in section 8.4.

8.3 Precharge check
-------------------

``make precharge`` (``python3 -m atrail.precharge build/block/6_final.v
block/atr_sbox.pairs --out build/precharge``) simulates the routed netlist
with the cell models of verilog/ in Icarus Verilog and judges the trace. The
testbench applies the 256 data and key values in a fixed order, one a cycle,
vector v carrying data v mod 16 and key v / 16. The clock period is 8 ns with
equal halves, the period of block/constraint.sdc, against model delays of at
most 0.383 ns a gate and 0.145 ns a clock buffer. Every input rail is low
while CLK is low. The rail of the vector's value rises 0.25 ns after CLK rises
and falls 0.40 ns after CLK falls, close to the 0.237 and 0.383 ns of an
atr_sabl_and2_1 model upstream. A closing precharge phase follows the last
vector.

Each pair of the pair list is judged just before each clock edge. A
precharged pair must be (0, 0) at the end of every precharge phase and have
exactly one rail high at the end of every evaluation phase. A static pair,
marked in the pair list as TRUE FALSE static CELL, is judged from the first
falling edge of CLK on. It must be neither x nor z at a phase end, and it
fails on any window off (0, 1) and (1, 0) that lasts longer than the largest
cell_rise or cell_fall entry of CELL in the typical Liberty, from which the
models are written. The check also fails on x or z at a judged time, on a net
of a pair that is missing from the trace or lacks its partner, on an
unreadable or garbled trace, and on a trace with fewer whole cycles than the
vectors need. ``python3 -m atrail.precharge --vcd FILE PAIRS --cycles N``
judges an existing trace in the same way.

The figures below come from ``make precharge`` on the routed block of
section 8.2, on 2026-12-20.

.. list-table:: Precharge check of the routed block atr_sbox
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - pairs
     - 20, all precharged (no static pair yet)
   * - cycles
     - 256 whole cycles for 256 vectors
   * - failures
     - 0
   * - latest rail change after CLK rises
     - 0.469 ns on t0, which is two atr_clkbuf_4 rises of 0.116 ns and the
       CLK-to-Y rise of atr_sabl_and2_1 (0.237 ns)
   * - latest rail change after CLK falls
     - 0.673 ns on t0_n, which is two atr_clkbuf_4 falls of 0.145 ns and the
       CLK-to-Y_N fall of atr_sabl_and2_1 (0.383 ns)
   * - wall time
     - 0.6 s

The models have no path from the data rails, so in Icarus a cascaded rail
switches with its inputs and the latest changes above are set by the clock
tree. The timing of the gate chain is the cascade bench's. Icarus applies none
of the models' $setup, $hold and $width checks, and a change between two
phase ends is not judged, so a glitch that settles before the end of its
phase passes. The planted fault precharge_y_n_high, an XOR2 model whose Y_N
stays high while CLK is low, fails 8 pairs at all 257 precharge ends, and
signoff's faults group runs it.

8.4 Cascade timing
------------------

The SABL gates of atr_sbox cascade inside one evaluation phase, so the
evaluation half of the clock must hold the longest chain of gates, which
OpenSTA cannot time (design review R2). The cascade bench (``python3 -m
atrail.cascade``, ``make cascade`` and the sign-off bench cascade) simulates
that chain on the extracted cells at tt and ss.

Six chains of the network have five gates. Of equal chains the bench takes
the one whose gates drive the most load over both rails (routed wire, the
Liberty capacitance of the load pins and the 5 fF port load), and then the
first by instance names. This is add2, round0_nor, round0_xor, round3_nor and
round3_xor.

The deck holds the chain, every other gate on the nets that it drives and the
three atr_clkbuf_4 of the routed clock tree. Each net driven in the deck and
each clock net carries its routed RC from the block's SPEF. Coupling between
two nets of the deck is kept, and coupling to any other net goes to ground. A
pin of a gate outside the deck is its Liberty input capacitance. Side inputs
and the first gate's data are held valid from the precharge on, so each gate
waits for the chain alone. Note that round0_nor also waits for x3 from add3 in
the block, which carries less load than add2 and so arrives earlier. The clock
port rises in 50 ps, and each run starts from the precharged operating point.

The network is evaluated for all 256 data and key values. A vector carries the
chain when each gate's rising rail stays low with the gate ahead of it held at
the spacer. round0_nor takes x2 on its B pair and so waits for it whatever x3
is, and round3_nor takes y3 on its A pair and waits for it only when y2 is 0.
The 16 vectors with y2 = 0 and distinct held rails are all simulated, and the
latest gives the chain delay, from CLK at half swing at add2 to the last
output at half swing. The vectors lie within 4.0% of each other at tt and
3.5% at ss.

The evaluation half that the block needs is the chain delay plus the setup of
the capturing cell and the clock skew. The flip-flop is not built yet, so the
greatest setup of an atr_sabl_and2_1 input stands in, and a negative setup
counts as zero. The skew is the larger spread of the rise and fall arrivals
at the twelve SABL CLK pins, from OpenSTA on the routed database with the SPEF.
The simulated CLK latency and slew at add2 must lie within 25% of OpenSTA's.
The precharge half is the longer of the largest CLK min_pulse_width_low of the
SABL cells and the slowest simulated clear (CLK falling to the output below
10% of VDD), plus the skew.

The estimate adds the first gate's CLK-to-output delay from the Liberty and
the data-to-output delays of the other four gates from the data-to-output
report, each at the load of its rising rail and at the transition of the gate
ahead, read as OpenSTA reads a table. Two rows of the specification hold the
needed evaluation half within the 4000 ps half of the 8 ns clock and the
estimate within 10% of the simulation, at both corners.

The table below gives the figures of ``make cascade`` on 2026-12-21, on the
block routed with the B pads on row H, in ps.

.. list-table:: Cascade timing of atr_sbox (make cascade, 2026-12-21)
   :header-rows: 1
   :widths: 9 12 10 8 14 12 12 14

   * - corner
     - chain delay
     - setup
     - skew
     - evaluation needed
     - estimate
     - difference
     - precharge needed
   * - tt
     - 1213.2
     - 8.5
     - 14.4
     - 1236.2
     - 1206.1
     - -0.59%
     - 545.1
   * - ss
     - 1917.3
     - -2.9 (0)
     - 18.3
     - 1935.5
     - 1915.1
     - -0.11%
     - 740.7

Both corners fit the 4000 ps evaluation half of the 8 ns clock. These halves
count the chain from inputs that are valid when CLK rises, which precharged
input pairs are not, because their rails rise one CLK-to-output delay after
CLK. They also leave out the lead of the capture pin over the gates' clock,
because capture is the inverted CLK port, ahead of the clock tree, and so
rises about one clock-tree latency before the gates' clock falls. Twice the
longer half, which the bench prints as shortest_period_ps, is therefore not
a usable clock period, and the block is specified at the 8 ns clock only.

Single stages of the estimate differ by up to 7% from the simulation (the CLK
arc of add2 reads 28 ps high at ss, and round0_xor at 16.4 fF reads 16 ps
low), and the errors largely cancel over the chain.

8.5 Static timing
-----------------

``make sta`` runs OpenSTA (in OpenROAD, block/sta.tcl) on the routed block
at tt and ss with the library's Liberty, the flow's final constraints and the
parasitics that the flow extracted from the routed wires (with the platform's
typical RC rules at both corners), and with the clock tree's propagated
latencies. It writes build/block/sta.CORNER.rpt, and fails when OpenSTA
fails or a CLK pulse width is missed. OpenSTA times each SABL stage as a
register and so does not give the cascade's evaluation width, which the
cascade bench of section 8.4 gives. Its hold figures between SABL stages are
therefore reported and not judged (design review R2).

The figures of the run of 2026-12-20 at the 8 ns clock of
block/constraint.sdc are listed below, in ns.

.. list-table:: OpenSTA on the routed block (ns)
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - tt
     - ss
   * - clock latency at the SABL CLK pins
     - 0.196 to 0.211
     - 0.284 to 0.303
   * - worst setup slack (ports)
     - 3.050
     - 3.035
   * - worst hold slack between SABL stages
     - -0.113 (27 endpoints)
     - -0.102 (15 endpoints)
   * - CLK low pulse width, required and actual
     - 0.531 and 3.950
     - 0.711 and 3.937

Every setup path ends at an output port, with the ports' budget of 10% of
the period. The hold violations are the ff form's view of a cascade, in which
a SABL gate's output rises one CLK-to-output delay after CLK while the next
gate's hold from the spacer runs to about 0.2 ns. In the block the next gate
evaluates that rising input in the same phase, as it must. The minimum period
that OpenSTA prints has no meaning for a cascade for the same reason.
