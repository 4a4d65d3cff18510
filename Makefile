#------------------------------------------------------------------------------
# Makefile  -  shudsm benches, tests and sign-off
#------------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/shudsm.toml
PYTHON  ?= python3
CORNER  ?= typ
BENCH   ?= wake

.PHONY: all check test signoff pending demo sim clean

all: check

#---- tests and sign-off --------------------------------------------------------
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# Only SIGNOFF PASS is signed off. SIGNOFF OPEN passes here while every open item
# stands in signoff/pending.
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "---- open items (signoff/pending) ----"
	@cat signoff/pending

#---- design runs ---------------------------------------------------------------
demo:
	signoff sim $(CONFIG) wake --corner typ --at xin=0.25

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
