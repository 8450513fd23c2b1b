# ---------------------------------------------------------------------------
# Makefile -- build, characterise and sign off the Atrail library
# ---------------------------------------------------------------------------
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
CELLS   := $(shell $(PYTHON) -m atrail.flow cells)
CORNERS := tt ss
TYPICAL := build/lib/atr__tt_025C_1v80.lib
STAGE   := $(PYTHON) -m atrail.stage

.PHONY: all build template tech netlist layout extract lib verilog benches balance pairs offset \
        network between views summary compare platform block sta precharge cascade test \
        signoff pending check clean

# main job: refresh the template, rebuild, write the committed views, print the summary
all: template build views summary compare

build: tech netlist layout extract lib verilog benches

# committed procedures, refreshed by make alone
template:
	$(PYTHON) -m atrail.template tech/template.tcl

# The check builds its own copy, which [[rebuilt]] holds equal to the committed
# one, so make check never rewrites a tracked file.
tech:
	$(PYTHON) -m atrail.template build/tech/template.tcl

netlist:
	$(STAGE) netlist $(PYTHON) -m atrail.flow netlist $(CELLS)

layout:
	$(STAGE) layout $(PYTHON) -m atrail.flow layout $(CELLS)

extract: netlist layout
	$(STAGE) extract signoff extract signoff/atr.toml $(CELLS)

lib: extract
	$(STAGE) characterise $(PYTHON) -m atrail.characterise -j $(JOBS) \
	    $(addprefix --corner ,$(CORNERS)) --out build/lib $(CELLS)

verilog: lib
	$(STAGE) verilog $(PYTHON) -m atrail.verilog --lib $(TYPICAL) --out build/verilog $(CELLS)

# balance bench decks, written from the cells and their extracted ports
benches: extract
	$(PYTHON) -m atrail.balance decks --out build/benches

# T1 to T4 and the energy matrix of every SABL gate, as CSV under build/balance
balance:
	$(STAGE) balance $(PYTHON) -m atrail.balance run -j $(JOBS) \
	    $(addprefix --corner ,$(CORNERS))

# extracted capacitance of every declared net pair of the SABL gates
SABL := $(shell $(PYTHON) -m atrail.flow cells --kind sabl)

pairs:
	$(STAGE) pairs $(PYTHON) -m atrail.pairs $(SABL)

# NED of the AND2 against its input offset, to build/offset and doc/figures
offset:
	$(PYTHON) -m atrail.offset -j $(JOBS) $(addprefix --corner ,$(CORNERS)) atr_sabl_and2_1

# netlist and net pairs of the S-box block, from its network description
network:
	$(PYTHON) -m atrail.block block/network.toml --out block

# each table read between grid points against ngspice
between:
	$(STAGE) between $(PYTHON) -m atrail.between -j $(JOBS) \
	    $(addprefix --corner ,$(CORNERS)) $(CELLS)

views:
	mkdir -p lef lib verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp build/lib/atr__*.lib build/lib/atr__*.data_to_output.txt lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/
	cp build/benches/balance*.sp benches/

summary:
	$(PYTHON) -m atrail.summary --lib lib/atr__tt_025C_1v80.lib \
	    --data lib/atr__tt_025C_1v80.data_to_output.txt $(CELLS)

# atr_inv_1 against the kit's inverter at a fan-out of four, and the clock
# driver against the kit's clock buffer into sixteen atr_inv_1
KIT_INVERTER := sky130_fd_sc_hd__inv_1
KIT_CLKBUF   := sky130_fd_sc_hd__clkbuf_4

compare: extract
	signoff extract signoff/atr.toml $(KIT_INVERTER) $(KIT_CLKBUF)
	$(PYTHON) -m atrail.fo4 --corner tt atr_inv_1 $(KIT_INVERTER)
	$(PYTHON) -m atrail.fo4 --corner ss atr_inv_1 $(KIT_INVERTER)
	$(PYTHON) -m atrail.drive --corner tt atr_clkbuf_4 $(KIT_CLKBUF)
	$(PYTHON) -m atrail.drive --corner ss atr_clkbuf_4 $(KIT_CLKBUF)

