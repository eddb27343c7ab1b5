# ------------------------------------------------------------------------------
# Makefile
# Build, test and sign-off targets of HOYCS
# ------------------------------------------------------------------------------

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all stimulus test pattern signoff pending ci clean

all: stimulus

# ------------------------------------------------------------------------------
# Generated testbench stimulus
# ------------------------------------------------------------------------------
stimulus:
	$(TCLSH) benches/make_stimulus.tcl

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
# Sign-off of every configuration, then the open items
# ------------------------------------------------------------------------------
signoff: stimulus
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

ci: test signoff pending

clean:
	rm -rf build
