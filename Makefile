# Mekchop: tests, sign-off and the design-time benches

SIGNOFF := signoff
CONFIG := signoff/mekchop.toml
CORNER ?= tt

.PHONY: test tcl-tests signoff channel bench crossings clean

# README's test command: post-processor tests, then the whole sign-off, then what is still open
test: tcl-tests signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

tcl-tests:
	@tclsh tests/run.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# the channel at one corner: sensitivity and power
channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# any one bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
