# Atrail

Atrail is a library of power-balanced dual-rail standard cells for the SKY130
process (sky130A), for hardware-security teams who build masked-key datapaths.
Its central cells are sense-amplifier-based logic (SABL) gates, whose energy per
cycle should not depend on the data, and the static and dual-rail cells that a
block needs around them. Every cell is drawn in Magic on its own 3.33 um row
template from an xschem schematic, extracted by the sign-off tool, and
characterised by the project's own ngspice runs on that extracted netlist.

This release holds the row template, the row cells with the precharge clock
driver and the filler, the two SABL gates and the balance bench that bounds
their NED.

The cells of this release are listed below.

| cell         | kind   | function                              | size (um)   |
|--------------|--------|---------------------------------------|-------------|
| atr_inv_1    | static | Y = !A                                | 0.96 x 3.33 |
| atr_clkbuf_4 | static | X = A, balanced rise and fall, drives the precharge clock | 3.36 x 3.33 |
| atr_conb_1   | tie    | HI = 1, LO = 0                        | 1.44 x 3.33 |
| atr_tap_1    | tap    | ties nwell to VPWR, substrate to VGND | 0.48 x 3.33 |
| atr_fill_1   | fill   | rails and wells only, no device       | 0.48 x 3.33 |
| atr_sabl_and2_1 | sabl | Y = A & B, Y_N = !(A & B) in evaluation, both low in precharge | 11.04 x 3.33 |
| atr_sabl_xor2_1 | sabl | Y = A ^ B, Y_N = !(A ^ B) in evaluation, both low in precharge | 10.08 x 3.33 |

The datasheet (doc/datasheet.rst) gives the template, the pins and the measured
figures. The cells that are not built yet, and every figure that is not met yet,
are listed in signoff/pending.

## Set-up on a fresh machine

The machine needs the SKY130 PDK under `PDK_ROOT` and the tools xschem, Magic,
netgen, KLayout, ngspice 45, Icarus Verilog, OpenSTA and Yosys on PATH, as well
as the sign-off command `signoff`. Python 3.11 runs the flow, with numpy, scipy,
matplotlib and pytest (`.ci/run` installs them with pip). No named package was
replaced by another one.

    make          # refresh the template, rebuild every cell, extract, characterise, write the views
    make between  # read every Liberty table between grid points against ngspice
    make summary  # area, delay, energy and leakage of each cell; SABL gates at a fan-out of four
    make compare  # atr_inv_1 at a fan-out of four and atr_clkbuf_4 into sixteen atr_inv_1, against the kit's cells
    make balance  # balance bench of the SABL gates: T1 to T4 and the energy matrix, CSV in build/balance
    make pairs    # extracted capacitance of every declared net pair of the SABL gates
    make offset   # NED of the AND2 against the delay from CLK to its input edges
    python3 -m atrail.ned CELL --corner tt   # nominal NED of a SABL gate on its extracted netlist
    make network  # netlist and net pairs of the S-box block
    python3 -m atrail.routed NETLIST PAIRS   # driver and loads of every rail pair of a routed netlist
    make platform # the ORFS platform atr130, assembled in build/atr130
    make block    # place and route block/atr_sbox.v into build/block (6_final.odb, .gds, .v)
    make precharge  # every rail pair of the routed block through all 256 vectors in Icarus
    python3 -m atrail.precharge --vcd FILE PAIRS --cycles N  # the same check on an existing trace
    make cascade  # longest SABL chain of the routed block, simulated at tt and ss, in build/cascade
    make check    # the test command: rebuild into build/, run the tests and the sign-off

`make block` runs OpenROAD-flow-scripts (`FLOW_HOME`) on `BLOCK_CORES` cores
(default the core count) with the platform atr130, which `python3 -m atrail.platform`
assembles from the kit's sky130hs technology LEF, the cell views and the
templates in tech/atr130. The structural netlist is placed and routed as
written, and `python3 -m atrail.kept` fails the target when the routed netlist
differs from it other than by taps, fillers and the clock tree.

`make precharge` runs `python3 -m atrail.precharge` on the routed netlist
build/block/6_final.v and fails when that file is missing. It writes an Icarus
testbench that applies the 256 data and key vectors with the cell models of
verilog/, and judges every pair of block/atr_sbox.pairs at the end of each
phase. The testbench, the trace and the report (precharge.txt) are left in
build/precharge.

`make` writes the committed views (lef/, lib/, verilog/) and the template's
Magic procedures (tech/template.tcl) from the build. `make check` writes only
under build/, so the sign-off can hold the committed files equal to the rebuilt
ones. `make -j` is not needed, because the characteriser
runs its own pool (`JOBS`, by default the core count).

## Sign-off

The library is signed off by `signoff run signoff/atr.toml`, the sign-off
command installed on the machine, which `make check` and CI run whole. Its last
line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending), and no release
is cut while that list holds a row.

## Layout of the repository

The folders follow the flow.

| folder          | holds                                                       |
|-----------------|-------------------------------------------------------------|
| cells/CELL/     | schematic and symbol (xschem), layout script (Magic Tcl), pins |
| tech/           | Magic procedures of the template, generated from atrail/template.py, the SABL frame (sabl.tcl) and the ORFS platform templates (atr130/) |
| block/          | ORFS configuration and constraints of the block atr_sbox     |
| atrail/         | the Python package that drives the flow and characterises   |
| lef/ lib/ verilog/ | committed views, generated by `make`, with the SABL data-to-output delays beside the Liberty |
| signoff/        | sign-off configuration, limits and the pending list         |
| benches/        | balance bench decks, generated by `python3 -m atrail.balance decks` |
| block/          | network description of the S-box block, with its netlist and net pairs generated by `python3 -m atrail.block` |
| doc/            | datasheet, design review and the figures they show          |
| tests/          | pytest tests, with inputs in tests/cases and planted faults in tests/faults |
