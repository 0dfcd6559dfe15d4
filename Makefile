# ------------------------------------------------------------------------------
# Makefile   Build, test and sign off Olite
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/olite.toml
DRAWN_CONFIG := signoff/olite_pump_dac.toml
CORNER  ?= tt
BENCH   ?= convert
SAMPLES ?= 0

RTL        := rtl/olite_ctrl.sv rtl/olite_clock_gate.sv
COSIM      := benches/cosim/olite_ctrl_cosim.sv
COSIM_LIB  := build/rtl/olite_ctrl_cosim.so
EDGES      := benches/stimulus/convert_edges.spice
LAYOUT     := build/gds/olite_pump_dac.gds
RANGE_EDGES := benches/stimulus/range_edges.spice
CALLOOP_EDGES := benches/stimulus/calloop_edges.spice
ARM_EDGES  := benches/stimulus/arm_edges.spice

RANGE_CONFIG  := runs/olite_range.toml
RANGE_DIR     := build/range
RANGE_CORNERS := tt ss_cold ff_hot tt_res_high_cap_low
RANGE_JOBS    ?= 3

.PHONY: main build rtl gates stimulus layout extract lint test signoff sim slope range calloop startup arm reference crossing crossing-table clean

# Post scripts of the benches run as python3, so the clone's environment goes
# first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Convert bench at tt: mean codes, code error and gain
main: build layout extract
	signoff sim $(CONFIG) convert --corner tt --samples 0

build: $(VENV)/ready rtl gates stimulus

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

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

# Synthesized controller on kit cells, with its clock tree and port buffers,
# for the controller bench
GATES     := build/ctrl/olite_ctrl_gates.spice
KIT_CELLS := build/ctrl/kit_cells.spice
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

gates: $(GATES)

$(GATES): $(RTL) synth/olite_ctrl.tcl synth/olite_clock_gate.v synth/gates_spice.py synth/kit_cells.py
	rm -rf build/ctrl && mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c synth/olite_ctrl.tcl > /dev/null \
	    || { tail -n 20 build/ctrl/yosys.log; exit 1; }
	python3 synth/gates_spice.py build/ctrl/olite_ctrl.json $(KIT_SPICE) $@
	python3 synth/kit_cells.py $@ $(KIT_SPICE) $(KIT_CELLS) || { rm -f $@; exit 1; }

lint:
	verilator --lint-only -Wall --top-module olite_ctrl $(RTL)

# ------------------------------------------------------------------------------
# Bench stimulus (committed, regenerated here)
# ------------------------------------------------------------------------------

stimulus: $(VENV)/ready
	$(PYTHON) benches/stimulus/edges.py --first-e0 23.75 \
	    --segment 14:-0.8 --segment 14:0.3 --segment 15:0.8 --output $(EDGES)
	git diff --exit-code -- $(EDGES) 2>/dev/null || { echo "$(EDGES) differs from its generator"; exit 1; }
	$(PYTHON) benches/stimulus/edges.py --first-e0 23.75 \
	    --segment 12:0.0 --segment 12:1.0:2.5 --segment 12:-1.0:2.5 --segment 12:1.0:3.5 --segment 12:-1.0:3.5 \
	    --segment 12:1.1 --segment 12:-1.1 --segment 1:0.5:3.0:stop-missing --segment 11:0.5 \
	    --output $(RANGE_EDGES)
	git diff --exit-code -- $(RANGE_EDGES) 2>/dev/null || { echo "$(RANGE_EDGES) differs from its generator"; exit 1; }
	$(PYTHON) benches/stimulus/edges.py --first-e0 23.75 --segment 14:0.8:2.4 --segment 15:-0.8:2.4 \
	    --output $(ARM_EDGES)
	git diff --exit-code -- $(ARM_EDGES) 2>/dev/null || { echo "$(ARM_EDGES) differs from its generator"; exit 1; }
	$(PYTHON) benches/stimulus/edges.py --first-e0 23.75 --segment 30:0.0 --output $(CALLOOP_EDGES)
	git diff --exit-code -- $(CALLOOP_EDGES) 2>/dev/null || { echo "$(CALLOOP_EDGES) differs from its generator"; exit 1; }

