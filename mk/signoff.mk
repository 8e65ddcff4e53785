#-------------------------------------------------------------------------------
# signoff.mk  Set-up, unit tests and the sign-off benches
#-------------------------------------------------------------------------------

PIP_PACKAGES := numpy pytest gdstk klayout
CONFIG       := signoff/sahrix.toml
BENCH        ?= march

.PHONY: deps test-python sim march signoff pending bench-time

deps:
	$(PYTHON) -m pip install -q $(PIP_PACKAGES)

test: deps rtl test-python

test-python:
	$(PYTHON) -m pytest -q tests

#-------------------------------------------------------------------------------
# Benches while designing, one corner
#-------------------------------------------------------------------------------

# The slice benches simulate the drawn core, so the core is drawn first.
sim: deps rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

march:
	$(MAKE) sim BENCH=march

#-------------------------------------------------------------------------------
# Whole sign-off run
#-------------------------------------------------------------------------------

signoff: deps rtl layout
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

pending:
	@cat signoff/pending

# CPU-minutes of each bench, from the last whole run's folders
bench-time:
	$(PYTHON) char/bench_time.py $(filter-out %.limits,$(patsubst signoff/%.toml,build/signoff/%,$(wildcard signoff/*.toml)))
