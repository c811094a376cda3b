# lipole

TCLSH ?= tclsh
SIGNOFF ?= signoff

.PHONY: all drivers report nets liberty tables unequal delays dcalc-report test check clean

all: drivers report nets liberty tables unequal delays dcalc-report

drivers:
	$(TCLSH) bin/lipole drivers

report:
	$(TCLSH) bin/lipole report

nets:
	$(TCLSH) bin/lipole nets

liberty:
	$(TCLSH) bin/lipole liberty

tables:
	$(TCLSH) bin/lipole tables

unequal:
	$(TCLSH) bin/lipole unequal

delays:
	$(TCLSH) bin/lipole delays -every -reference

dcalc-report:
	$(TCLSH) bin/lipole dcalc-report

test:
	$(TCLSH) tests/all.tcl

# Rebuild the driver models, the Liberty and the delay sample from their
# runs, then sign off and show what is still open. The tables bench runs
# its sample of points here; `make tables` runs every point.
check: test
	rm -rf build/fit build/models build/lib build/liberty build/cascade build/dcalc
	$(TCLSH) bin/lipole drivers
	$(TCLSH) bin/lipole check-pending
	$(TCLSH) bin/lipole liberty
	$(TCLSH) bin/lipole unequal
	$(TCLSH) bin/lipole delays
	@status=0; LIPOLE_TABLE_POINTS=sample $(SIGNOFF) run signoff/lipole.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
