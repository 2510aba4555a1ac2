# MiCE -- make targets for each step.  `make grade` and `make test` are the
# README's two commands.

LAB     ?= 1
SUB     ?= $(wildcard labs/lab$(LAB)_*/reference)
CORNERS ?= full
JOBS    ?= $(shell nproc)
TCLSH   ?= tclsh

.PHONY: grade test test-full cases bench clean mc proof liberty

## grade: grade SUB (default: the lab LAB reference) at CORNERS (full|short)
grade:
	$(TCLSH) bin/mice grade $(LAB) $(SUB) --corners $(CORNERS) --jobs $(JOBS)

## test: every test level, ending with "N passed, N failed"
test:
	$(TCLSH) tests/run.tcl

## test-full: the same, with lab 1's reference graded at all nine PVT points
## (and the check that the short corner set holds every row's worst point)
test-full:
	MICE_FULL=1 $(TCLSH) tests/run.tcl

## cases: write the generated bad submissions to tests/cases/generated/
cases:
	for g in tests/cases/gen_*.tcl; do $(TCLSH) $$g tests/cases/generated || exit 1; done

## bench: wall time of a nine-point grade against its slowest single ngspice run
bench:
	$(TCLSH) tools/bench.tcl $(LAB)

clean:
	rm -rf runs tests/cases/generated

## mc: Monte Carlo (mismatch) of a lab's reference or SUB: N samples from seed FIRST
N     ?= 30
FIRST ?= 1
mc:
	$(TCLSH) lib/mice/mc.tcl $(LAB) $(SUB) --n $(N) --first $(FIRST) --jobs $(JOBS)

## proof: every generated bad case graded against its EXPECT, references at full marks, with a summary table
proof:
	$(TCLSH) tests/run.tcl "4*_proof*"

## liberty: lab 5's Liberty view with the full tables (3 slews, finer write sweeps) at tt/ss/ff,
## for SUB (default the lab 5 reference), from its circuit view or VIEW=schematic|extracted;
## WRITE=1 copies the reference's views (.lib, model, datasheet) to labs/lab5_slice/handover/
liberty: LAB = 5
liberty:
	$(TCLSH) lib/mice/liberty.tcl $(LAB) $(SUB) --plan full --jobs $(JOBS) $(if $(VIEW),--view $(VIEW)) $(if $(WRITE),--write)