# ------------------------------------------------------------------------------
# Layout of the pump and DAC
# ------------------------------------------------------------------------------

# The script also redraws the committed picture doc/olite_pump_dac_layout.png.
layout: $(VENV)/ready
	$(PYTHON) layout/olite_pump_dac.py
	$(PYTHON) layout/olite_bias.py

# ------------------------------------------------------------------------------
# Merged extraction of the drawn cells
# ------------------------------------------------------------------------------

# Every layout script draws build/gds/CELL.gds of the cell it is named after.
EXTRACT_CELLS := $(patsubst layout/%.py,%,$(wildcard layout/olite_*.py))

extract: $(VENV)/ready layout
	$(PYTHON) layout/extract.py $(EXTRACT_CELLS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Every configuration is signed off even when one fails, and the open items
# are printed last. The drawn block's configuration runs beside the others on
# its own share of the cores: the main configuration leaves most cores idle
# while its whole-loop runs finish, and each extracted dac_unit run holds
# about 2.4 GB, so a share of three in eight keeps memory in bounds.
# Each configuration's CPU time (user and system, its simulations included)
# goes to build/cpu/, which .ci/run prints.
test: build lint layout extract
	$(PYTHON) -m pytest -q tests
	@rm -rf build/cpu && mkdir -p build/cpu; \
	cores=$$(nproc); share=$$(( cores * 3 / 8 )); [ $$share -ge 1 ] || share=1; \
	first=$$(( cores - share )); \
	taskset -c $$first-$$(( cores - 1 )) /usr/bin/time -f "%U %S" -o build/cpu/olite_pump_dac.txt \
	    signoff run $(DRAWN_CONFIG) > build/signoff_drawn.log 2>&1 & \
	drawn=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml|$(DRAWN_CONFIG)) continue ;; esac; \
	    name=$$(basename "$$config" .toml); \
	    /usr/bin/time -f "%U %S" -o build/cpu/$$name.txt signoff run "$$config" || status=1; \
	done; \
	wait $$drawn || status=1; \
	echo; cat build/signoff_drawn.log; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

signoff: build layout extract
	signoff run $(CONFIG)

sim: build layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# Pump sink against source current at the three corners, schematic, no mismatch
# signoff sim exits non-zero while other rows of the bench are missed, so the
# figure's presence decides.
slope: build layout extract
	@for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) pump --corner $$corner --samples 0 > build/slope_$$corner.log 2>&1; \
	    value=$$(sed -n 's/.*slope_mismatch_pct=\([-+0-9.eE]*\).*/\1/p' build/slope_$$corner.log | head -n 1); \
	    [ -n "$$value" ] || { cat build/slope_$$corner.log; echo "slope_mismatch_pct missing at $$corner"; exit 1; }; \
	    awk -v corner=$$corner -v value=$$value \
	        'BEGIN { printf "%-8s |I_dn/I_up - 1| = %.4f %%\n", corner, (value < 0 ? -value : value) }'; \
	done

# ------------------------------------------------------------------------------
# Crossing corners (outside CI)
# ------------------------------------------------------------------------------

CROSSING         := runs/olite_crossing.toml
CROSSING_OUT     := build/crossing
CROSSING_BENCHES := trim pump retime quantizer edges dac_unit
CROSSING_CORNERS := ss_hot ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot \
                    ff_hot_passive_high ss_cold_passive_low tt_res_high_cap_low

# One signoff sim per corner, two benches at a time, each corner in its own
# folder. signoff sim exits non-zero while a row is missed, so the table
# decides from each run's figures and signoff's own verdicts.
crossing: $(VENV)/ready layout extract
	@rm -rf $(CROSSING_OUT) && mkdir -p $(CROSSING_OUT)
	@git rev-parse HEAD > $(CROSSING_OUT)/commit.txt
	@git status --porcelain -- cells benches top signoff runs > $(CROSSING_OUT)/changes.txt
	@for corner in $(CROSSING_CORNERS); do \
	    start=$$(date +%s); \
	    signoff sim $(CROSSING) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	        --out $(CROSSING_OUT)/$$corner > $(CROSSING_OUT)/$$corner.log 2>&1; \
	    echo "$$corner $$(( $$(date +%s) - start ))" >> $(CROSSING_OUT)/wall_seconds.txt; \
	    echo "$$corner done in $$(( $$(date +%s) - start )) s"; \
	done
	$(PYTHON) scripts/crossing_table.py $(CROSSING_OUT) --benches $(CROSSING_BENCHES) \
	    --corners $(CROSSING_CORNERS)

