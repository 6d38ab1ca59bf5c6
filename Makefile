# ============================================================================
# Makefile  daily calls for the Laitune VCO
# ============================================================================
CONFIG ?= signoff/laitune.toml
CORNER ?= tt
BAND   ?= lo
VTUNE  ?= 0.6
JOBS   ?= 8
BLOCK  ?= tail

band_sel = $(if $(filter hi,$(BAND)),1,$(if $(filter lo,$(BAND)),0,$(error BAND must be lo or hi)))

.PHONY: sim tune-curve core-iv block test test-meas signoff layout extract model-fit pn-estimate crossings

# ---------------------------------------------------------------- benches
sim:
	signoff sim $(CONFIG) sim --corner $(CORNER) --at vtune_v=$(VTUNE) --at band_sel=$(band_sel)

tune-curve:
	signoff sim $(CONFIG) tune_$(BAND) --corner $(CORNER)

core-iv:
	signoff sim $(CONFIG) core_iv --corner $(CORNER)

# BLOCK is tail, buffer, varactor_cv or band_switch
block:
	signoff sim bench/blocks/blocks.toml $(BLOCK) --corner $(CORNER) --out build/blocks

# Crossing corners outside CI, recorded in the design notes. Both runs are
# made even when the first misses a row.
CROSSINGS = ss_cold_low,ss_cold_high,ff_hot_low,ff_bcs_cold,ff_bcs_hot,ss_wcs_cold,ss_wcs_hot

crossings:
	status=0; \
	signoff sim bench/crossings.toml sim startup bufloop tailloop core_iv tail buffer varactor_cv band_switch \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim bench/crossings.toml tune_lo tune_hi --corner ff_steep -j $(JOBS) --out build/crossings/steep || status=1; \
	exit $$status

# ---------------------------------------------------------------- tests
test: test-meas signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

test-meas:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG) -j $(JOBS)

# ---------------------------------------------------------------- not built yet
layout extract model-fit pn-estimate:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 2
