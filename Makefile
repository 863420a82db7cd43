# SDL cell library for IHP SG13G2
export PDK := ihp-sg13g2
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := sdl_and2_1 sdl_cmpg_1 sdl_xor2_1 sdl_mcc4_1
PAIRED := sdl_and2_1 sdl_xor2_1 sdl_mcc4_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
JOBS ?= 2
TIME := tclsh scripts/timed.tcl
CHAR_SOURCES := char/characterise.tcl char/setup.tcl char/measure.tcl scripts/spice.tcl scripts/views.tcl signoff/sdl.limits.toml
RESULTS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),build/char/$(cell)/$(corner)/result.tcl))
CONSTRAINTS := $(foreach cell,$(PAIRED),$(foreach corner,$(CORNERS),build/constraints/$(cell)/$(corner)/result.tcl))
BLOCK_RESULTS := build/orfs/library/results/ihp-sg13g2/library/base
SLICE_RESULTS := build/orfs/slice_sdl/results/ihp-sg13g2/slice_sdl/base
KIT_LIB_DIR := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib
KIT_GDS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
RUN = $(shell git rev-parse --short HEAD 2>/dev/null || echo "an unversioned tree")$(shell git diff --quiet HEAD 2>/dev/null || echo " with uncommitted changes")

.PHONY: all times views access extract balance topology offset density char lib second block netcheck slice sta pathsim orient signoff datasheets drawn unresolved constraints fast delay energy update test tests clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: times views access extract balance topology offset density char lib second block netcheck slice sta pathsim orient signoff datasheets drawn unresolved constraints fast delay energy

# Start the step log afresh, unless make test has already begun it
times:
	@mkdir -p build
	@$(if $(KEEP_TIMES),true,rm -f build/times.txt)

# Layout, GDS and LEF of every cell
views:
	@$(TIME) layout $(MAKE) --no-print-directory $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/$$*/$$*.tcl cells/build.tcl cells/sizing.tcl tech/template.tcl tech/draw.tcl tech/frame.tcl
	@mkdir -p build/run/magic-$*
	@echo "magic: $*"
	@cd build/run/magic-$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(CURDIR)/cells/build.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/run/magic-$*/magic.log; exit 1; }

# Pin access and the Metal2 budget of every abstract just written
access:
	@$(TIME) access tclsh scripts/access.tcl $(CELLS:%=build/lef/%.lef)

# Extracted netlists, the very ones that signoff simulates
extract:
	@$(TIME) extract $(MAKE) --no-print-directory $(CELLS:%=build/extracted/%.spice)

# The carry cell is extracted under its own configuration until it joins the signed library
SIGNOFF_CONFIG = $(if $(filter sdl_mcc4_1,$(1)),signoff/sdl_mcc4_1_drawn.toml,signoff/sdl.toml)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/sdl.toml signoff/sdl_mcc4_1_drawn.toml
	@signoff extract $(call SIGNOFF_CONFIG,$*) $*

# Kit cells that the delay bench runs beside the SDL cells, extracted from the kit's layout;
# signoff run needs them and the carry cell's netlist before it starts
KIT_EXTRACTED := $(foreach cell,sg13g2_and2_1 sg13g2_xor2_1 sg13g2_a21o_1,build/extracted/$(cell).spice)

build/extracted/sg13g2_%.spice: $(KIT_GDS) signoff/sdl.toml
	@signoff extract signoff/sdl.toml sg13g2_$* --to build/extracted

extract signoff: $(KIT_EXTRACTED) build/extracted/sdl_mcc4_1.spice

# Capacitance balance of the equalised node pairs; a failure passes only while listed
balance:
	@$(TIME) balance sh -c '$(foreach cell,$(PAIRED),{ tclsh scripts/balance.tcl build/extracted/$(cell).spice $(cell) || tclsh scripts/listed.tcl signoff/pending plan:balance:$(cell); } &&) true'

# Carry chain topologies of sdl_mcc4_1 at the typical corner, from its schematic
topology:
	@$(TIME) topology $(MAKE) --no-print-directory build/topology/result.txt

