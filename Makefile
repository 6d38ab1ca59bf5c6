# ============================================================================
# Makefile  daily calls for the Laitune VCO
# ============================================================================
CONFIG ?= signoff/laitune.toml
CORNER ?= tt
BAND   ?= lo
VTUNE  ?= 0.6
JOBS   ?= 8
BLOCK  ?= tail
OUT    ?= build/$@/$(CORNER)

band_sel = $(if $(filter hi,$(BAND)),1,0)

.PHONY: reference sim tune-curve core-iv block ripple idle restart tune-return plots estimate-plot oxide-rail test test-meas signoff layout extract kit-rules layout-png model-fit pn-estimate crossings

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The make variables are checked before anything is built or simulated
check = tclsh scripts/args.tcl -config $(CONFIG)

# ---------------------------------------------------------------- benches
# Each target that simulates the drawn core depends on its reduced
# netlist, which is rebuilt when it is missing or older than its sources.
# OUT gives a run its own folder, so that two runs can go side by side.
sim:
	$(check) -corner $(CORNER) -band $(BAND) -vtune $(VTUNE)
	$(MAKE) --no-print-directory $(REDUCED)
	signoff sim $(CONFIG) sim --corner $(CORNER) --at vtune_v=$(VTUNE) --at band_sel=$(band_sel) --out $(OUT)

tune-curve:
	$(check) -corner $(CORNER) -band $(BAND)
	$(MAKE) --no-print-directory $(REDUCED)
	signoff sim $(CONFIG) tune_$(BAND) --corner $(CORNER) --out $(OUT)

core-iv:
	$(check) -corner $(CORNER)
	$(MAKE) --no-print-directory $(REDUCED)
	signoff sim $(CONFIG) core_iv --corner $(CORNER) --out $(OUT)

# BLOCK is tail, buffer, varactor_cv or band_switch
block:
	tclsh scripts/args.tcl -config bench/blocks/blocks.toml -corner $(CORNER)
	signoff sim bench/blocks/blocks.toml $(BLOCK) --corner $(CORNER) --out build/blocks

# Datasheet figures without a row: dynamic pushing and the EN-low current.
# The mirror's gate filter has a time constant of tens of microseconds, so
# the ripple runs at and below 1 MHz give the frozen-gate pushing, which the
# report prints apart. SCHEMATIC=1 runs these benches on the schematic core
# while the drawn core lags it.
RIPPLE_HZ = 1e5,1e6,5e6
FROZEN_HZ = 1e5,1e6
GAPS_NS   = 3,20,60

view_flag    = $(if $(SCHEMATIC),--schematic)
core_netlist = $(if $(SCHEMATIC),@true,$(MAKE) --no-print-directory $(REDUCED))

ripple:
	$(check) -corner $(CORNER)
	$(core_netlist)
	mkdir -p build/ripple
	status=0; \
	signoff sim bench/datasheet.toml ripple --corner $(CORNER) --at ripple_hz=$(RIPPLE_HZ) -j 2 $(view_flag) \
	  --out build/ripple/$(CORNER) >build/ripple/$(CORNER).log 2>&1 || status=1; \
	cat build/ripple/$(CORNER).log; \
	tclsh scripts/ripple_report.tcl -frozen $(FROZEN_HZ) build/ripple/$(CORNER).log || status=1; \
	exit $$status

idle:
	$(check) -corner $(CORNER)
	$(MAKE) --no-print-directory $(REDUCED)
	signoff sim bench/datasheet.toml idle --corner $(CORNER) --out build/idle/$(CORNER)

# Start-up after an EN-low gap of GAPS_NS, t90 after the second edge
restart:
	$(check) -corner $(CORNER)
	$(core_netlist)
	signoff sim bench/datasheet.toml restart --corner $(CORNER) --at gap_ns=$(GAPS_NS) -j 2 $(view_flag) \
	  --out build/restart/$(CORNER)

# The coarse tune sweep that reads its first point (0.1 V) again at the
# end, run at ss in the high band, where the tail gate's slow offsets move
# the frequency most
tune-return:
	$(check) -corner $(CORNER) -band $(BAND)
	$(core_netlist)
	signoff sim bench/datasheet.toml tune_return --corner $(CORNER) --at band_sel=$(band_sel) $(view_flag) \
	  --out build/tune_return/$(CORNER)_$(BAND)