# the table again from the last run's logs
crossing-table: $(VENV)/ready
	$(PYTHON) scripts/crossing_table.py $(CROSSING_OUT) --benches $(CROSSING_BENCHES) \
	    --corners $(CROSSING_CORNERS)

# Range run, outside sign-off
# ------------------------------------------------------------------------------

# Every corner runs the trim bench, takes the trim code that nulls its offset,
# then runs the whole loop with that code. Corners run side by side, one
# ngspice each, and the table is printed even when a corner fails. TRIM_IN=N
# holds the code instead, for example `make range-ss_cold TRIM_IN=6
# RANGE_DIR=build/range_trim6`.
range:
	@rm -rf $(RANGE_DIR)
	@$(MAKE) --no-print-directory -k -j$(RANGE_JOBS) $(addprefix range-,$(RANGE_CORNERS)); \
	status=$$?; \
	$(PYTHON) -m olite.range --summary \
	    $(foreach corner,$(RANGE_CORNERS),$(corner)=$(RANGE_DIR)/$(corner)/figures.log) || status=1; \
	exit $$status

# The trim bench runs from the sign-off configuration where that has the corner.
range_trim_config = $(if $(filter tt_res_high_cap_low,$(1)),$(RANGE_CONFIG),$(CONFIG))

range-%: build layout extract
	@mkdir -p $(RANGE_DIR)/$*
	@cd $(RANGE_DIR)/$* && rm -rf trim range figures.log
	@begin=$$(date +%s); \
	if [ -n "$(TRIM_IN)" ]; then \
	    echo "trim_code = $(TRIM_IN)" > $(RANGE_DIR)/$*/trim_code.log; \
	else \
	    signoff sim $(call range_trim_config,$*) trim --corner $* --samples 0 --out $(RANGE_DIR)/$*/trim \
	        > $(RANGE_DIR)/$*/trim.log 2>&1; \
	    charges=$$(ls $(RANGE_DIR)/$*/trim/spec/trim/*/trim_charges.txt 2>/dev/null | head -n 1); \
	    [ -n "$$charges" ] || { cat $(RANGE_DIR)/$*/trim.log; echo "$*: the trim bench wrote no charges"; exit 1; }; \
	    $(PYTHON) -m olite.range --trim-code $$charges > $(RANGE_DIR)/$*/trim_code.log || exit 1; \
	fi; \
	code=$$(sed -n 's/^trim_code = //p' $(RANGE_DIR)/$*/trim_code.log); \
	middle=$$(date +%s); \
	echo "$*: trim code $$code after $$((middle - begin)) s, range bench started"; \
	signoff sim $(RANGE_CONFIG) range --corner $* --samples 0 --at trim_in=$$code --out $(RANGE_DIR)/$*/range \
	    > $(RANGE_DIR)/$*/range.log 2>&1; \
	end=$$(date +%s); \
	post=$$(ls $(RANGE_DIR)/$*/range/spec/range/*/post.log 2>/dev/null | head -n 1); \
	[ -n "$$post" ] && grep -q '^cases = ' $$post \
	    || { tail -n 20 $(RANGE_DIR)/$*/range.log; echo "$*: the range bench gave no figures"; exit 1; }; \
	{ cat $(RANGE_DIR)/$*/trim_code.log $$post; grep -h '^bridge_delay_ns = ' $$(dirname $$post)/run.log; \
	  echo "trim_wall_s = $$((middle - begin))"; echo "range_wall_s = $$((end - middle))"; } \
	    > $(RANGE_DIR)/$*/figures.log; \
	echo "$*: range bench done after $$((end - middle)) s"

# ------------------------------------------------------------------------------
# Loop in calibration routing (outside CI)
# ------------------------------------------------------------------------------

# The whole loop with CAL held high and the trim held at CALLOOP_TRIM, at the
# three corners side by side, for comparison with the trim bench's offset at
# the same code.
CALLOOP_DIR     := build/calloop
CALLOOP_CORNERS := tt ss_cold ff_hot
CALLOOP_TRIM    ?= 16

