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
