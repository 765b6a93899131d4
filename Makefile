# InuDriftLock: build and run targets. `make lock` runs the main job (the typical-corner lock with
# its plot); `make test` runs CI's tests (signoff run on the whole configuration).
SHELL := /bin/bash
CONFIG := signoff/inudriftlock.toml
BUILD := build

.PHONY: all cosim vco lock test clean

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

# ---- the ring and divider's phase-domain model (model/idl_vco.va) as an OSDI library for ngspice;
# the model bench's loop deck loads build/osdi/idl_vco.osdi. Rebuilt when the source is newer.
VCO_OSDI := $(BUILD)/osdi/idl_vco.osdi

vco: $(VCO_OSDI)

$(VCO_OSDI): model/idl_vco.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# ---- the main job: the loop bench at the typical corner, then its plot
lock: cosim
	signoff sim $(CONFIG) loop --corner tt --out $(BUILD)/lock
	python3 model/plot_lock.py $(BUILD)/lock/spec/loop/tt docs/lock_tt.png

# ---- CI's tests: the whole sign-off run; its last line is the verdict. Nine runs side by side
# (the tuning bench's six corner and temperature points, the loop bench's three corners), so that
# the loop runs, the longest, never wait for a free slot.
test: cosim vco
	signoff run $(CONFIG) -j 9

clean:
	rm -rf $(BUILD)
