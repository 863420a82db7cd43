# SDL cell library for IHP SG13G2
export PDK := ihp-sg13g2
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := sdl_and2_1 sdl_cmpg_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
JOBS ?= 2
TIME := tclsh scripts/timed.tcl
CHAR_SOURCES := char/characterise.tcl char/setup.tcl char/measure.tcl signoff/sdl.limits.toml
RESULTS := $(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),build/char/$(cell)/$(corner)/result.tcl))

.PHONY: all views extract char lib signoff r4 update test tests clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views extract char lib signoff r4

# Layout, GDS and LEF of every cell
views:
	@$(TIME) layout $(MAKE) --no-print-directory $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/$$*/$$*.tcl cells/build.tcl cells/sizing.tcl tech/template.tcl tech/draw.tcl
	@mkdir -p build/run/magic-$*
	@echo "magic: $*"
	@cd build/run/magic-$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(CURDIR)/cells/build.tcl </dev/null >magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/run/magic-$*/magic.log; exit 1; }

# Extracted netlists, the very ones that signoff simulates
extract:
	@$(TIME) extract signoff extract signoff/sdl.toml $(CELLS)

# Characterisation: one ngspice deck a cell and corner, each in its own folder
char:
	@$(TIME) char $(MAKE) --no-print-directory -j$(JOBS) $(RESULTS)

build/char/%/result.tcl: build/extracted/$$(firstword $$(subst /, ,$$*)).spice cells/$$(firstword $$(subst /, ,$$*))/$$(firstword $$(subst /, ,$$*)).arcs $(CHAR_SOURCES)
	@tclsh char/characterise.tcl $(subst /, ,$*)

# Liberty of every corner, and the Verilog models with their specify blocks
lib:
	@$(TIME) lib sh -c '$(foreach corner,$(CORNERS),tclsh char/liberty.tcl $(corner) $(CELLS) &&) true'

# Copy rebuilt LEF, Liberty and Verilog over the committed views
update:
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	@cp build/lib/*.lib lib/

# The project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff:
	@$(TIME) signoff signoff run signoff/sdl.toml

# Characteriser against signoff's own deck at one grid point (finding R4)
r4:
	@$(TIME) r4 sh -c '$(foreach corner,$(CORNERS),tclsh char/r4.tcl build/signoff/sdl/report.json sdl_and2_1/$(corner)/delay/CLKB-QH/rise &&) true'

# Own tests, then the whole build, then what is still open
test:
	@mkdir -p build
	@$(TIME) tests bash -c 'set -o pipefail; tclsh tests/all.tcl | tee build/tests.txt'
	@$(MAKE) --no-print-directory all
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
