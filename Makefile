#------------------------------------------------------------------------------
# Makefile  -  shudsm benches, tests and sign-off
#------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/shudsm.toml
PYTHON  ?= python3
CORNER  ?= typ
BENCH   ?= wake

.PHONY: all check test signoff pending layout extract plots curves race flow sine sine-model demo probe robust crossings sim clean

all: check

#---- tests and sign-off --------------------------------------------------------
check: test layout extract signoff

test:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off. SIGNOFF OPEN passes here while every open item
# stands in signoff/pending. The drawn first integrator is signed off on its own
# first, then the drawn modulator with its power-down current, then every row on
# the extracted modulator.
# The pending list is printed whatever the verdict. The second line of times
# is the CPU of every simulation of the three runs (user and system, children).
# signoff shares its jobs among the planted faults, which run side by side, so
# with one job a core (8) the model bench under its fault ran two corners and
# then the third. One job more than cores gave each of three faults three on 8
# cores, and stretches the other runs less than half as many again. No fault
# reruns the model bench now, and each of the four has two (design notes, 1.2).
CONFIGS      := signoff/integ1.toml signoff/dsm.toml $(CONFIG)
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

signoff: layout extract
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		signoff run $$config -j $(SIGNOFF_JOBS) 2>&1 | tee $$log; \
		test $${PIPESTATUS[0]} -eq 0 || status=1; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "---- CPU of the sign-off runs ----"; times; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending

#---- layout --------------------------------------------------------------------
# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them again, so two KLayout runs at once, such
# as the layout builds of two planted faults, race on one file. Each run takes a
# temporary folder of its own inside the build folder, named by its argument.
klayout = mkdir -p build/tmp/$(1) && TMPDIR=$(CURDIR)/build/tmp/$(1) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

DRAWN := integ1 integ2 ota ota2 bootsw comp clkgen iref dsm

layout: $(DRAWN:%=build/gds/%.gds) build/lef/dsm.lef

