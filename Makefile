# InuDriftLock: build and run targets. `make lock` runs the main job (the typical-corner lock with
# its plot); `make test` runs CI's tests (the measurements' tests, then signoff run on the whole
# configuration); `make unit` runs the measurements' tests alone.
SHELL := /bin/bash
CONFIG := signoff/inudriftlock.toml
BUILD := build

.PHONY: all cosim vco lock test unit clean cosim-ctrl logic-bench reset-bench logic-synth logic-plot flow flow-plot reset-routed drc-cells

all: cosim vco

# ---- the integral filter as a d_cosim shared library (Verilator through ngspice's vlnggen)
# vlnggen names its library and work folder after the first source that ends in .v, so the
# wrapper enters through a link of that name; the library is build/cosim/idl_integral_cosim.so.
# It is rebuilt only when a source is newer than it. No -march flags (vlnggen passes -fpic only).
COSIM_DIR := $(BUILD)/cosim
COSIM_TOP := idl_integral_cosim
COSIM_SRC := rtl/idl_integral_cosim.sv rtl/idl_integral.sv
COSIM_LIB := $(COSIM_DIR)/$(COSIM_TOP).so

cosim:
	@mkdir -p $(COSIM_DIR)
	@if [ -f $(COSIM_LIB) ] && [ -z "$$(find $(COSIM_SRC) -newer $(COSIM_LIB))" ]; then \
	  echo "cosim: $(COSIM_LIB) is up to date"; \
	else \
	  rm -f $(COSIM_LIB) && \
	  ln -sfn $(abspath rtl/$(COSIM_TOP).sv) $(COSIM_DIR)/$(COSIM_TOP).v && \
	  ( cd $(COSIM_DIR) && ngspice -- vlnggen --top-module $(COSIM_TOP) -Wall \
	      $(COSIM_TOP).v $(abspath rtl/idl_integral.sv) ) </dev/null >$(COSIM_DIR)/vlnggen.log 2>&1; \
	  if [ -f $(COSIM_LIB) ]; then echo "cosim: built $(COSIM_LIB)"; \
	  else tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen failed, log in $(COSIM_DIR)/vlnggen.log"; exit 1; fi; \
	fi

# ---- the logic (rtl/): its d_cosim block, its two benches' builds and the synthesis check.
# At most two compile jobs (the project's share of the cores).
LOGIC_SRC := rtl/idl_ctrl.sv rtl/idl_regs.sv rtl/idl_seq.sv rtl/idl_band_search.sv \
             rtl/idl_lockdet.sv rtl/idl_integral.sv rtl/idl_sync.sv rtl/idl_rstsync.sv \
             rtl/idl_divcount.sv rtl/idl_arith.sv rtl/idl_xfer.sv rtl/idl_share_link.sv
# the share table's macro in simulation (the flow takes the kit's views)
RAM_MODEL := tb/fakeram7_64x21.sv
CTRL_COSIM_DIR := $(BUILD)/cosim_ctrl
CTRL_COSIM_LIB := $(CTRL_COSIM_DIR)/idl_ctrl_cosim.so

# idl_ctrl as a d_cosim library, built as `cosim` builds the integral filter's
cosim-ctrl:
	@mkdir -p $(CTRL_COSIM_DIR)
	@if [ -f $(CTRL_COSIM_LIB) ] && [ -z "$$(find rtl/idl_ctrl_cosim.sv $(LOGIC_SRC) $(RAM_MODEL) -newer $(CTRL_COSIM_LIB))" ]; then \
	  echo "cosim-ctrl: $(CTRL_COSIM_LIB) is up to date"; \
	else \
	  rm -f $(CTRL_COSIM_LIB) && \
	  ln -sfn $(abspath rtl/idl_ctrl_cosim.sv) $(CTRL_COSIM_DIR)/idl_ctrl_cosim.v && \
	  ( cd $(CTRL_COSIM_DIR) && ngspice -- vlnggen --top-module idl_ctrl_cosim -Wall \
	      -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL idl_ctrl_cosim.v $(abspath $(LOGIC_SRC) $(RAM_MODEL)) ) \
	      </dev/null >$(CTRL_COSIM_DIR)/vlnggen.log 2>&1; \
	  if [ -f $(CTRL_COSIM_LIB) ]; then echo "cosim-ctrl: built $(CTRL_COSIM_LIB)"; \
	  else tail -n 30 $(CTRL_COSIM_DIR)/vlnggen.log; echo "cosim-ctrl: vlnggen failed, log in $(CTRL_COSIM_DIR)/vlnggen.log"; exit 1; fi; \
	fi

