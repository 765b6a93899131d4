# InuDriftLock: build and run targets. `make lock` runs the main job (the typical-corner lock with
# its plot); `make test` runs CI's tests (signoff run on the whole configuration).
SHELL := /bin/bash
CONFIG := signoff/inudriftlock.toml
BUILD := build

.PHONY: all cosim lock test tune tdc plots clean

all: cosim

# ---- the integral filter as a d_cosim shared library (Verilator through ngspice's vlnggen)
cosim:
	@echo "cosim: not built yet" && false

# ---- the main job: the loop bench at the typical corner, then its plot
lock: cosim
	signoff sim $(CONFIG) loop --corner tt --out $(BUILD)/lock

# ---- CI's tests: the whole sign-off run; its last line is the verdict
test: cosim
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
