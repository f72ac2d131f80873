# ==========================================================================
# Makefile  Main job and test targets of tardy-path
# ==========================================================================

TCLSH ?= tclsh

.PHONY: all check test built samples clean

# The whole build, signed off as lpflow and lpflow_ss_bti, then the tests
# that read it
all:
	$(TCLSH) bin/tardy run
	$(MAKE) built

# Tests run in a temporary folder of their own, removed afterwards,
# because tcltest makes its temporary folder again as the run exits.
# build.test reads a finished build, so it runs after the flow.
test:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(TCLSH) tests/all.tcl -notfile build.test; status=$$?; rm -rf $$folder; exit $$status

built:
	@folder=$$(mktemp -d) && TMPDIR=$$folder $(TCLSH) tests/all.tcl -file build.test; status=$$?; rm -rf $$folder; exit $$status

# The tests, then the CI samples: every cell stressed and aged, the
# samples' cells characterised and signed off as lpflow_ci and
# lpflow_ss_bti_ci, then the tests that read their build
check: test
	$(TCLSH) bin/tardy run -configuration "lpflow_ci lpflow_ss_bti_ci"
	$(MAKE) built

# Refreshes the committed Liberty samples from the last make run, the
# CI sample's cells among them
samples:
	for corner in tt_plain tt_extracted tt_aged tt_aged_bti; do mkdir -p libs/$$corner && cp build/lib/$$corner/*.lib libs/$$corner/; done
	$(TCLSH) bin/tardy samples -configuration lpflow_ci
	$(TCLSH) bin/tardy samples -configuration lpflow_ss_bti_ci

clean:
	rm -rf build