# Datasheet plots in doc/, outside CI. The script needs Python with
# matplotlib, numpy and Pillow, and the model bench needs OpenVAF, so both
# are checked before the long runs. A missed model row makes signoff sim
# exit non-zero, so its status is dropped, and the script still fails on a
# run without pn_curve.csv.
PLOT_MODULES = matplotlib numpy PIL

plots:
	@for module in $(PLOT_MODULES); do \
	  python3 -c "import $$module" 2>/dev/null || { echo "make: plots needs the Python module $$module (pip install matplotlib numpy pillow)" >&2; exit 1; }; \
	done
	@command -v openvaf >/dev/null || { echo "make: plots needs OpenVAF (openvaf) for the model bench" >&2; exit 1; }
	$(MAKE) --no-print-directory $(REDUCED)
	rm -rf build/plots
	signoff sim $(CONFIG) tune_lo tune_hi --corner tt,ss,ff,ss_hot -j 2 --out build/plots/tune
	signoff sim $(CONFIG) startup --corner tt --out build/plots/startup
	signoff sim $(CONFIG) model --corner tt,ss,ff,ss_hot -j 2 --out build/plots/model || true
	python3 scripts/plots.py build/plots doc

# The whole estimate against offset at its worst point, from the runs of
# make pn-estimate, which must have run first
estimate-plot: MODEL_OUT ?= build/model
estimate-plot:
	@for module in $(PLOT_MODULES); do \
	  python3 -c "import $$module" 2>/dev/null || { echo "make: estimate-plot needs the Python module $$module (pip install matplotlib numpy pillow)" >&2; exit 1; }; \
	done
	python3 scripts/plots.py --estimate $(MODEL_OUT)/estimate doc

# Peak oxide voltage with vtune held at the supply, as an unlocked loop
# leaves it, on the extracted core. It has no row, so CI leaves it out.
# signoff sim reports the oxide row as not measured in this mode and exits
# 1, so the target passes only when the figure itself was printed.
oxide-rail:
	$(check) -corner $(CORNER)
	$(MAKE) --no-print-directory $(REDUCED)
	mkdir -p build/oxide_rail
	signoff sim $(CONFIG) oxide --corner $(CORNER) --at rail=1 --out build/oxide_rail/$(CORNER) \
	  >build/oxide_rail/$(CORNER).log 2>&1 || true
	cat build/oxide_rail/$(CORNER).log
	grep -q 'oxide_rail_v=[0-9]' build/oxide_rail/$(CORNER).log

# Crossing corners outside CI, recorded in the design notes. Both runs are
# made even when the first misses a row. The varactor's C-V bench has no
# supply, which the sign-off refuses at corners that set one, so the
# varactor is seen at the crossings through the VCO benches.
CROSSINGS = ss_cold_low,ss_cold_high,ff_hot_low,ff_bcs_cold,ff_bcs_hot,ss_wcs_cold,ss_wcs_hot

crossings: $(REDUCED)
	status=0; \
	signoff sim bench/crossings.toml sim startup bufloop tailloop core_iv tail buffer band_switch \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim bench/crossings.toml tune_lo tune_hi --corner ff_steep -j $(JOBS) --out build/crossings/steep || status=1; \
	exit $$status

# ---------------------------------------------------------------- tests
# The drawn core is built from source before either configuration runs.
# The tcltest cases take one core for about two minutes, so they run beside
# the sign-off, and their report is printed when it ends.
test: layout extract kit-rules
	@status=0; mkdir -p build; \
	tclsh tests/all.tcl > build/test-meas.out 2>&1 & meas=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$meas || status=1; \
	echo "---- tcltest"; cat build/test-meas.out; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

test-meas:
	tclsh tests/all.tcl

# Both configurations run even when one fails, so CI prints both. The
# core's own checks (DRC, LVS, extraction and its oscillator deck) need a
# few cores for about seven minutes, so they run beside the VCO's benches,
# which keep every core busy for most of an hour; the core's report is
# printed when the VCO's ends.
signoff:
	status=0; mkdir -p build/signoff; \
	signoff run signoff/laitune_core.toml -j $(JOBS) > build/signoff/laitune_core.out 2>&1 & core=$$!; \
	signoff run signoff/laitune.toml -j $(JOBS) || status=1; \
	wait $$core || status=1; \
	cat build/signoff/laitune_core.out; \
	tclsh scripts/runtimes.tcl build/signoff || status=1; \
	exit $$status

