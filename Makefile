# KOSTA: `make all` runs the main job (generate, simulate and sign off one
# variant, then print its table); `make test` runs the tests.
VARIANT ?= sc_buffer_1p
KOSTA   := tclsh bin/kosta

.PHONY: all test unmet netlist sim layout drc lvs pex check clean

all:
	$(KOSTA) all $(VARIANT)

test:
	tclsh tests/run.tcl

unmet:
	$(KOSTA) unmet $(VARIANT)

netlist sim layout drc lvs pex check:
	$(KOSTA) $@ $(VARIANT)

clean:
	rm -rf build
