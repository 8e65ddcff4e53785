#-------------------------------------------------------------------------------
# write_weak.mk  Write-weak cells at every corner and crossing, outside CI
#-------------------------------------------------------------------------------

WRITE_WEAK_CONFIG  := benches/write_weak.toml
WRITE_WEAK_DIR     := build/write_weak
WRITE_WEAK_CORNERS := tt ss_cold ff_hot sf_cold fs_hot ff_hot_low ss_hot ff_cold_high ss_bcs ff_wcs
WRITE_WEAK_LIST    := $(shell echo $(WRITE_WEAK_CORNERS) | tr ' ' ',')
WRITE_WEAK_LOGS    := $(foreach c,$(WRITE_WEAK_CORNERS),$(c) $(WRITE_WEAK_DIR)/spec/write_weak/$(c)/post.log)

.PHONY: write-weak

# Two ngspice runs at a time. The table is kept either way, and the target fails when
# a weak cell was not written or a margin is not positive.
write-weak: deps rtl layout
	signoff sim $(WRITE_WEAK_CONFIG) write_weak -j 2 --corner $(WRITE_WEAK_LIST) --out $(WRITE_WEAK_DIR) \
	    > $(WRITE_WEAK_DIR).log 2>&1 || { cat $(WRITE_WEAK_DIR).log; exit 1; }
	$(PYTHON) -m sahrix.write_margin $(WRITE_WEAK_LOGS) > $(WRITE_WEAK_DIR)/table.rst; \
	    status=$$?; cat $(WRITE_WEAK_DIR)/table.rst; exit $$status
