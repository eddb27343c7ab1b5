# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets of HOYCS
# ------------------------------------------------------------------------------

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all stimulus layout plots test pattern crossings signoff pending ci clean

all: stimulus layout

# ------------------------------------------------------------------------------
# Generated testbench stimulus
# ------------------------------------------------------------------------------
stimulus:
	$(TCLSH) benches/make_stimulus.tcl

# ------------------------------------------------------------------------------
# Drawn core, written to build/layout
# ------------------------------------------------------------------------------
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hoycs_core.tcl < /dev/null
	@test -f build/layout/hoycs_wrcol.mag && test -f build/layout/hoycs_pgen.mag \
	    && test -f build/layout/hoycs_delay.mag

# Datasheet plots of the drawn cells, committed in doc/figures
plots: layout
	$(PYTHON_EXE) layout/plot_core.py build/layout/hoycs_pgen.gds doc/figures/hoycs_pgen_layout.png 1000 280
	$(PYTHON_EXE) layout/plot_core.py build/layout/hoycs_wrcol.gds doc/figures/hoycs_wrcol_layout.png 180 1000

# ------------------------------------------------------------------------------
# Own tests: measurements and stimulus generator
# ------------------------------------------------------------------------------
test:
	$(TCLSH) tests/all.tcl

# ------------------------------------------------------------------------------
# Main job: the macro's write and read pattern at one corner
# ------------------------------------------------------------------------------
pattern: stimulus
	$(SIGNOFF) sim signoff/hoycs.toml pattern --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Shortest testbenches at the corner crossings, outside CI
# ------------------------------------------------------------------------------
crossings: stimulus
	$(TCLSH) benches/crossings.tcl build/crossings $(or $(RUNS),build/crossings/runs)

# ------------------------------------------------------------------------------
# Sign-off of every configuration, then the open items
# ------------------------------------------------------------------------------
signoff: stimulus layout
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: test signoff pending

clean:
	rm -rf build
