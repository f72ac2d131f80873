# ==========================================================================
# Makefile  Main job and test targets of tardy-path
# ==========================================================================

TCLSH ?= tclsh

.PHONY: all check test samples clean

all:
	$(TCLSH) bin/tardy run

# Tests run in a temporary folder of their own, removed afterwards,
# because tcltest makes its temporary folder again as the run exits
test:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(TCLSH) tests/all.tcl; status=$$?; rm -rf $$folder; exit $$status

check: test all

# Refreshes the committed Liberty samples from the last run
samples:
	for corner in tt_plain tt_extracted tt_aged; do mkdir -p libs/$$corner && cp build/lib/$$corner/*.lib libs/$$corner/; done

clean:
	rm -rf build
