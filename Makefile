# ==============================================================================
# Makefile  targets of the receive lane
# ==============================================================================

PYTHON ?= python3
CONFIG := signoff/rufrx.toml

# one thread a worker, NumPy's too
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: check setup test signoff lane logic logic-synth cases standin oppoint boost-sweep bondwire plots clean

# tests, then sign-off, then the list of what is open
check: setup test signoff

# Debian's tcl and time where missing, then the Python packages pinned in one file
setup:
	@command -v tclsh > /dev/null && test -x /usr/bin/time || { \
	    apt-get update -qq && apt-get install -y -qq --no-install-recommends tcl time > /dev/null; }
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# whole transistor lane at typical, with its figures and rows
lane: setup
	signoff sim $(CONFIG) lane --corner tt

# logic bench on the flip tables, with the reset test
logic:
	tclsh bench/logic.tcl

# generic synthesis of the logic, failing on latches
logic-synth:
	TMPDIR=/tmp yosys -q -s bench/logic/synth.ys

# flip tables of the logic bench
cases: setup
	$(PYTHON) -m rufrx.cases tests/cases

# the same bench on the behavioural stand-ins
standin:
	tclsh bench/lane.tcl -standin all -dir build/standin

# interface levels and headroom at every corner
oppoint:
	for corner in tt ss ff; do signoff sim $(CONFIG) oppoint --corner $$corner || exit 1; done

# front-end eye at every CTLE code at typical, which sets the bench's fixed code
CODES ?= 0 1 2 3 4 5 6 7
boost-sweep:
	mkdir -p build/sweep
	for code in $(CODES); do \
	    tclsh bench/lane.tcl -corner tt -boost $$code -stop frontend -dir build/sweep/boost$$code \
	        > build/sweep/boost$$code.log 2>&1 & \
	done; wait
	@for code in $(CODES); do \
	    printf 'code %s  ' $$code; grep -h frontend_eye build/sweep/boost$$code.log | tr '\n' ' '; echo; \
	done

bondwire:
	$(PYTHON) -m rufrx.bondwire bench/bondwire.sp

# datasheet plots, from a detector run and the typical lane run of 'make lane'
plots: setup
	tclsh bench/sim.tcl bench/detector_ac.sp tt build/plots/detector
	$(PYTHON) -m rufrx.plots detector build/plots/detector/detector_ac.txt doc/detector_response.png
	$(PYTHON) -m rufrx.plots eye build/signoff/rufrx.sim.lane/spec/lane/tt/lane.txt doc/eye_tt.png \
	    --centre-ns $$(sed -n 's/^eye_centre_ns = //p' build/signoff/rufrx.sim.lane/spec/lane/tt/command.log)

clean:
	rm -rf build
