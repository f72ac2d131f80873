# ==========================================================================
# Makefile  Main job and test targets of tardy-path
# ==========================================================================

TCLSH ?= tclsh

.PHONY: all check test samples clean

all:
	$(TCLSH) bin/tardy run

test:
	$(TCLSH) tests/all.tcl

check: test all

# Refreshes the committed Liberty samples from the last run
samples:
	for corner in tt_plain tt_extracted tt_aged; do mkdir -p libs/$$corner && cp build/lib/$$corner/*.lib libs/$$corner/; done

clean:
	rm -rf build
