# ==========================================================================
# Makefile  Main job and test targets of tardy-path
# ==========================================================================

TCLSH ?= tclsh

.PHONY: all check test samples clean

# The whole first release, signed off as lpflow
all:
	$(TCLSH) bin/tardy run

# Tests run in a temporary folder of their own, removed afterwards,
# because tcltest makes its temporary folder again as the run exits
test:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(TCLSH) tests/all.tcl; status=$$?; rm -rf $$folder; exit $$status

# The tests, then the CI sample: every cell stressed and aged, the
# sample's cells characterised and signed off as lpflow_ci
check: test
	$(TCLSH) bin/tardy run -configuration lpflow_ci

# Refreshes the committed Liberty samples from the last make run, the
# CI sample's cells among them
samples:
	for corner in tt_plain tt_extracted tt_aged; do mkdir -p libs/$$corner && cp build/lib/$$corner/*.lib libs/$$corner/; done
	$(TCLSH) bin/tardy samples -configuration lpflow_ci

clean:
	rm -rf build