# the logic bench: idl_ctrl Verilated with the C++ loop model (tb/idl_ctrl_bench.cpp)
LOGIC_BIN := $(BUILD)/logic/Vidl_ctrl
logic-bench: $(LOGIC_BIN)
$(LOGIC_BIN): $(LOGIC_SRC) $(RAM_MODEL) tb/idl_ctrl_bench.cpp
	@mkdir -p $(BUILD)/logic
	verilator --cc --exe --build -j 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	  --top-module idl_ctrl --Mdir $(BUILD)/logic -o Vidl_ctrl -CFLAGS -O2 \
	  $(LOGIC_SRC) $(RAM_MODEL) tb/idl_ctrl_bench.cpp

# the reset test: idl_ctrl in Icarus (tb/idl_ctrl_reset_tb.sv)
RESET_VVP := $(BUILD)/reset/idl_ctrl_reset_tb.vvp
reset-bench: $(RESET_VVP)
$(RESET_VVP): $(LOGIC_SRC) $(RAM_MODEL) tb/idl_ctrl_reset_tb.sv
	@mkdir -p $(BUILD)/reset
	iverilog -g2012 -Wall -o $@ tb/idl_ctrl_reset_tb.sv $(LOGIC_SRC) $(RAM_MODEL)

# the same test on the routed netlist of `make flow` with the platform's cell models. The platform
# ships models of its RVT cells only: the LVT cells, which the flow's repair also takes, are the
# same functions, so their models are the RVT ones renamed, written under build/reset/. Icarus
# answers "sorry" to the models' edge paths with ifnone in their specify blocks and builds without
# them, which only drops timing that this zero-delay test does not use.
CELL_MODELS := $(wildcard $(FLOW_HOME)/platforms/asap7/verilog/stdcell/asap7sc7p5t_*_RVT_*.v)
LVT_MODELS := $(BUILD)/reset/asap7sc7p5t_lvt_models.v
RESET_NET_VVP := $(BUILD)/reset/idl_ctrl_reset_routed.vvp
reset-routed: $(RESET_NET_VVP)
$(RESET_NET_VVP): $(BUILD)/flow/results/asap7/idl_ctrl/base/6_final.v $(RAM_MODEL) tb/idl_ctrl_reset_tb.sv
	@mkdir -p $(BUILD)/reset && rm -f $@
	@[ -n "$(CELL_MODELS)" ] || { echo "reset-routed: no cell models under $$FLOW_HOME/platforms/asap7"; exit 1; }
	sed 's/_ASAP7_75t_R\b/_ASAP7_75t_L/g' $(CELL_MODELS) > $(LVT_MODELS)
	iverilog -g2012 -o $@ tb/idl_ctrl_reset_tb.sv $< $(RAM_MODEL) $(CELL_MODELS) $(LVT_MODELS) 2>&1 | grep -v "sorry: ifnone with an edge-sensitive path" || true
	@[ -f $@ ] || { echo "reset-routed: iverilog failed"; exit 1; }