# ---------------------------------------------------------------- drawn core
# make layout and make extract always rebuild. The file targets rebuild
# only what is missing or older than its sources, for the benches.
GDS     = build/layout/laitune_core.gds
REDUCED = build/extracted/laitune_core_reduced.spice
CORE_SOURCES = layout/laitune_core.tcl layout/extblock.tcl \
  layout/netlist.tcl $(addprefix ip/laitune_,$(addsuffix .spice,core gm tail varactor band_switch))

define draw
rm -rf build/layout && mkdir -p build/layout
cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/laitune_core.tcl </dev/null >magic.log 2>&1
test -s $(GDS)
tclsh layout/extblock.tcl $(GDS) $(GDS)
endef

define reduce
signoff extract signoff/laitune_core.toml -D reduced= laitune_core
tclsh layout/reduce.tcl build/extracted/laitune_core.spice $(REDUCED) build/layout/laitune_core.routes
endef

layout:
	$(draw)

extract:
	$(reduce)

$(GDS): $(CORE_SOURCES)
	$(draw)

$(REDUCED): $(GDS) layout/reduce.tcl signoff/laitune_core.toml
	$(reduce)

# Reduced netlist against Magic's fingers with the same route resistors,
# 80 ns at tt, low band, vtune 0.6 V, outside CI. Both runs are made even
# when the first fails.
REFERENCE = build/reduce/reference

reference: $(REDUCED)
	mkdir -p $(REFERENCE)
	tclsh layout/reduce.tcl -fingers build/extracted/laitune_core.spice $(REFERENCE)/laitune_core_fingers.spice build/layout/laitune_core.routes
	status=0; \
	for form in reduced fingers; do \
	  netlist=$$(test $$form = reduced && echo build/extracted/laitune_core_reduced.spice || echo $(REFERENCE)/laitune_core_fingers.spice); \
	  start=$$(date +%s); \
	  signoff sim bench/reference.toml reference --corner tt -D netlist=$$netlist --out $(REFERENCE)/$$form \
	    >$(REFERENCE)/$$form.log 2>&1 || status=1; \
	  echo "$$form: $$(grep -h 'ref_' $(REFERENCE)/$$form.log | tr '\n' ' ') $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

kit-rules:
	test -s build/layout/laitune_core.gds
	rm -f build/layout/laitune_core_flat.cif
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cifdump.tcl </dev/null >cifdump.log 2>&1
	tclsh layout/kitrules.tcl build/layout/laitune_core_flat.cif

layout-png: $(GDS)
	@$(PYTHON_EXE) -c "import klayout.lay" 2>/dev/null || { echo "make: layout-png needs the KLayout Python module under PYTHON_EXE" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(GDS) doc/laitune_core.png

# ---------------------------------------------------------------- tank model
LOCKED_CORNERS = tt ss ff ss_hot
comma := ,
space := $(subst ,, )

# signoff sim exits non-zero when a row is missed, and the report then
# still prints the figures. The report fails on its own when a figure is
# missing.

# One corner: the fitted model's parameters beside the agreement
model-fit pn-estimate: MODEL_OUT ?= build/model
model-fit:
	$(check) -corner $(CORNER)
	$(MAKE) --no-print-directory $(REDUCED)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT)/fit || true
	tclsh scripts/model_report.tcl fit $(MODEL_OUT)/fit/spec/model/$(CORNER)

# The whole phase-noise estimate at every locked corner, both bands and
# vtune 0.1, 0.45 and 1.1 V, from the model_noise and tail_noise benches of
# bench/datasheet.toml, outside CI on the extracted core. At tt the tail
# bench took 52 minutes of one core and the model bench 12 (build/n, commit
# 4dfb4d2); the other corners have not been run with these benches.
pn-estimate:
	$(core_netlist)
	signoff sim bench/datasheet.toml model_noise tail_noise --corner $(subst $(space),$(comma),$(LOCKED_CORNERS)) -j $(JOBS) $(view_flag) --out $(MODEL_OUT)/estimate || true
	tclsh scripts/model_report.tcl estimate $(MODEL_OUT)/estimate $(MODEL_OUT)/estimate $(LOCKED_CORNERS)
