# fll build and test

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim unit signoff test crossings clean

all: unit

# Simulate the trimmed oscillator at one corner and print its frequency
sim:
	signoff sim signoff/fll.toml trim --corner $(CORNER)

# Bench library tests
unit:
	tclsh tests/fll.test

# Sign-off of every configuration
signoff:
	@echo "pending items:"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

# Block benches at the corner crossings, outside CI
crossings:
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
