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

This release holds the template and the row cells atr_tap_1, atr_inv_1 and
atr_conb_1. The SABL, DCVS and sequential cells, the routed block and the
balance benches are listed in the pending list of the sign-off configuration
until they are built.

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
     - vertical, at site centres; every signal pin covers an mcon on one
       li1 track and one met1 track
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
table's input transition. Every NLDM table has the indices below.

.. list-table:: Table indices
   :header-rows: 1
   :widths: 30 70

   * - index
     - values
   * - input transition (ns)
     - 0.01, 0.04, 0.12, 0.4, 1.5
   * - output load (pF)
     - 0.0005, 0.0016, 0.005, 0.016, 0.05

The internal energy of a rising output is the supply energy over the edge less
leakage and the load's C VDD^2, and that of a falling output is the supply
energy less leakage. The falling output of atr_inv_1 has a small negative
internal energy at some points, because the rising input couples charge back
into VPWR. Leakage is simulated in every input state. atr_conb_1 has no device
across the rails, so its leakage lies below what ngspice resolves, and its
Liberty carries a bound of 1 fW instead of the reading.

The Verilog models take their specify delays from the typical Liberty, at the
middle entry of each table (0.12 ns, 0.005 pF).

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
   * - atr_tap_1
     - 1.598
     - tapvpwrvgnd_1
     - 1.60
     - 1.00

5.2 Timing, energy and leakage
------------------------------

The figures below are read from the committed Liberty files, which `make` wrote
on 2026-12-20, at the middle table entry (0.12 ns input transition, 0.005 pF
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
     - 74.6
     - 55.5
     - 2.84
     - 2.505
     - 0.252
   * - ss
     - 94.5
     - 64.4
     - 2.39
     - 2.464
     - 1.415

5.3 Fan-out of four against the kit's inverter
----------------------------------------------

The fan-out-of-four bench (`make compare`, atrail.fo4) drives the inverter under
test from a stage of its own kind that also drives three copies, loads it with
four copies that each drive four more, and integrates the current of its own
supply over one cycle. Both cells are the netlists that `signoff extract` writes,
so both carry their layout's capacitance. The table gives the run of 2026-12-20.

.. list-table:: Fan-out-of-four bench (make compare)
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
     - 71.1
     - 53.2
     - 62.2
     - 19.57
   * - tt
     - sky130_fd_sc_hd__inv_1
     - 93.7
     - 53.1
     - 73.4
     - 19.12
   * - ss
     - atr_inv_1
     - 93.7
     - 80.2
     - 86.9
     - 15.42
   * - ss
     - sky130_fd_sc_hd__inv_1
     - 131.6
     - 81.9
     - 106.7
     - 14.98

The kit's inverter has the same device widths, but its pull-up is a high-Vt
pfet_01v8_hvt, so its output rises about 24% slower at tt and its leakage with A
high is 50 times lower (0.0105 nW against 0.504 nW in the Liberty). Atrail uses
pfet_01v8 throughout, as the specification requires. The bench's energy and
delays agree with the Liberty at the same slews and load within 1% and 5%
(tests/test_fo4.py).

6. Sign-off and run times
=========================

The library is signed off by `signoff run signoff/atr.toml`, which CI runs whole
after rebuilding every view. The run of 2026-12-20 on a clean clone ended SIGNOFF
OPEN: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec,
rebuilt and faults passed for the three cells, and the routed check is open
because no block is routed yet. The tap has no logic, so its stated bench
(benches/tap.sp) stands in for the logic and arcs checks. It holds the current
between the rails, with the wells biased, below 1 nA at tt and ss. The extracted
netlist of the tap contains no device, so the bench shows that no path joins the
rails. Its ties to the wells are judged by the routed check, once a block
exists.

The stage times below were printed by `make check` in two runs of 2026-12-20 on
this machine: CI on a clean clone with an empty HOME on eight cores, and the
same clone run again under `taskset -c 0,1`, which gives the flow two cores. The
budgets are those of the plan for two cores.

.. list-table:: Stage times of make check (s)
   :header-rows: 1
   :widths: 28 18 18 36

   * - stage
     - 8 cores
     - 2 cores
     - budget (2 cores)
   * - install (.ci/run)
     - 11
     - not run
     - 180
   * - netlist, layout, extract (3 cells)
     - 3.1
     - 3.6
     - 120 (11 cells)
   * - characterise (tt, ss)
     - 1.6
     - 1.6
     - 600
   * - verilog
     - 0.1
     - 0.1
     - (in characterise)
   * - pytest
     - 56.5
     - 142.4
     - 120
   * - signoff run, with faults
     - 34.6
     - 50.5
     - 1200, now replaced by the measured 50.5
   * - whole CI run
     - 109
     - not run
     - 3600

pytest exceeds its two-core line by 22 s. Most of it is the comparison of 30
Monte Carlo runs of the whole kit library against the trimmed include, at about
5 s of model loading a run.