# ORFS platform atr130, assembled under build/ from the kit and the views
platform:
	$(PYTHON) -m atrail.platform --out build/atr130

# the routed block, with 6_final.odb, .gds and .v linked into build/block
BLOCK_NETLIST ?= block/atr_sbox.v
BLOCK_CORES   ?= $(JOBS)
BLOCK_RESULTS := build/block/results/atr130/atr_sbox/base

# Yosys only reads and writes the netlist back, without synthesis, because
# OpenSTA's Verilog reader takes no "input wire" declarations.
block: platform
	rm -rf build/block
	mkdir -p build/block
	yosys -q -p "read_liberty -lib build/atr130/lib/atr__tt_025C_1v80.lib; \
	    read_verilog $(BLOCK_NETLIST); hierarchy -check -top atr_sbox; \
	    write_verilog -noattr -noexpr -nohex -nodec build/block/atr_sbox.v"
	$(STAGE) block $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(BLOCK_CORES)
	for view in odb gds v; do \
	    test -f $(BLOCK_RESULTS)/6_final.$$view || exit 1; \
	    ln -sf results/atr130/atr_sbox/base/6_final.$$view build/block/6_final.$$view; \
	done
	$(PYTHON) -m atrail.kept build/block/atr_sbox.v build/block/6_final.v --clock CLK
	$(STAGE) routed-pairs $(PYTHON) -m atrail.routed build/block/6_final.v block/atr_sbox.pairs \
	    --top atr_sbox

# OpenSTA on the routed block at each corner, with the routed parasitics.
# The CLK pulse widths must be met; the holds between SABL stages are reported
# and not judged, because OpenSTA times each gate as a register.
STA_LIBS := tt:atr__tt_025C_1v80 ss:atr__ss_100C_1v60

sta:
	for pair in $(STA_LIBS); do \
	    corner=$${pair%%:*}; lib=$${pair#*:}; report=build/block/sta.$$corner.rpt; \
	    BLOCK_ODB=build/block/6_final.odb BLOCK_LIBERTY=lib/$$lib.lib BLOCK_CORNER=$$lib \
	    BLOCK_SDC=$(BLOCK_RESULTS)/6_final.sdc BLOCK_SPEF=$(BLOCK_RESULTS)/6_final.spef \
	    openroad -exit -no_init -no_splash block/sta.tcl > $$report 2>&1 || exit 1; \
	    grep -qE '/CLK \((low|high)\) .*\(MET\)' $$report || exit 1; \
	    ! grep -E '/CLK \((low|high)\) .*VIOLATED' $$report || exit 1; \
	    grep -E '^(corner|worst slack|hold violations|setup violations)' $$report; \
	done

# every rail pair of the routed block at the spacer after each precharge and
# complementary after each evaluation, through the cell models in Icarus
ROUTED := build/block/6_final.v

precharge:
	$(STAGE) precharge $(PYTHON) -m atrail.precharge $(ROUTED) block/atr_sbox.pairs \
	    --out build/precharge

# longest SABL chain of the routed block at each corner, reports in build/cascade
cascade:
	for corner in $(CORNERS); do \
	    $(PYTHON) -m atrail.cascade --corner $$corner -j $(JOBS) || exit 1; \
	done

# test command: rebuild into build/, run the tests and the sign-off
check:
	rm -f build/stages.txt
	$(MAKE) build
	$(MAKE) pairs
	$(MAKE) between
	$(MAKE) balance
	$(MAKE) block
	$(STAGE) sta $(MAKE) sta
	$(MAKE) precharge
	$(MAKE) test
	$(MAKE) signoff
	$(MAKE) pending
	@echo "stage times (build/stages.txt):"
	@cat build/stages.txt

test:
	$(STAGE) pytest $(PYTHON) -m pytest -q tests

signoff:
	$(STAGE) signoff signoff run signoff/atr.toml

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

clean:
	rm -rf build
