# lipole

TCLSH ?= tclsh
SIGNOFF ?= signoff

.PHONY: all drivers report nets test check clean

all: drivers report nets

drivers:
	$(TCLSH) bin/lipole drivers

report:
	$(TCLSH) bin/lipole report

nets:
	$(TCLSH) bin/lipole nets

test:
	$(TCLSH) tests/all.tcl

# Rebuild the driver models from their runs, then sign off and show what is still open.
check: test
	rm -rf build/fit build/models
	$(TCLSH) bin/lipole drivers
	$(TCLSH) bin/lipole check-pending
	@status=0; $(SIGNOFF) run signoff/lipole.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