build/topology/result.txt: bench/mcc4_topology.tcl $(wildcard bench/mcc4_topology/*.sp) cells/sdl_mcc4_1/sdl_mcc4_1.cdl \
		bench/corner_sim.tcl char/measure.tcl scripts/spice.tcl scripts/views.tcl
	@mkdir -p $(@D)
	@tclsh bench/mcc4_topology.tcl build/topology > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

# Offset between the equalised nodes at the end of the CLKB fall, typical corner
offset:
	@$(TIME) offset $(MAKE) --no-print-directory $(PAIRED:%=build/offset/%.txt)

build/offset/%.txt: build/extracted/%.spice scripts/offset.tcl
	@mkdir -p $(@D)
	@tclsh scripts/offset.tcl $< build/offset/$* > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

# Transistor width per area beside the kit's cells
density:
	@$(TIME) density sh -c '$(PYTHON_EXE) scripts/density.py $(foreach cell,$(CELLS),build/gds/$(cell).gds $(cell)) $(KIT_GDS) sg13g2_and2_1 sg13g2_xor2_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_a21o_1 > build/density.md && cat build/density.md'

# Characterisation: one ngspice deck a cell and corner, each in its own folder. Start the
# carry cell's decks first, the longest, so that the cores finish together
LONGEST := $(filter %/sdl_mcc4_1/typ_1p20V_25C/result.tcl %/sdl_mcc4_1/slow_1p08V_125C/result.tcl,$(CONSTRAINTS) $(RESULTS))

char:
	@$(TIME) char $(MAKE) --no-print-directory -j$(JOBS) $(LONGEST) $(filter-out $(LONGEST),$(CONSTRAINTS) $(RESULTS))

build/char/%/result.tcl: build/extracted/$$(firstword $$(subst /, ,$$*)).spice cells/$$(firstword $$(subst /, ,$$*))/$$(firstword $$(subst /, ,$$*)).arcs $(CHAR_SOURCES)
	@tclsh char/characterise.tcl $(subst /, ,$*)

build/constraints/%/result.tcl: build/extracted/$$(firstword $$(subst /, ,$$*)).spice cells/$$(firstword $$(subst /, ,$$*))/$$(firstword $$(subst /, ,$$*)).arcs char/constraints.tcl $(CHAR_SOURCES)
	@tclsh char/constraints.tcl $(subst /, ,$*)

# Liberty of every corner, and the Verilog models with their specify blocks
lib:
	@$(TIME) lib $(MAKE) --no-print-directory $(CORNERS:%=build/lib/sdl_%.lib)

build/lib/sdl_%.lib: $(RESULTS) $(CONSTRAINTS) char/liberty.tcl char/constraints.tcl $(CELLS:%=build/lef/%.lef) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)
	@tclsh char/liberty.tcl $* $(CELLS)

# Second methods for energy, overlap current and pin capacitance, one point each
second:
	@$(TIME) second $(MAKE) --no-print-directory build/second/compare.txt

build/second/compare.txt: build/lib/sdl_typ_1p20V_25C.lib $(RESULTS) char/second.tcl $(CHAR_SOURCES)
	@mkdir -p $(@D)
	@tclsh char/second.tcl build/second > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

# The library block through OpenROAD-flow-scripts; its make must not see ours
block:
	@$(TIME) block $(MAKE) --no-print-directory build/block/flow.done

build/block/flow.done: $(CELLS:%=build/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) $(CORNERS:%=lib/sdl_%.lib) \
		block/library.v block/library/config.mk block/flow.mk block/library/flow.sdc block/make_tracks.tcl block/pdn.tcl
	@tclsh block/cells_lef.tcl build/block/sdl_cells.lef tech/site.lef $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
	@rm -rf build/orfs/library && mkdir -p build/orfs/library
	@echo "orfs: library"
	@cd build/orfs/library && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/library/config.mk PROJECT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/build/orfs/library NUM_CORES=$(JOBS) >flow.log 2>&1 \
		|| { tail -30 flow.log; exit 1; }
	@touch $@

# The routed netlist holds exactly the hand-written instances, fill aside
netcheck:
	@$(TIME) netcheck tclsh scripts/netlist.tcl block/library.v $(BLOCK_RESULTS)/6_final.v library

# The SDL slice through the same flow, its routed netlist against the hand-written one, and
# signoff's drawn checks of its layout, which wait outside the signed library (plan:block:slice_sdl)
slice:
	@$(TIME) slice sh -c '$(MAKE) --no-print-directory build/slice/flow.done && \
		tclsh scripts/netlist.tcl block/slice_sdl.v $(SLICE_RESULTS)/6_final.v slice_sdl && \
		signoff run signoff/slice_sdl.toml --only drc,lvs,pex'

build/slice/flow.done: build/block/flow.done block/slice_sdl.v block/slice_sdl/config.mk block/flow.mk block/slice_sdl/flow.sdc
	@rm -rf build/orfs/slice_sdl && mkdir -p build/orfs/slice_sdl $(@D)
	@echo "orfs: slice_sdl"
	@cd build/orfs/slice_sdl && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/slice_sdl/config.mk PROJECT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/build/orfs/slice_sdl NUM_CORES=$(JOBS) >flow.log 2>&1 \
		|| { tail -30 flow.log; exit 1; }
	@touch $@

# OpenSTA on the routed block at each corner
sta:
	@$(TIME) sta $(MAKE) --no-print-directory $(CORNERS:%=build/sta/%.rpt)

build/sta/%.rpt: build/block/flow.done block/sta.tcl block/library/sta.sdc $(CORNERS:%=lib/sdl_%.lib)
	@mkdir -p build/sta
	@CORNER=$* KIT_LIB=$(KIT_LIB_DIR)/sg13g2_stdcell_$*.lib RESULTS=$(BLOCK_RESULTS) sta -no_splash -exit block/sta.tcl >$@.tmp 2>&1 \
		|| { tail -20 $@.tmp; exit 1; }
	@mv $@.tmp $@

# The same path in ngspice as a second method, and the block report
pathsim:
	@$(TIME) pathsim $(MAKE) --no-print-directory build/sta/report.md

build/sta/report.md: $(CORNERS:%=build/sta/%.rpt) $(CELLS:%=build/extracted/%.spice) block/path_sim.tcl block/report.tcl signoff/pending lib/sdl_typ_1p20V_25C.lib
	@tclsh block/path_sim.tcl $(BLOCK_RESULTS) build/sta/typ_1p20V_25C.rpt build/sta/path_sim signoff/pending
	@tclsh block/report.tcl $@ "make on commit $(RUN), $(shell date -u +%Y-%m-%d)" build/sta/path_sim/compare.tcl $(foreach corner,$(CORNERS),$(corner)=build/sta/$(corner).rpt)

# Copy rebuilt LEF, Liberty, Verilog, the block report and the datasheets over the committed files
update:
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	@cp build/lib/*.lib lib/
	@cp build/sta/report.md doc/report.md
	@mkdir -p doc/datasheets && cp build/datasheets/* doc/datasheets/

# S and FS placements beside the cells and kit rows, under the kit's DRC deck
orient:
	@$(TIME) orient $(MAKE) --no-print-directory build/orient/done

build/orient/done: $(CELLS:%=build/gds/%.gds) scripts/orientations.py
	@$(PYTHON_EXE) scripts/orientations.py --threads $(JOBS) build/orient $(CELLS:%=build/gds/%.gds)
	@touch $@

# The project's sign-off; only a last line of SIGNOFF PASS is signed off. The commit and
# command are kept beside its report for the datasheets (SIGNOFF_FLAGS, e.g. --only spec)
SIGNOFF_COMMAND = $(strip signoff run signoff/sdl.toml $(SIGNOFF_FLAGS))

signoff:
	@$(TIME) signoff $(SIGNOFF_COMMAND)
	@printf 'commit %s\ncommand %s\n' '$(RUN)' '$(SIGNOFF_COMMAND)' > build/signoff/sdl/run.txt

# A datasheet and layout picture a cell, from the signoff run's report and bench logs
datasheets:
	@$(TIME) datasheets tclsh scripts/datasheets.tcl build/signoff/sdl build/datasheets

# Signoff's drawn and logic checks, and the planted fault, of the carry cell, which is not
# in the signed library yet (signoff/pending, plan:cell:sdl_mcc4_1)
drawn:
	@$(TIME) drawn sh -c '$(MAKE) --no-print-directory build/drawn/constraints_mcc4.txt && \
		signoff run signoff/sdl_mcc4_1_drawn.toml --only drc,lvs,lef,original,pex,abutment,logic,faults'

# The carry cell's setup and hold bench, which signoff run judges only once the cell is in
# the signed library; its three rows must be met at both corners
build/drawn/constraints_mcc4.txt: build/extracted/sdl_mcc4_1.spice lib/sdl_typ_1p20V_25C.lib lib/sdl_slow_1p08V_125C.lib \
		bench/constraints.tcl char/constraints.tcl signoff/sdl_mcc4_1_drawn.toml
	@mkdir -p $(@D)
	@signoff sim signoff/sdl_mcc4_1_drawn.toml constraints_mcc4 -j $(JOBS) > $@.tmp 2>&1 || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@grep "^row" $@.tmp
	@test "$$(grep -c '^row constraints_mcc4_[a-z_]*, met: .*; 2 values' $@.tmp)" -eq 3 || { echo "constraints_mcc4: a row is not met at both corners"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# The unresolved bench's 50 ps case by a second method, at each corner
unresolved:
	@$(TIME) unresolved sh -c '$(foreach corner,$(CORNERS),tclsh bench/unresolved_check.tcl build/signoff/sdl/spec/unresolved/$(corner)/run.log build/unresolved_check/$(corner) &&) true'

# Setup and hold of sdl_xor2_1 at the slow corner by a second method, and OpenSTA on a late pair
constraints:
	@$(TIME) constraints $(MAKE) --no-print-directory build/constraints/check/compare.txt build/constraints/sta.txt

build/constraints/check/compare.txt: lib/sdl_slow_1p08V_125C.lib build/extracted/sdl_xor2_1.spice bench/constraints_check.tcl bench/constraints.tcl char/constraints.tcl
	@tclsh bench/constraints_check.tcl build/constraints/check

build/constraints/sta.txt: lib/sdl_typ_1p20V_25C.lib bench/constraints_sta.tcl tests/cases/constraints_demo.v tests/cases/constraints_demo.sdc
	@mkdir -p $(@D)
	@KIT_LIB=$(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib SDL_LIB=lib/sdl_typ_1p20V_25C.lib NETLIST=tests/cases/constraints_demo.v \
		SDC=tests/cases/constraints_demo.sdc sta -no_splash -exit bench/constraints_sta.tcl >$@.tmp 2>&1 || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@grep "^constraints sta:" $@

# The delay bench's figures against the Liberty tables, the kit's for the kit cells
delay:
	@$(TIME) delay sh -c '$(foreach corner,$(CORNERS),tclsh bench/delay_check.tcl build/signoff/sdl/spec/delay/$(corner)/command.log \
		lib/sdl_$(corner).lib $(KIT_LIB_DIR)/sg13g2_stdcell_$(corner).lib &&) true'

# The energy bench's clock and overlap parts by second methods, at each corner
energy:
	@$(TIME) energy sh -c '$(foreach corner,$(CORNERS),tclsh bench/energy_check.tcl build/signoff/sdl/spec/energy/$(corner)/command.log $(corner) build/energy_check/$(corner) signoff/pending &&) true'

# The two-load bench at the fast corner, which signoff does not run
fast:
	@$(TIME) fast $(MAKE) --no-print-directory build/fast/two_loads.txt

build/fast/two_loads.txt: build/extracted/sdl_and2_1.spice bench/two_loads.sp bench/corner_sim.tcl
	@mkdir -p $(@D)
	@tclsh bench/corner_sim.tcl -max low_rail_peak=0.1 bench/two_loads.sp ff 1.32 -40 build/fast/two_loads > $@.tmp \
		|| { cat $@.tmp; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@
	@cat $@

# Own tests, then the whole build, then what is still open
test:
	@mkdir -p build
	@rm -f build/times.txt
	@$(TIME) tests bash -c 'set -o pipefail; tclsh tests/all.tcl | tee build/tests.txt'
	@$(MAKE) --no-print-directory all KEEP_TIMES=1
	@echo "== signoff/pending"
	@cat signoff/pending
	@echo "== wall time of each step"
	@cat build/times.txt
	@echo "== own tests"
	@tail -n 1 build/tests.txt | sed 's/^/tests: /'

tests:
	tclsh tests/all.tcl

clean:
	rm -rf build
