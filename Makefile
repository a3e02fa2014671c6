# KOSTA: `make all` runs the main job (generate, simulate and sign off one
# variant, then print its table); `make test` runs the tests.
VARIANT ?= sc_buffer_1p
KOSTA   := tclsh bin/kosta

# CORNERS=...: run a subset of the corner set of spec/conditions.tcl (the
# check then fails every recorded row at a corner left out: not measured).
# JOBS=N: at most N ngspice workers at once (default: the machine's cores).
ifdef CORNERS
export KOSTA_CORNERS := $(CORNERS)
endif
ifdef JOBS
export KOSTA_JOBS := $(JOBS)
endif

.PHONY: all test unmet size netlist sim layout drc match lvs pex check clean mc tables proof family profile study

all:
	$(KOSTA) all $(VARIANT)

test:
	tclsh tests/run.tcl

unmet:
	$(KOSTA) unmet $(VARIANT)

size netlist sim layout drc match lvs pex check:
	$(KOSTA) $@ $(VARIANT)

# Mismatch runs: `make mc` runs the listed seeds of spec/mismatch.tcl;
# `make mc N=COUNT SEED=FIRST` runs seeds FIRST .. FIRST+COUNT-1 (give both).
mc:
	$(KOSTA) mc $(VARIANT) $(N) $(SEED)

# The gm/ID tables of the hv devices and the rppd / cap_cmim constants the
# sizing flow reads (tables/, committed): regenerated from ngspice runs.
tables:
	$(KOSTA) tables

# The Two-stage Miller op-amp design report's pole pair through the model of
# lib/model.tcl (tests/model.test holds it against scipy).
proof:
	$(KOSTA) proof

# The generator over the loads of spec/family.tcl, each point sized and
# simulated at tt on the schematic, against the sc_buffer_1p rows as a
# reference: the report into docs/family/ (family.md, family.png) and
# build/family/. `make family POINTS="cl1p_rnone ..."` runs the named points
# only and writes build/family/ only.
family:
	KOSTA_FAMILY_MAKE=1 $(KOSTA) family $(POINTS)

# Where the last `make all` of the variant spent its CPU time (per stage,
# view and bench): printed and written to docs/$(VARIANT)/profile.md.
profile:
	$(KOSTA) profile $(VARIANT)

# The convergence study of the benches' numerics (spec/conditions.tcl): every
# bench at its fine numerics beside the figures of the last `make all`, at
# every corner in both views: docs/$(VARIANT)/numerics.md. Run `make all` first.
study:
	$(KOSTA) study $(VARIANT)

clean:
	rm -rf build
