# rerow: draw the re8 source cells, retarget them to re12, characterise them and write every view
PYTHON ?= .venv/bin/python
CELLS ?= inv_1 tap clkbuf_8 fa_1
# study layouts: built and checked with the library, but never among its cells or committed views
VARIANTS ?= fa_1_ciouter
BUILD := build

RE8_GDS := $(CELLS:%=$(BUILD)/re8/gds/re8_%.gds)
RE12_GDS := $(CELLS:%=$(BUILD)/re12/gds/re12_%.gds)
RE8_LEF := $(CELLS:%=$(BUILD)/re8/lef/re8_%.lef)
RE12_LEF := $(CELLS:%=$(BUILD)/re12/lef/re12_%.lef) $(BUILD)/re12/lef/re12site.lef
TOPOLOGY := $(CELLS:%=$(BUILD)/re12/topology/re12_%.ok) $(VARIANTS:%=$(BUILD)/re12/topology/re12_%.ok)
VARIANT_VIEWS := $(VARIANTS:%=$(BUILD)/re8/gds/re8_%.gds) $(VARIANTS:%=$(BUILD)/re8/lef/re8_%.lef) \
                 $(VARIANTS:%=$(BUILD)/re12/gds/re12_%.gds) $(VARIANTS:%=$(BUILD)/variants/lef/re12_%.lef)
