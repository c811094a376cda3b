# lipole

TCLSH ?= tclsh
SIGNOFF ?= signoff

.PHONY: all drivers report nets liberty unequal delays dcalc-report test check clean

all: drivers report nets liberty unequal delays dcalc-report

drivers:
	$(TCLSH) bin/lipole drivers

report:
	$(TCLSH) bin/lipole report

nets:
	$(TCLSH) bin/lipole nets

liberty:
	$(TCLSH) bin/lipole liberty

unequal:
	$(TCLSH) bin/lipole unequal

delays:
	$(TCLSH) bin/lipole delays -every -reference

dcalc-report:
	$(TCLSH) bin/lipole dcalc-report

test:
	$(TCLSH) tests/all.tcl

# Rebuild the driver models, the Liberty and the delay sample from their
# runs, then sign off and show what is still open.
check: test
	rm -rf build/fit build/models build/lib build/liberty build/cascade build/dcalc
	$(TCLSH) bin/lipole drivers
	$(TCLSH) bin/lipole check-pending
	$(TCLSH) bin/lipole liberty
	$(TCLSH) bin/lipole unequal
	$(TCLSH) bin/lipole delays
	@status=0; $(SIGNOFF) run signoff/lipole.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
