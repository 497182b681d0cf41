# ------------------------------------------------------------------------------
# Makefile  Brolix benches, tests and sign-off
# ------------------------------------------------------------------------------

CONFIG   := signoff/brolix.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := ac noise stability stability_package iip3 iip3_off iip3_low function startup power power_down wake_up cubic model xschem_tb
DRAWN    := brolix_gm brolix_bias
MODEL    := build/model/brolix_mbds.osdi
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
JOBS     ?= 8

.PHONY: all typical test tests layout model rules signoff checks pending trim-sweep need-current crossings curves modes-curves model-sweeps plots clean

all: typical

# ------------------------------------------------------------------------------
# Figures at typical
# ------------------------------------------------------------------------------

# A missed row still prints its figure. A bench that gives no figure, or a
# run that signoff cannot start, fails the target.
typical: layout $(MODEL)
	@mkdir -p build
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/typical \
		> build/typical.log 2>&1; status=$$?; \
	cat build/typical.log; \
	if [ $$status -gt 1 ] || ! grep -q '^row ' build/typical.log; then \
		echo "make: signoff sim did not run (exit $$status)"; exit 1; fi; \
	if grep -q 'not measured' build/typical.log; then \
		echo "make: a bench gave no figure at tt"; exit 1; fi

# ------------------------------------------------------------------------------
# What CI runs
# ------------------------------------------------------------------------------

test: tests layout $(MODEL) checks pending

tests:
	tclsh tests/run_tests.tcl

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------

model: $(MODEL)

$(MODEL): model/brolix_mbds.va
	@mkdir -p build/model
	openvaf $< -o $@

rules: layout
	@for cell in $(DRAWN); do \
		echo "rule_check $$cell"; \
		$(PYTHON) layout/rule_check.py build/layout/$$cell.gds $$cell || exit 1; \
	done

# The own rule checks take one core for about four minutes, so they run beside
# the sign-off instead of before it. Both logs are printed, and either failing
# fails the target.
checks: layout $(MODEL)
	@mkdir -p build/logs
	@$(MAKE) --no-print-directory rules > build/logs/rules.log 2>&1 & rules=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$rules; rules_status=$$?; \
	cat build/logs/rules.log; \
	if [ $$rules_status -ne 0 ]; then echo "make: the own rule checks failed (exit $$rules_status)"; status=1; fi; \
	exit $$status

# The configurations run side by side, so the short ones fill the cores that
# the amplifier's last long runs leave idle. Each log is printed when all end.
signoff:
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j $(JOBS) > build/logs/signoff_$$name.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Longer records
# ------------------------------------------------------------------------------

trim-sweep: layout
	tclsh scripts/trim_sweep.tcl

need-current: layout
	tclsh scripts/need_current.tcl

crossings: layout
	signoff sim scripts/crossings.toml ac noise stability iip3 startup cubic gm_row bias_row law startup_law \
		stability_package --samples 0 -j $(JOBS) --out build/crossings

# datasheet curves, drawn from the runs that the first line leaves
curves: layout
	signoff sim scripts/curves.toml gain sparam noise two_tone_small two_tone_large \
		--samples 0 -j 3 --out build/curves
	python3 scripts/plot_curves.py

# gain in both modes and the wake-up, drawn from their own runs
modes-curves: layout
	signoff sim scripts/curves.toml gain_modes wake --samples 0 -j $(JOBS) --out build/modes
	python3 scripts/plot_modes.py

model-sweeps: layout $(MODEL)
	python3 scripts/model_sweeps.py

plots: layout
	@for cell in $(DRAWN); do \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

clean:
	rm -rf build
