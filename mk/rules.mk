#-------------------------------------------------------------------------------
# rules.mk  LU.b and wide-metal spacing on the drawn core
#-------------------------------------------------------------------------------

.PHONY: rules

# core GDS from layout.mk
rules: build/gds/core.gds layout/rules.py
	$(PYTHON) layout/rules.py $<
