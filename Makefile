#------------------------------------------------------------------------------
# Makefile  -  shudsm benches, tests and sign-off
#------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/shudsm.toml
PYTHON  ?= python3
CORNER  ?= typ
BENCH   ?= wake

.PHONY: all check test signoff pending demo probe robust sim clean

all: check

#---- tests and sign-off --------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off. SIGNOFF OPEN passes here while every open item
# stands in signoff/pending.
# The pending list is printed whatever the verdict. The second line of times
# is the CPU of every simulation of the run (user and system, children).
signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo "---- CPU of the sign-off run ----"; times; \
	$(MAKE) --no-print-directory pending; \
	test $$status -eq 0 && tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending

#---- design runs ---------------------------------------------------------------
demo:
	signoff sim $(CONFIG) wake --corner typ --samples 0 --at xin=0.25

probe:
	signoff sim $(CONFIG) probe --corner typ,slow,fast

# Eight wake runs at the slow corner, 127 cycles each, with the input moved in
# steps of 3e-4. A stop is deterministic but chaotic, so one passing run shows
# nothing; this counts the runs that stop with 'timestep too small'.
ROBUST_XIN  := 0.25,0.2503,0.2506,0.2509,0.2512,0.2515,0.2518,0.2521
ROBUST_JOBS ?= $(shell nproc)

robust:
	mkdir -p build
	signoff sim $(CONFIG) wake --corner slow --samples 0 --at xin=$(ROBUST_XIN) \
		-j $(ROBUST_JOBS) --out build/robust > build/robust.log 2>&1 || true
	$(PYTHON) tools/robust.py build/robust/spec/wake 8

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
