# ------------------------------------------------------------------------------
# Makefile  Neetick build, benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG  ?= signoff/neetick.toml
CORNER  ?= tt_0p70v_25c
PYTHON  ?= python3
BENCHES  = dco dco_mismatch dco_mismatch_slow bank loop model bandwidth logic bbpd_crossing ref_buffer dco_stage divider pfd bbpd out_buffer line_driver

.PHONY: all setup build rtl unit check test loop loop-full transfer jitter behavioural wire2 crossings tuning mismatch-study $(CROSSINGS) $(addprefix sim-,$(BENCHES))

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

# Every non-DCO row at every corner with every wire load doubled, two benches
# at a time. -k carries on past a missed row, so every run leaves its report.
CORNERS    = tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c
WIRE2_RUNS = $(addprefix wire2-loop-,$(CORNERS)) $(addprefix wire2-model-,$(CORNERS)) wire2-dco_mismatch-tt_0p70v_25c

wire2:
	$(MAKE) -k -j 2 -O $(WIRE2_RUNS)

WIRE2_SIM  = signoff sim $(CONFIG) $(word 2,$(subst -, ,$@)) --corner $* --at wire_scale=2 -j 1 \
             --out build/signoff/wire2_$(word 2,$(subst -, ,$@))_$*

wire2-loop-%:
	$(WIRE2_SIM)

wire2-model-%:
	$(WIRE2_SIM)

wire2-dco_mismatch-%:
	$(WIRE2_SIM)

# Each block's shortest bench once at the crossings of the specification's
# ranges. FinFETs at low supply can be slower cold than hot, so ss is run cold
# at both supply ends.
BLOCK_BENCHES = ref_buffer dco_stage divider pfd bbpd out_buffer line_driver dco
CROSSINGS     = cross_ss_cold_0p665 cross_ss_cold_0p735 cross_ff_hot_0p665 cross_ss_passive_0p8 cross_ff_passive_1p2
CROSS_SIM     = signoff sim $(CONFIG) $(BLOCK_BENCHES) -j 1 --out build/signoff/$@

crossings:
	$(MAKE) -k -j 2 -O $(CROSSINGS)

cross_ss_cold_0p665:
	$(CROSS_SIM) --corner ss_0p665v_125c --at temp=-40

cross_ss_cold_0p735:
	$(CROSS_SIM) --corner ss_0p665v_125c --at temp=-40 --at vdd=0.735

cross_ff_hot_0p665:
	$(CROSS_SIM) --corner ff_0p735v_m40c --at temp=125 --at vdd=0.665

# The dco_stage and pfd decks hold no resistor that res_scale reaches, and
# signoff refuses a setting that a deck never uses, so they take cap_scale alone.
# The second run goes ahead when the first misses a row, and the target fails.
RES_BENCHES = $(filter-out dco_stage pfd,$(BLOCK_BENCHES))

cross_ss_passive_0p8:
	signoff sim $(CONFIG) $(RES_BENCHES) -j 1 --out build/signoff/$@ --corner ss_0p665v_125c --at res_scale=0.8 --at cap_scale=0.8; \
	status=$$?; signoff sim $(CONFIG) dco_stage pfd -j 1 --out build/signoff/$@_caps --corner ss_0p665v_125c --at cap_scale=0.8 && exit $$status

cross_ff_passive_1p2:
	signoff sim $(CONFIG) $(RES_BENCHES) -j 1 --out build/signoff/$@ --corner ff_0p735v_m40c --at res_scale=1.2 --at cap_scale=1.2; \
	status=$$?; signoff sim $(CONFIG) dco_stage pfd -j 1 --out build/signoff/$@_caps --corner ff_0p735v_m40c --at cap_scale=1.2 && exit $$status

# ---------------------------------------------------------------- tuning curves
# The dco bench with code 16 at every band, about 6 CPU minutes a corner, two
# corners at a time. The curves are drawn from the three tuning.csv files.
TUNING_OUT  ?= build/signoff
TUNING_RUNS  = $(addprefix tuning-,$(CORNERS))

.PHONY: $(TUNING_RUNS)

tuning: setup
	$(MAKE) -k -j 2 -O $(TUNING_RUNS)
	$(PYTHON) tools/plot_tuning.py doc/plots/tuning_curves.png $(addprefix $(TUNING_OUT)/tuning_,$(CORNERS))

$(TUNING_RUNS): tuning-%:
	signoff sim studies/tuning.toml dco_tuning --corner $* -j 1 --out $(TUNING_OUT)/tuning_$*

# ---------------------------------------------------------------- mismatch study
# The dco_mismatch_slow staircases (band 0 and the lock band, ss, doubled
# wires) over seeds 1 to 32 in four groups of eight, four at a time, each in
# its own run folder. About 7 CPU minutes a group.
MISMATCH_OUT    ?= build/signoff
MISMATCH_GROUPS  = 1_8 9_16 17_24 25_32
MISMATCH_RUNS    = $(addprefix mismatch-,$(MISMATCH_GROUPS))

.PHONY: $(MISMATCH_RUNS)

mismatch-study: setup
	$(MAKE) -k -j 4 -O $(MISMATCH_RUNS)
	$(PYTHON) tools/mismatch_study.py $(addprefix $(MISMATCH_OUT)/,$(MISMATCH_RUNS))

$(MISMATCH_RUNS): mismatch-%:
	signoff sim studies/mismatch.toml mismatch_$* --corner ss_0p665v_125c --at wire_scale=2 -j 1 \
	    --out $(MISMATCH_OUT)/$@