build/gds/%.gds: $(wildcard layout/*.py)
	mkdir -p build/gds
	$(call klayout,$*) -r layout/$*.py -rd out=$@

# The macro's abstract for the floorplan of the chip around it.
build/lef/%.lef: build/gds/%.gds layout/lef.py
	$(call klayout,lef_$*) -r layout/lef.py -rd gds=$< -rd out=$@

# The benches simulate each drawn block from Magic's extraction with the
# fingers of each device merged back, as the schematic states them, and named
# as in the schematic where LVS leaves their nets unambiguous.
extract: $(DRAWN:%=build/extracted/%_sim.spice)

build/extracted/%_sim.spice: build/gds/%.gds tools/reduce_netlist.py $(wildcard cells/*.sp)
	signoff extract signoff/dsm.toml $*
	$(PYTHON) tools/reduce_netlist.py build/extracted/$*.spice $@ cells

# The committed pictures of the layouts, made from the GDS just drawn and from
# the routed decimator of the last flow run (one is made if none is there).
FLOW_GDS := build/flow/results/ihp-sg13g2/sinc3_dec/base/6_final.gds

plots: layout
	$(call klayout,plot_integ1) -r layout/plot.py -rd gds=build/gds/integ1.gds -rd png=doc/integ1_layout.png
	$(call klayout,plot_dsm) -r layout/plot.py -rd gds=build/gds/dsm.gds -rd png=doc/dsm_layout.png
	test -f $(FLOW_GDS) || flow/run.sh
	$(call klayout,plot_flow) -r layout/plot.py -rd gds=$(FLOW_GDS) -rd png=doc/decimator_routed.png

# The datasheet's curves, from the run folders of the last signoff run.
RUN    ?= build/signoff/shudsm/spec
LABEL  ?= $(RUN)

curves:
	$(PYTHON) tools/plots.py wake $(RUN)/wake/typ doc/wake.png "$(LABEL), wake at typ"
	$(PYTHON) tools/plots.py decimator $(RUN)/dec/typ doc/decimator_response.png "$(LABEL), dec"
	$(PYTHON) tools/plots.py spectrum $(RUN)/model/typ doc/spectrum.png "$(LABEL), model at typ"
	$(PYTHON) tools/plots.py levels $(RUN)/model/typ doc/sndr_levels.png "$(LABEL), model at typ"

# Four layout builds started at once, each in a copy of the sources of its own,
# as signoff builds the layouts of its planted faults side by side. Prints how
# many failed, and fails if any did. RACE_PATCH, a patch for patch -p1, is
# applied to each copy first.
RACE_COPIES ?= 4
RACE_PATCH  ?=

race:
	rm -rf build/race
	for copy in $$(seq $(RACE_COPIES)); do \
		mkdir -p build/race/$$copy; \
		git ls-files -z | xargs -0 cp --parents -t build/race/$$copy; \
		test -z "$(RACE_PATCH)" || patch -s -p1 -d build/race/$$copy -i $(abspath $(RACE_PATCH)) || exit 1; \
	done
	for copy in $$(seq $(RACE_COPIES)); do \
		( $(MAKE) --no-print-directory -C build/race/$$copy -B layout > build/race/$$copy.log 2>&1; \
		  echo $$? > build/race/$$copy.status ) & \
	done; wait
	failed=0; \
	for copy in $$(seq $(RACE_COPIES)); do \
		test "$$(cat build/race/$$copy.status)" = 0 || { failed=$$((failed + 1)); \
			grep -m 1 -E "Error|error" build/race/$$copy.log; }; \
	done; \
	echo "race: $$failed of $(RACE_COPIES) layout builds failed"; \
	test $$failed -eq 0

#---- decimator flow ------------------------------------------------------------
flow:
	flow/run.sh

#---- sine record ---------------------------------------------------------------
# The whole modulator with a -3 dBFS sine at the slow corner, where integ1 swings
# nearest the rails, for 3066 cycles (about 4 CPU hours), outside CI, and the
# model with the same input and the block figures of the same corner, its noise
# off and then on with 24 seeds. Both are fitted the same way, and the figures
# of both are printed at the end. sine-model runs the model's side alone.
SINE_RUN       := build/sine/spec/sine/slow
SINE_MODEL_RUN := build/sine_model/spec/sine_model/slow

sine: layout extract
	mkdir -p build
	status=0; \
	$(MAKE) --no-print-directory sine-model > build/sine_model.log 2>&1 & model=$$!; \
	signoff sim runs/long.toml sine --corner slow --out build/sine || status=1; \
	wait $$model || status=1; \
	echo "---- sine record at slow, transistors ($(SINE_RUN)) ----"; \
	grep -E '^[a-z0-9_]+ = ' $(SINE_RUN)/post.log || status=1; \
	echo "---- the same record on the model ($(SINE_MODEL_RUN)) ----"; \
	grep -E '^(quiet_[a-z0-9_]+|[a-z0-9_]+_(median|std)) = ' $(SINE_MODEL_RUN)/command.log || status=1; \
	exit $$status

sine-model: layout extract
	signoff sim runs/long.toml sine_model --corner slow --out build/sine_model

#---- design runs ---------------------------------------------------------------
demo:
	signoff sim $(CONFIG) wake --corner typ --samples 0 --at xin=0.25

probe:
	signoff sim runs/long.toml probe --corner typ,slow,fast -j 3

# Eight wake runs at the slow corner, 106 cycles each, with the input moved in
# steps of 3e-4. A stop is deterministic but chaotic, so one passing run shows
# nothing; this counts the runs that stop with 'timestep too small'.
ROBUST_XIN  := 0.25,0.2503,0.2506,0.2509,0.2512,0.2515,0.2518,0.2521
ROBUST_JOBS ?= $(shell nproc)

robust:
	mkdir -p build
	signoff sim $(CONFIG) wake --corner slow --samples 0 --at xin=$(ROBUST_XIN) \
		-j $(ROBUST_JOBS) --out build/robust > build/robust.log 2>&1 || true
	$(PYTHON) tools/robust.py build/robust/spec/wake 8

# Each block's shortest bench, and the modulator's wake bench, at the four
# crossings of process, supply, temperature and passives in crossings.toml.
# Outside CI; the rows that each run prints are read into the design notes.
CROSSINGS       := slow_cold_high,fast_hot_low,slow_passives_bcs,fast_passives_wcs
CROSSING_BENCHES := iref ota loop ron comp clkgen settle wake
CROSSING_JOBS   ?= 4

crossings:
	mkdir -p build/crossings
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		at=""; test $$bench = wake && at="--at xin=0.25"; \
		signoff sim runs/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 $$at \
			-j $(CROSSING_JOBS) --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
		grep -E "^(row|$$bench) " build/crossings/$$bench.log; \
	done; \
	exit $$status

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
