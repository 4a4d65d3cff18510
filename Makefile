#------------------------------------------------------------------------------
# Makefile  -  shudsm benches, tests and sign-off
#------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/shudsm.toml
PYTHON  ?= python3
CORNER  ?= typ
BENCH   ?= wake

.PHONY: all check test signoff pending demo probe sim clean

all: check

#---- tests and sign-off --------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off. SIGNOFF OPEN passes here while every open item
# stands in signoff/pending.
# The pending list is printed whatever the verdict.
signoff:
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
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

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
