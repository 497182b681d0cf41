# ------------------------------------------------------------------------------
# Makefile  Brolix benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG   := signoff/brolix.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac noise stability iip3 iip3_off function startup power cubic

.PHONY: all typical test tests signoff pending trim-sweep clean

all: typical

# ------------------------------------------------------------------------------
# Figures at typical
# ------------------------------------------------------------------------------

typical:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

test: tests signoff pending

tests:
	tclsh tests/run_tests.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Longer records
# ------------------------------------------------------------------------------

trim-sweep:
	tclsh scripts/trim_sweep.tcl

clean:
	rm -rf build