VARIANT_NETLISTS := $(VARIANTS:%=$(BUILD)/extracted/re12_%.spice)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/re12_%.spice)
LIBERTY := $(BUILD)/re12/lib/re12__tt_025C_1v80.lib $(BUILD)/re12/lib/re12__ss_100C_1v60.lib
CHARACTERISER := $(wildcard rerow/characterise/*.py rerow/spice/*.py) rerow/lef.py

# the views below are read off the committed Liberty, so a rebuild gives the same bytes as long as
# lib/ is unchanged; the Liberty itself is held to a fresh characterisation by signoff's rebuilt check
LIBERTY_DIR ?= lib
LIBERTY_TT := $(LIBERTY_DIR)/re12__tt_025C_1v80.lib
LIBERTY_SS := $(LIBERTY_DIR)/re12__ss_100C_1v60.lib
RE12_VERILOG := $(CELLS:%=$(BUILD)/re12/verilog/re12_%.v)
DATASHEETS := $(CELLS:%=$(BUILD)/re12/doc/re12_%.md)

.PHONY: all library layouts block draw retarget topology rules lef variants variant-netlists verilog datasheets views extract liberty liberty-crosscheck exhaustive test check clean

all: library

# every view a block needs, at both corners
library: layouts liberty verilog datasheets
layouts: draw retarget lef variants

draw: $(RE8_GDS)
retarget: $(RE12_GDS)
topology: $(TOPOLOGY)
lef: $(RE8_LEF) $(RE12_LEF)
variants: $(VARIANT_VIEWS)

$(BUILD)/re8/gds/re8_%.gds: cells/src/%.py rerow/*.py templates/re8.toml
	$(PYTHON) -m rerow.draw $* -o $@

$(BUILD)/re12/gds/re12_%.gds: $(BUILD)/re8/gds/re8_%.gds rerow/*.py rerow/retarget/*.py templates/re8.toml templates/re12.toml
	$(PYTHON) -m rerow.retarget $< -o $@

$(BUILD)/re12/topology/re12_%.ok: $(BUILD)/re8/gds/re8_%.gds $(BUILD)/re12/gds/re12_%.gds cells/src/%.py rerow/*.py rerow/checks/topology.py rerow/retarget/replace.py
	$(PYTHON) -m rerow.checks.topology $(wordlist 1,2,$^) -o $@ $$(grep -qs '^intent = ' cells/src/$*.py && echo --intent cells/src/$*.py)

# licon.9 (poly licon to psdm) on every cell, which neither signoff deck checks, and the body
# labels that resistance extraction needs
rules: $(RE8_GDS) $(RE12_GDS)
	$(PYTHON) -m rerow.checks.licon9 $^
	$(PYTHON) -m rerow.checks.body $^

$(BUILD)/re8/lef/re8_%.lef: $(BUILD)/re8/gds/re8_%.gds rerow/*.py templates/re8.toml
	$(PYTHON) -m rerow.lef --template re8 $< -o $@

$(BUILD)/re12/lef/re12_%.lef: $(BUILD)/re12/gds/re12_%.gds rerow/*.py templates/re12.toml
	$(PYTHON) -m rerow.lef $< -o $@

$(BUILD)/variants/lef/re12_%.lef: $(BUILD)/re12/gds/re12_%.gds rerow/*.py templates/re12.toml
	$(PYTHON) -m rerow.lef $< -o $@

$(BUILD)/re12/lef/re12site.lef: rerow/*.py templates/re12.toml
	$(PYTHON) -m rerow.lef --site -o $@

# A block through ORFS's own make, from its structural netlist to the final ODB, GDS, netlist and
# SPEF: `make block` routes the central block add4, `make block-add32` the dense block. The flow
# reads the layouts of build/re12/gds and starts afresh under build/blocks/BLOCK, so no result of
# an earlier run is left to be read after a failed one.
BLOCK_CORES ?= $(shell nproc)

block: block-add4

block-%: $(RE12_GDS)
	@test -f blocks/$*/config.mk || { echo "block-$*: blocks/$* has no config.mk" >&2; exit 2; }
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "block-$*: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 2; }
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/sky130A" || { echo "block-$*: PDK_ROOT does not hold sky130A" >&2; exit 2; }
	rm -rf $(CURDIR)/$(BUILD)/blocks/$*
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/blocks/$*/config.mk PLATFORM_DIR=$(CURDIR)/platform/re12 \
		WORK_HOME=$(CURDIR)/$(BUILD)/blocks/$* NUM_CORES=$(BLOCK_CORES) finish

verilog: $(RE12_VERILOG)
datasheets: $(DATASHEETS)

$(BUILD)/re12/verilog/re12_%.v: cells/re12/re12_%.v $(LIBERTY_TT) rerow/views/verilog.py rerow/views/liberty.py
	$(PYTHON) -m rerow.views.verilog $< $(LIBERTY_TT) -o $@

# the picture is written beside the page, or under unstable/ when two renders differ
$(BUILD)/re12/doc/re12_%.md: $(LIBERTY_TT) $(LIBERTY_SS) $(BUILD)/re12/gds/re12_%.gds rerow/views/*.py
	$(PYTHON) -m rerow.views.datasheet re12_$* --liberty $(LIBERTY_TT) $(LIBERTY_SS) --gds $(BUILD)/re12/gds/re12_$*.gds -o $@

# copies of the built views for a commit; signoff's rebuilt check holds them equal.
# The Liberty goes to lib/ first, because the models and datasheets are read off lib/
views: lef liberty
	cp $(RE12_LEF) lef/
	cp $(LIBERTY) lib/
	$(MAKE) --no-print-directory verilog datasheets
	mkdir -p verilog doc/datasheets
	cp $(RE12_VERILOG) verilog/
	rm -f doc/datasheets/re12_*.png
	cp $(DATASHEETS) doc/datasheets/
	for picture in $(DATASHEETS:.md=.png); do [ ! -f $$picture ] || cp $$picture doc/datasheets/; done

extract: $(EXTRACTED)
liberty: $(LIBERTY)

# one signoff call for all cells, because each call costs about two seconds whatever it extracts
$(EXTRACTED) &: $(RE12_GDS) $(CELLS:%=cells/re12/re12_%.spice) signoff/re12.toml signoff/re12.library.toml signoff/re12.limits.toml
	@command -v signoff > /dev/null || { echo "extract: signoff is not on PATH" >&2; exit 127; }
	signoff extract signoff/re12.toml

# tt and ss Liberty from our own ngspice runs on the extracted cells; JOBS sets the worker count
# (default: the cores this process may run on)
$(LIBERTY) &: $(EXTRACTED) $(RE12_LEF) $(CELLS:%=cells/re12/re12_%.toml) $(CHARACTERISER)
	$(PYTHON) -m rerow.characterise $(if $(JOBS),-j $(JOBS)) -o $(BUILD)/re12/lib

# the command benches read these by path, so they are remade from every new layout: the variant and
# the kit's cells with wire resistance, and our cells and the kit's with capacitance only
KIT_CELLS := inv_1 clkbuf_8 fa_1
KIT_NETLISTS := $(KIT_CELLS:%=$(BUILD)/extracted/kit/sky130_fd_sc_hd__%.spice)
C_NETLISTS := $(KIT_CELLS:%=$(BUILD)/extracted/c/re12_%.spice) $(KIT_CELLS:%=$(BUILD)/extracted/c/sky130_fd_sc_hd__%.spice)

variant-netlists: $(VARIANT_NETLISTS) $(KIT_NETLISTS) $(C_NETLISTS)

$(VARIANT_NETLISTS): $(BUILD)/extracted/re12_%.spice: $(BUILD)/re12/gds/re12_%.gds cells/re12/re12_%.spice signoff/variants.toml
	@command -v signoff > /dev/null || { echo "extract: signoff is not on PATH" >&2; exit 127; }
	signoff extract signoff/variants.toml re12_$*

# the kit does not change, so these follow only their configuration
$(KIT_NETLISTS) &: signoff/kit.toml
	@command -v signoff > /dev/null || { echo "extract: signoff is not on PATH" >&2; exit 127; }
	signoff extract signoff/kit.toml --to $(BUILD)/extracted/kit

$(C_NETLISTS) &: $(KIT_CELLS:%=$(BUILD)/re12/gds/re12_%.gds) $(KIT_CELLS:%=cells/re12/re12_%.spice) signoff/c-only.toml
	@command -v signoff > /dev/null || { echo "extract: signoff is not on PATH" >&2; exit 127; }
	signoff extract signoff/c-only.toml --to $(BUILD)/extracted/c

liberty-crosscheck: $(BUILD)/extracted/kit/sky130_fd_sc_hd__inv_1.spice
	$(PYTHON) -m benches.liberty_crosscheck $<

# the routed add4 netlist; blocks/add4/test/exhaustive.py holds the same default path for the tests,
# which read ADD4_NETLIST where it is set
ADD4_NETLIST ?= build/blocks/add4/results/re12/add4/base/6_final.v
export ADD4_NETLIST

# all 512 input vectors of add4 through ADD4_NETLIST in Icarus with our models
exhaustive:
	$(PYTHON) blocks/add4/test/exhaustive.py $(ADD4_NETLIST) --folder $(BUILD)/blocks/add4/exhaustive

test:
	$(PYTHON) -m pytest -q tests

# every stage runs and prints its wall time; any failed stage fails the check
check:
	bash tools/check

clean:
	rm -rf $(BUILD)

# carry path of the routed add4 block: OpenSTA with its SPEF against ngspice on its extracted GDS
ADD4_RESULTS ?= $(BUILD)/blocks/add4/results/re12/add4/base
.PHONY: block-timing
block-timing:
	$(PYTHON) -m blocks.add4.timing.timing --results $(ADD4_RESULTS) --folder $(BUILD)/block_timing

# OpenROAD's check_antennas on each routed block, read with the platform's technology and cell LEFs
ANTENNA_BLOCKS ?= add4 add32
.PHONY: antenna

antenna:
	$(PYTHON) -m blocks.antenna.check $(ANTENNA_BLOCKS) --folder $(BUILD)/antenna

# internal energy, leakage and input capacitance of each cell beside its kit twin, from both
# Liberty files, and the second simulation that checks both readings at one point
ENERGY_NETLISTS := $(BUILD)/extracted/re12_inv_1.spice $(BUILD)/extracted/re12_fa_1.spice \
                   $(BUILD)/extracted/kit/sky130_fd_sc_hd__inv_1.spice $(BUILD)/extracted/kit/sky130_fd_sc_hd__fa_1.spice
.PHONY: energy
energy: $(ENERGY_NETLISTS)
	$(PYTHON) -m rerow.views.energy $(LIBERTY_TT) $(LIBERTY_SS)
	$(PYTHON) -m benches.energy_check --extracted $(BUILD)/extracted --kit $(BUILD)/extracted/kit --liberty $(LIBERTY_TT) $(LIBERTY_SS) --folder $(BUILD)/energy
