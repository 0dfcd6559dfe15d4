# ------------------------------------------------------------------------------
# Makefile   Build, test and sign off Olite
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/olite.toml
CORNER  ?= tt
BENCH   ?= convert
SAMPLES ?= 0

RTL        := rtl/olite_ctrl.sv
COSIM      := benches/cosim/olite_ctrl_cosim.sv
COSIM_LIB  := build/rtl/olite_ctrl_cosim.so
EDGES      := benches/stimulus/convert_edges.spice

.PHONY: all build rtl stimulus lint test signoff sim clean

all: build signoff

build: rtl stimulus

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

rtl: $(COSIM_LIB)

# vlnggen names its library after the first .v source and builds in the
# current folder, so the sources are joined into one file there.
$(COSIM_LIB): $(RTL) $(COSIM)
	rm -rf build/rtl && mkdir -p build/rtl
	cat $(COSIM) $(RTL) > build/rtl/olite_ctrl_cosim.v
	cd build/rtl && ngspice vlnggen -- -sv --top-module olite_ctrl_cosim olite_ctrl_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/rtl/vlnggen.log; exit 1; }

lint:
	verilator --lint-only -Wall $(RTL)

# ------------------------------------------------------------------------------
# Bench stimulus (committed, regenerated here)
# ------------------------------------------------------------------------------

stimulus:
	$(PYTHON) benches/stimulus/edges.py --first-e0 23.75 \
	    --segment 16:-0.8 --segment 16:0.3 --segment 17:0.8 --output $(EDGES)
	git diff --exit-code -- $(EDGES) 2>/dev/null || { echo "$(EDGES) differs from its generator"; exit 1; }

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: lint
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf build
