# fll build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim unit signoff test crossings long clean

all: unit

# Simulate the trimmed oscillator at one corner and print its frequency
# The bench's own log is followed while it runs, because signoff prints at the end.
sim:
	@rm -rf build/signoff/sim
	@signoff sim signoff/fll.toml trim --corner $(CORNER) --out build/signoff/sim & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && ! ls build/signoff/sim/spec/trim/*/command.log > /dev/null 2>&1; do sleep 1; done; \
	log=$$(ls build/signoff/sim/spec/trim/*/command.log 2>/dev/null | head -n 1); \
	if [ -n "$$log" ]; then tail --pid=$$pid -n +1 -f "$$log"; fi; \
	wait $$pid

# Bench library tests
unit:
	tclsh tests/fll.test

# Sign-off of every configuration
signoff: extract
	@echo "pending items:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

# Block benches at the corner crossings, outside CI
# Three decks at a time, because every deck's 30 minutes are wall time on a shared machine.
crossings:
	signoff sim tests/crossings.toml composite bias trim_curve branch clockgen ring ota \
		--corner ss_hot,ff_cold,tt_res_high,tt_res_low -j 3 --out build/signoff/crossings

# Loop sweeps over temperature and supply, drift without the curvature
# correction, starts from the rails and after a supply dip, outside CI
long:
	signoff sim tests/long.toml temperature_sweep temperature_uncorrected supply_sweep startup_rails startup_dip tolerance \
		--corner $(CORNER) --out build/signoff/long-$(CORNER)

# Drawn cells, from their Magic scripts
# Magic exits 0 after a script error, so each output's presence is the check.
MAGIC := magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := fll_ota

.PHONY: layout extract
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/fll_ota.gds: layout/fll_ota.tcl
	rm -f $@
	$(MAGIC) layout/fll_ota.tcl
	test -s $@

# Extracted netlists of the drawn cells, fingers merged, for the loop benches
extract: $(DRAWN:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/extract.tcl spice/%.spice
	rm -f $@
	CELL=$* $(MAGIC) layout/extract.tcl
	test -s $@

clean:
	rm -rf build
