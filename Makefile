# ------------------------------------------------------------------------------
# Makefile  Neetick build, benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG  ?= signoff/neetick.toml
CORNER  ?= tt_0p70v_25c
PYTHON  ?= python3
BENCHES  = dco dco_mismatch loop ref_buffer dco_stage divider pfd bbpd out_buffer line_driver

.PHONY: all setup build rtl unit check test loop behavioural $(addprefix sim-,$(BENCHES))

all: build

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# ---------------------------------------------------------------- build
build: rtl

rtl: build/rtl/neetick_ctrl.vvp

build/rtl/neetick_ctrl.vvp: $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s neetick_ctrl $^

# ---------------------------------------------------------------- tests and sign-off
unit: setup build
	$(PYTHON) -m pytest -q tests

check:
	signoff run $(CONFIG)

test: unit check

# ---------------------------------------------------------------- one bench at one corner
$(addprefix sim-,$(BENCHES)): sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# ---------------------------------------------------------------- main job
loop: setup sim-loop
	$(PYTHON) tools/plot_lock.py build/signoff/neetick.sim.loop/spec/loop doc/plots/lock_transient.png

# ---------------------------------------------------------------- longer studies
behavioural:
	mkdir -p build/loop_behavioural
	ngspice -b benches/loop_behavioural.sp | tee build/loop_behavioural/run.log