# synthesis check (no latches, no errors): Yosys with its built-in slang front end. --top is
# needed: slang takes the uninstantiated modules as tops (the two cosim wrappers) and flattens
# idl_ctrl into them, so without it `synth -top idl_ctrl` finds no such module.
logic-synth:
	@mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang --top idl_ctrl rtl/*.sv $(RAM_MODEL); synth -top idl_ctrl; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr; stat" >/dev/null
	@grep -iE "latch|error" $(BUILD)/synth/yosys.log | grep -viE "No latch inferred|select -assert|PROC_DLATCH|0 errors" || true
	@echo "logic-synth: no latches, no errors (log in $(BUILD)/synth/yosys.log)"

# the hop transients of the logic bench (e and code against cycles): build/logic/logic_hop.png
logic-plot: $(LOGIC_BIN)
	IDL_TRACE=1 $(LOGIC_BIN) > $(BUILD)/logic/trace.txt
	python3 bench/plot_logic.py $(BUILD)/logic/trace.txt $(BUILD)/logic/logic_hop.png

# ---- the logic through the kit's stock OpenROAD flow (flow/idl_ctrl.tcl), then the kit's KLayout
# DRC of the routed block in the same make of ORFS (a second make would start the flow again from
# an RTL file edited during the run); results and logs in build/flow/. It runs again only when a
# file in rtl/ or flow/ is newer than its time record build/flow/time.txt (GNU time: the flow's CPU
# and wall time), which is written only when every stage of the flow and its DRC ended cleanly.
# The record takes the run's start time, so that a source edited during the run counts as newer.
# make test starts it beside the sign-off run, and benches flow and reset call it too. A lock makes
# a second caller wait until the first has built it and then find it up to date, and a failed run
# leaves build/flow/failed, so that no caller spends the flow's CPU again on the same sources.
FLOW_DIR := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_DIR)/results/asap7/idl_ctrl/base
FLOW_TIME := $(FLOW_DIR)/time.txt
FLOW_FAILED := $(FLOW_DIR)/failed
FLOW_DRC := $(FLOW_DIR)/reports/asap7/idl_ctrl/base/6_drc.lyrdb

.PHONY: flow-locked
flow:
	@mkdir -p $(FLOW_DIR) && flock $(FLOW_DIR).lock $(MAKE) --no-print-directory flow-locked

flow-locked:
	@if [ -f $(FLOW_TIME) ] && [ -f $(FLOW_RESULTS)/6_final.odb ] && [ -z "$$(find rtl flow -newer $(FLOW_TIME))" ] && \
	    [ -f $(FLOW_DRC) ] && [ $(FLOW_DRC) -nt $(FLOW_TIME) ]; then \
	  echo "flow: $(FLOW_RESULTS) is up to date"; \
	elif [ -f $(FLOW_FAILED) ] && [ -z "$$(find rtl flow -newer $(FLOW_FAILED))" ]; then \
	  echo "flow: the last run failed ($(FLOW_DIR)/flow.log) and rtl/ and flow/ have not changed since; remove $(FLOW_FAILED) to run it again"; \
	  exit 1; \
	else \
	  rm -f $(FLOW_TIME) $(FLOW_FAILED) $(FLOW_DIR)/time.tmp && touch $(FLOW_DIR)/started && \
	  /usr/bin/time -f "user_seconds = %U\nsystem_seconds = %S\nwall_seconds = %e" -o $(FLOW_DIR)/time.tmp \
	    tclsh flow/idl_ctrl.tcl >$(FLOW_DIR)/script.log 2>&1 || \
	    { touch -r $(FLOW_DIR)/started $(FLOW_FAILED); cat $(FLOW_DIR)/script.log; tail -n 20 $(FLOW_DIR)/flow.log; exit 1; }; \
	  mv $(FLOW_DIR)/time.tmp $(FLOW_TIME) && touch -r $(FLOW_DIR)/started $(FLOW_TIME) && \
	  cat $(FLOW_DIR)/script.log $(FLOW_TIME); \
	fi

# the layout fault on its own (bench/layout_fault.toml): signoff plants it in a copy of the project,
# whose bench flow remakes the flow (about as much CPU as make flow), and it must be caught by the
# row setup_slack. The run's other rows have no bench and fail, so its verdict is not the answer.
LAYOUT_FAULT := $(BUILD)/layout_fault
.PHONY: layout-fault
layout-fault: flow
	-signoff run bench/layout_fault.toml --only spec,faults -j 1 --out $(LAYOUT_FAULT)
	@python3 -c 'import json, sys; items = json.load(open(sys.argv[1]))["checks"]["faults"]["items"]; \
	  [print("layout fault", i["name"] + ":", i["status"] + ":", i["text"]) for i in items]; \
	  sys.exit(0 if items and all(i["status"] == "pass" for i in items) else 1)' $(LAYOUT_FAULT)/report.json

# the kit's standard cells, each alone, through the flow's copy of the kit's DRC deck: the items
# that come back at each instance in the routed block (doc/runs/flow.md)
.PHONY: drc-cells
drc-cells: flow
	$$PYTHON_EXE bench/drc_cells.py $(FLOW_HOME)

# the routed layout's picture doc/plots/flow_layout.png from the last `make flow`; the flow's
# record (doc/runs/flow.md) names the commit it was drawn from
flow-plot: flow
	$$PYTHON_EXE bench/plot_layout.py $(FLOW_RESULTS)/6_final.gds doc/plots/flow_layout.png

# ---- the ring and divider's phase-domain model (model/idl_vco.va) as an OSDI library for ngspice;
# the model bench's loop deck loads build/osdi/idl_vco.osdi. Rebuilt when the source is newer.
VCO_OSDI := $(BUILD)/osdi/idl_vco.osdi

vco: $(VCO_OSDI)

$(VCO_OSDI): model/idl_vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ---- the main job: the loop bench at the typical corner, then its plot build/lock/lock_tt.png,
# whose caption names the run and its commit (or says that the tree had uncommitted changes, or
# that HEAD moved during the run).
# doc/plots/lock_tt.png is drawn by `make plots` from a CI run, with the README's figures.
lock: cosim vco
	signoff sim $(CONFIG) loop --corner tt --out $(BUILD)/lock
	python3 bench/run_plots.py lock $(BUILD)/lock $(BUILD)/lock/lock_tt.png --allow-dirty

# ---- CI's tests: the measurements' tests (seconds), then the whole sign-off run, whose last line
# is the verdict. signoff runs whatever the tests found, so that its verdict stays the last line,
# and make then fails if either did. As many runs as cores, at most nine (the tuning bench's six
# corner and temperature points and the loop bench's three corners start first), with the logic's
# flow as one more beside them: nine runs side by side on two cores made every run dearer in CPU
# (doc/runs/ci.md), so a small machine runs fewer at once.
JOBS := $(shell n=$$(nproc); echo $$(( n < 9 ? n : 9 )))
# The logic's flow starts beside the sign-off run, its output in build/flow/test.log. Benches reset
# and flow read it and come late in signoff's order, so they wait for it (make flow's lock) instead
# of building it alone at the end, and bench flow counts its CPU from its time record.
test: cosim vco
	@python3 tests/run.py; units=$$?; \
	mkdir -p $(FLOW_DIR); $(MAKE) --no-print-directory flow >$(FLOW_DIR)/test.log 2>&1 & flow=$$!; \
	echo "signoff run $(CONFIG) -j $(JOBS)"; signoff run $(CONFIG) -j $(JOBS); verdict=$$?; \
	wait $$flow; \
	if [ $$units -ne 0 ]; then exit $$units; fi; exit $$verdict

# ---- the tests of the project's own measurements (tests/), closing with "N passed, N failed"; a
# failure not listed in signoff/pending, or a listed miss that passes, fails the run
unit:
	python3 tests/run.py

clean:
	rm -rf $(BUILD)

# ---- the divider at every ratio N = 16 to 24, every corner and temperature end, on transistors
# (review of the first loop, L9): bench/channels.py writes one deck per corner and ratio from
# bench/divider.sp, two ngspice runs at a time, and the record doc/runs/channels.md. First the
# largest-step check (N = 17 at tt, 2 ps against 10 ps), which the record then includes.
# Its second step, `make loop-ratios` (review of the first loop, L9, second half): the loop bench's
# transistor deck (the whole idl_pll, loop open, 5.5 reference cycles) at every corner and ratio,
# the band and code for N x 250 MHz from the loop bench's tuning fit (bench/loop_ratios.py), at
# most six ngspice runs at a time; its section of doc/runs/channels.md.
.PHONY: channels loop-ratios
channels:
	python3 bench/channels.py --check-step --out $(BUILD)/channels
	python3 bench/channels.py --out $(BUILD)/channels --record doc/runs/channels.md
	$(MAKE) loop-ratios

loop-ratios: cosim
	python3 bench/loop_ratios.py --out $(BUILD)/loop_ratios --jobs 6 --record doc/runs/channels.md

# ---- the bias's start after power-up: idl_bias and idl_dac from a 100 ns ramp of VDD and iref at
# every corner and temperature end, the time until I0 and the DAC stay within one DAC step of their
# final value (bench/bias_start.sp, bench/bias_start.py; one ngspice run at a time), with vr held
# and again with vr on a load like the ring's, recorded in doc/runs/bias-start.md. It sizes the
# sequencer's start wait (TWAIT, rtl/idl_regs.sv); not CI's (about 2 minutes of CPU).
.PHONY: bias-start
bias-start:
	python3 bench/bias_start.py --out $(BUILD)/bias_start --vr-load --record doc/runs/bias-start.md

# ---- the loop at the worst DAC seed's step (design review of the second loop, M2): the loop's
# equations with the match bench's worst seed's DNL at each major transition and the loop bench's
# design, both read from one sign-off run's folder (RUN, by default the last `make test`); the
# model, with that seed's measured steps. Its table goes to doc/runs/dac-worst.md by hand.
.PHONY: dac-worst
RUN ?= $(BUILD)/signoff/inudriftlock
dac-worst:
	python3 model/dac_worst.py $(RUN)

# ---- the range at I0's 3-sigma extremes (design review of the second loop, M1): the tuning sweep
# with iref scaled by I0's 3-sigma share where each range row is tightest, fmax at ss 0 C (-5.49%)
# and fmin at ff 105 C (+4.84%), the match bench's figures at those temperatures
# (doc/runs/match-bias.md), on a tuning bench run's header and cells (TUNE_RUN, by default the
# last `make test`); its figures go to doc/runs/match-bias.md by hand.
.PHONY: range-extremes
TUNE_RUN ?= $(BUILD)/signoff/inudriftlock/spec/tune
range-extremes:
	python3 bench/range_extremes.py $(TUNE_RUN)/ss_temp_0/header.spice $(TUNE_RUN)/ss_temp_0/cells.spice \
	  $(BUILD)/extremes/ss0 -0.0549
	python3 bench/range_extremes.py $(TUNE_RUN)/ff_temp_105/header.spice $(TUNE_RUN)/ff_temp_105/cells.spice \
	  $(BUILD)/extremes/ff105 0.0484

# ---- benches that no row reads (bench/sweeps.toml, which includes the sign-off configuration for
# its corners, cells and ngspice settings): CI does not run them.
SWEEPS := bench/sweeps.toml

# `make tdc`: bench tdc (the TDC's transfer with the real divider, bench/tdc.py) at the three
# corners, one after another (one ngspice process at a time, 1,330 to 1,730 s of CPU a corner),
# then its plot doc/plots/tdc_transfer.png and its section of doc/runs/tdc.md, both naming the
# runs' commit. The tree must be clean, as the plot and the record name its commit.
# `make tdc-plot` redraws both from runs already made (TDC_RUN, COMMIT if that checkout has moved).
.PHONY: tdc tdc-plot jitter-budget plots
TDC_CORNERS := tt ss ff
TDC_RUN ?= $(BUILD)/tdc
tdc:
	python3 bench/run_plots.py clean .
	for corner in $(TDC_CORNERS); do \
	  signoff sim $(SWEEPS) tdc --corner $$corner --out $(TDC_RUN)/$$corner || exit 1; \
	done
	$(MAKE) tdc-plot

tdc-plot:
	python3 bench/run_plots.py tdc $(TDC_RUN) doc/plots/tdc_transfer.png doc/runs/tdc.md $(if $(COMMIT),--commit $(COMMIT))

# `make start`, `make ramp`: the whole logic in the model loop (model/idl_ramp.py, the logic in
# d_cosim, built by cosim-ctrl). start: cold starts at N = 16, 20 and 24 at each corner's own
# temperature; ramp: benches ramp and ramp10 at each corner. Each corner's runs go side by side,
# one ngspice process a bench and corner, into build/start/CORNER and build/ramp/BENCH-CORNER;
# their records are doc/runs/start.md and doc/runs/ramp.md. `make ramp-plot` draws the ramp at
# tt from those runs (doc/plots/ramp_tt.png; RAMP_RUN, COMMIT if that checkout has moved).
.PHONY: start ramp ramp-plot
MODEL_CORNERS := tt ss ff
RAMP_RUN ?= $(BUILD)/ramp/ramp-tt
start: cosim-ctrl vco
	mkdir -p $(BUILD)/start
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(SWEEPS) start --corner $$corner --out $(BUILD)/start/$$corner >$(BUILD)/start/$$corner.log 2>&1 & \
	done; wait

ramp: cosim-ctrl vco
	mkdir -p $(BUILD)/ramp
	for bench in ramp ramp10; do for corner in $(MODEL_CORNERS); do \
	  signoff sim $(SWEEPS) $$bench --corner $$corner --out $(BUILD)/ramp/$$bench-$$corner >$(BUILD)/ramp/$$bench-$$corner.log 2>&1 & \
	done; done; wait

ramp-plot:
	python3 bench/run_plots.py ramp $(RAMP_RUN) doc/plots/ramp_tt.png $(if $(COMMIT),--commit $(COMMIT))

# `make jitter-budget`: the jitter budget with its own fits (model/idl_budget.py) at ss, 150 to 215 s
# of CPU, and its phase noise by source (build/jitter_budget/phase_noise_ss.png). The model bench
# gives the row's estimate and doc/plots/phase_noise_ss.png from its own fitted laws.
jitter-budget:
	signoff sim $(SWEEPS) jitter_budget --corner ss --out $(BUILD)/jitter_budget
	python3 bench/run_plots.py budget $(BUILD)/jitter_budget $(BUILD)/jitter_budget/phase_noise_ss.png --allow-dirty

# `make plots`: the plots of one finished sign-off run (RUN, by default the last `make test`) into
# PLOTS: tuning.png, lock_tt.png, agree_tt.png, model_transfer_tt.png and phase_noise_ss.png. The
# commit is read from the checkout that made the run (clean, HEAD older than the run), or given as
# COMMIT. CI does not plot; matplotlib is needed here only.
PLOTS ?= doc/plots
plots:
	python3 bench/run_plots.py ci $(RUN) $(PLOTS) $(if $(COMMIT),--commit $(COMMIT))

# ---- the corners' crossings (design review of the second loop, M7): each block's shortest bench
# once at slow and cold, fast and hot at low supply, and passives against transistors, at most
# three ngspice runs at a time, one run folder a bench and case under build/crossings/; the record
# is doc/runs/crossings.md. Every bench runs through bench/sweeps.toml. Not CI's.
.PHONY: crossings
CROSS_CONFIG ?= $(SWEEPS)
crossings:
	CROSS_CONFIG=$(CROSS_CONFIG) python3 bench/crossings.py run --out $(BUILD)/crossings --jobs 3
	CROSS_CONFIG=$(CROSS_CONFIG) python3 bench/crossings.py table --out $(BUILD)/crossings --record doc/runs/crossings.md

# ---- doubled wire loads: every bench at every corner with every local net's wire load doubled
# (the configuration's variant wires = 2x), each row beside a whole run with the loads as
# estimated (RUN, by default the last `make test`) with both margins, in doc/runs/wire2.md,
# misses too. About as much CPU as CI (8,400 s); the tree must be clean, as the record names the
# commit. `make wire2-record` rewrites the record from runs already made (COMMIT_ONE and
# COMMIT_TWO where a checkout has moved). Not CI's.
.PHONY: wire2 wire2-record
WIRE2_RUN ?= $(BUILD)/wire2
wire2: cosim vco
	python3 bench/run_plots.py clean .
	signoff run $(CONFIG) -D wires=2x -j $(JOBS) --only spec,goals --out $(WIRE2_RUN); verdict=$$?; \
	$(MAKE) wire2-record || exit 1; exit $$verdict

wire2-record:
	python3 bench/wire2.py $(RUN) $(WIRE2_RUN) --record doc/runs/wire2.md \
	  $(if $(COMMIT_ONE),--commit-one $(COMMIT_ONE)) $(if $(COMMIT_TWO),--commit-two $(COMMIT_TWO))

# ---- the datasheet's table of rows (doc/datasheet.md, between its markers) from a whole sign-off
# run (RUN) and the run of make wire2 (WIRE2_RUN), each naming its commit (COMMIT_ONE and
# COMMIT_TWO where a checkout has moved)
.PHONY: datasheet
datasheet:
	python3 bench/datasheet.py $(RUN) $(WIRE2_RUN) doc/datasheet.md \
	  $(if $(COMMIT_ONE),--commit-one $(COMMIT_ONE)) $(if $(COMMIT_TWO),--commit-two $(COMMIT_TWO))
