# SDL cell library for IHP SG13G2
export PDK := ihp-sg13g2
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := sdl_and2_1
TIME := tclsh scripts/timed.tcl

.PHONY: all views lef signoff test tests corners clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views signoff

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

build/lef/%.lef: build/gds/%.gds
	@test -s $@

# Copy the rebuilt abstracts over the committed ones
lef: views
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

# The project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff:
	@$(TIME) signoff signoff run signoff/sdl.toml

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
