# ==============================================================================
# Makefile  targets of the receive lane
# ==============================================================================

PYTHON ?= python3
CONFIG := signoff/rufrx.toml

.PHONY: check test signoff lane standin oppoint bondwire plots clean

# tests, then sign-off, then the list of what is open
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# whole transistor lane at typical, with its figures and rows
lane:
	signoff sim $(CONFIG) lane --corner tt

# the same bench on the behavioural stand-ins
standin:
	tclsh bench/lane.tcl -standin all -dir build/standin

# interface levels and headroom at every corner
oppoint:
	for corner in tt ss ff; do signoff sim $(CONFIG) oppoint --corner $$corner || exit 1; done

bondwire:
	$(PYTHON) -m rufrx.bondwire bench/bondwire.sp

# datasheet plots, from a detector run and the typical lane run of 'make lane'
plots:
	tclsh bench/sim.tcl bench/detector_ac.sp tt build/plots/detector
	$(PYTHON) -m rufrx.plots detector build/plots/detector/detector_ac.txt doc/detector_response.png
	$(PYTHON) -m rufrx.plots eye build/signoff/rufrx.sim.lane/spec/lane/tt/lane.txt doc/eye_tt.png \
	    --centre-ns $$(sed -n 's/^eye_centre_ns = //p' build/signoff/rufrx.sim.lane/spec/lane/tt/command.log)

clean:
	rm -rf build
