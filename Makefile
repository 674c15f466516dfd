# ------------------------------------------------------------------------------
# Makefile  Neetick build, benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG  ?= signoff/neetick.toml
CORNER  ?= tt_0p70v_25c
PYTHON  ?= python3
BENCHES  = dco dco_mismatch bank loop model logic ref_buffer dco_stage divider pfd bbpd out_buffer line_driver

.PHONY: all setup build rtl unit check test loop loop-full transfer jitter behavioural $(addprefix sim-,$(BENCHES))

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
# signoff writes a command bench's output to its command.log and prints the
# figures only at the end, so the bench's progress lines are followed there.
# signoff sim also exits 1 when a row is missed, so the job fails only when
# the plot can't be drawn, which needs both runs of the bench.
LOOP_RUN = build/signoff/neetick.sim.loop/spec/loop/$(CORNER)

loop: setup
	mkdir -p build && rm -f $(LOOP_RUN)/command.log
	signoff sim $(CONFIG) loop --corner $(CORNER) > build/loop.txt 2>&1 & sim=$$!; \
	tail --pid=$$sim -F -n +1 $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered '^loop:' & \
	wait $$sim; sleep 1; cat build/loop.txt
	$(PYTHON) tools/plot_lock.py $(LOOP_RUN) doc/plots/lock_transient.png

# ---------------------------------------------------------------- longer studies
# The whole first-cut loop on transistors, about 40 CPU minutes a corner
loop-full: setup
	LOOP_STUDY=full signoff sim $(CONFIG) loop --corner $(CORNER)

# PFD driving the DCO at eight skews, about 9 CPU minutes a corner
transfer: setup
	signoff sim studies/transfer.toml pfd_dco --corner $(CORNER)

# Random jitter estimate on the typed-in fits, about 4 CPU minutes a corner
jitter: setup
	signoff sim studies/jitter.toml jitter --corner $(CORNER) -j 1

behavioural:
	mkdir -p build/loop_behavioural
	ngspice -b benches/loop_behavioural.sp | tee build/loop_behavioural/run.log