calloop: build layout extract
	@rm -rf $(CALLOOP_DIR) && mkdir -p $(CALLOOP_DIR)
	@for corner in $(CALLOOP_CORNERS); do \
	    signoff sim $(RANGE_CONFIG) calloop --corner $$corner --samples 0 --at trim_in=$(CALLOOP_TRIM) \
	        --out $(CALLOOP_DIR)/$$corner > $(CALLOOP_DIR)/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CALLOOP_CORNERS); do \
	    post=$$(ls $(CALLOOP_DIR)/$$corner/spec/calloop/*/post.log 2>/dev/null | head -n 1); \
	    echo "== $$corner"; \
	    if [ -n "$$post" ]; then cat $$post; else tail -n 5 $(CALLOOP_DIR)/$$corner.log; fi; \
	done

# ------------------------------------------------------------------------------
# Start-up and ARM timing (outside CI)
# ------------------------------------------------------------------------------

# Pump current settling after a 1 us supply ramp, at three corners side by
# side.
STARTUP_DIR     := build/startup
STARTUP_CORNERS := ss_cold tt ff_hot

startup: build layout extract
	@rm -rf $(STARTUP_DIR) && mkdir -p $(STARTUP_DIR)
	@for corner in $(STARTUP_CORNERS); do \
	    signoff sim $(RANGE_CONFIG) startup --corner $$corner --samples 0 \
	        --out $(STARTUP_DIR)/$$corner > $(STARTUP_DIR)/$$corner.log 2>&1 & \
	done; wait
	@status=0; for corner in $(STARTUP_CORNERS); do \
	    post=$(STARTUP_DIR)/$$corner/spec/startup/$$corner/post.log; \
	    echo "== $$corner"; \
	    grep -q '^settle_0p1pct_us = ' $$post 2>/dev/null && cat $$post \
	        || { tail -n 5 $(STARTUP_DIR)/$$corner.log; status=1; }; \
	done; exit $$status

# Gain at the early window end at ss_cold, one run for each extra delay of
# ARM, with the trim held at ARM_TRIM (the trim bench's code at ss_cold).
# Where ARM comes too late the codes stop moving and the post gives no gain.
ARM_DIR  := build/arm
ARM_LAGS := 1p 0.15n 0.3n 0.4n 0.5n 0.66n 0.8n 1.0n 1.3n
ARM_TRIM ?= 9

arm: build layout extract
	@rm -rf $(ARM_DIR) && mkdir -p $(ARM_DIR)
	@for lag in $(ARM_LAGS); do \
	    signoff sim $(RANGE_CONFIG) arm --corner ss_cold --samples 0 --at trim_in=$(ARM_TRIM) --at arm_lag=$$lag \
	        --out $(ARM_DIR)/lag_$$lag > $(ARM_DIR)/lag_$$lag.log 2>&1 & \
	done; wait
	@status=0; for lag in $(ARM_LAGS); do \
	    run=$$(ls -d $(ARM_DIR)/lag_$$lag/spec/arm/*/ 2>/dev/null | head -n 1); \
	    arrival=$$(sed -n 's/^arm_after_e1_ns = //p' $$run/run.log 2>/dev/null); \
	    gain=$$(sed -n 's/^gain_error_pct = //p' $$run/post.log 2>/dev/null); \
	    if [ -z "$$arrival" ]; then \
	        tail -n 5 $(ARM_DIR)/lag_$$lag.log; status=1; \
	    elif [ -n "$$gain" ]; then \
	        echo "arm_lag $$lag: ARM at the pin $$arrival ns after e1, gain error $$gain %"; \
	    else \
	        echo "arm_lag $$lag: ARM at the pin $$arrival ns after e1, no gain: $$(cat $$run/post.log)"; \
	    fi; \
	done; exit $$status

# The convert deck at the tight setting that its own setting is held against,
# at tt, run once by hand and recorded in the datasheet.
reference: build layout extract
	signoff sim $(RANGE_CONFIG) convert_reference --corner tt --samples 0 --out build/reference

clean:
	rm -rf build $(VENV)
