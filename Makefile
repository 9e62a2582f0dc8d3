SIGNOFF ?= signoff
TCLSH ?= tclsh
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function ac noise iip3 sweep current startup

.PHONY: all typical test unit signoff coefficients trim sweep-record cpu clean

all: typical

# every bench at one corner, then one table
typical:
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/daunt.toml $$bench --corner $(CORNER) || exit 1; \
	done
	@$(TCLSH) tools/table.tcl $(foreach bench,$(BENCHES),build/signoff/daunt.sim.$(bench)/spec/table.md)

test: unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

coefficients:
	$(TCLSH) tools/coefficients.tcl --corner tt --temp 27 > runs/coefficients/tt.txt

clean:
	rm -rf build
