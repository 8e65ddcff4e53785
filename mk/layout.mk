#-------------------------------------------------------------------------------
# layout.mk  Core layout and its plot
#-------------------------------------------------------------------------------

.PHONY: layout layout-plot

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py

layout-plot: build/gds/core.gds
	klayout -zz -r layout/plot.py
