# ---------------------------------------------------------------------------
# Makefile    build, benches and checks of the IF PGA channel
# ---------------------------------------------------------------------------

CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml, $(CONFIGS))
CORNERS  := typ slow_cold slow_hot fast_cold fast_hot
PYTHON   ?= python3

.PHONY: all build channel check test signoff gds layout extracted admittance sweep tone-calibration short-resistance mismatch-dc clean

all: channel

include rtl/Makefile.inc

build: $(COSIM_VVP)

# ---------------------------------------------------------------------------
# whole channel at typ
# ---------------------------------------------------------------------------
# signoff/pga.toml simulates every block as extracted from its GDS.
channel: build gds
	signoff sim signoff/pga.toml channel --corner typ

# ---------------------------------------------------------------------------
# layout of the analog blocks
# ---------------------------------------------------------------------------
# Always rebuilt, in seconds, because a planted fault patches a script in a
# copy whose build folder may look newer than the patch.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS       := transconductor load input_network trim_dac comparator bias

# gds: each block's GDS alone; layout: also its picture and the floorplan
gds:
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
	    KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/$$block.py -rd out=build/layout/$$block.gds || exit 1; \
	done

layout: gds
	$(PYTHON) -m doc.plots.layout_plot build/layout doc/plots

# extracted blocks for the hand runs
EXTRACTED := $(CURDIR)/build/extracted

extracted: layout
	signoff extract signoff/amplifier.toml $(BLOCKS)

# ---------------------------------------------------------------------------
# datasheet plots
# ---------------------------------------------------------------------------
# Every run is redone, two at a time. Each run folder gets the commit it ran
# at, marked +changes when the design or measurement files differ from it.
PLOT_RUNS    := build/plots
PLOT_AC      := $(addprefix plot-ac-,$(CORNERS))
PLOT_SOURCES := circuits benches layout rtl signoff measure
PLOT_COMMIT   = echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- $(PLOT_SOURCES) || echo +changes)"

.PHONY: plots plot-runs plot-calibration $(PLOT_AC)

plots: build layout
	$(MAKE) -j2 plot-runs
	$(PYTHON) -m doc.plots.make_plots $(PLOT_RUNS)

plot-runs: $(PLOT_AC) plot-calibration

$(PLOT_AC): plot-ac-%:
	signoff sim signoff/pga.toml ac --corner $* -j 1 --out $(PLOT_RUNS)/ac_$*
	$(PLOT_COMMIT) > $(PLOT_RUNS)/ac_$*/commit

plot-calibration: build
	signoff sim signoff/pga.toml calibration --corner typ --samples 0 -j 1 --out $(PLOT_RUNS)/calibration_typ
	$(PLOT_COMMIT) > $(PLOT_RUNS)/calibration_typ/commit

# ---------------------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------------------
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------------------
# design-review runs
# ---------------------------------------------------------------------------
sweep:
	@for corner in $(CORNERS); do \
	    benches/run_corner.sh benches/device_sweep.sp $$corner build/sweep/$$corner || exit 1; \
	    echo "== $$corner"; grep '^L_um' build/sweep/$$corner/run.log || exit 1; \
	done

tone-calibration: build extracted
	EXTRACTED=$(EXTRACTED) benches/tone_calibration.sh typ slow_cold

short-resistance: extracted
	@for corner in $(CORNERS); do \
	    EXTRACTED=$(EXTRACTED) benches/run_corner.sh benches/block_input_short.sp $$corner build/short/$$corner || exit 1; \
	    echo "$$corner $$(grep '^short_' build/short/$$corner/run.log | tr '\n' ' ')"; \
	done

mismatch-dc: extracted
	EXTRACTED=$(EXTRACTED) benches/mismatch_dc.sh 10 typ slow_cold fast_cold

.PHONY: trim-range mismatch-ac linearity crossed flow

trim-range: build extracted
	EXTRACTED=$(EXTRACTED) benches/trim_range.sh 10 slow_cold fast_cold

mismatch-ac: extracted
	EXTRACTED=$(EXTRACTED) benches/mismatch_ac.sh 5 typ

linearity: extracted
	EXTRACTED=$(EXTRACTED) benches/linearity.sh typ slow_cold

# crossed corners are hand runs only and stay out of every configuration
crossed: build extracted
	EXTRACTED=$(EXTRACTED) benches/crossed.sh

admittance: extracted
	benches/admittance.sh typ

# ---------------------------------------------------------------------------
# channel model
# ---------------------------------------------------------------------------
# The model bench also replays the trim search on each corner's own
# mismatch samples of the output and comparator offsets.
.PHONY: model range-error

model: layout
	@for corner in $(CORNERS); do \
	    signoff sim signoff/pga.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done

# Phase spreads of the last sign-off run at every corner and of the
# mismatch-ac samples, both on the extracted amplifier.
range-error:
	@test -f build/signoff/pga/spec/values.csv || { echo "range-error: run make signoff first" >&2; exit 1; }
	@test -d build/mismatch_ac/typ || { echo "range-error: run make mismatch-ac first" >&2; exit 1; }
	$(PYTHON) -m model.range_error \
	    $$(awk -F, '$$1 == "phase" { printf "%s=%s ", $$2, $$3 }' build/signoff/pga/spec/values.csv) \
	    $$(for folder in build/mismatch_ac/typ/seed*; do \
	        printf 'mismatch_%s=%s ' $$(basename $$folder) \
	            $$($(PYTHON) -m measure.ac_figures $$folder | sed -n 's/^phase_spread_deg = //p'); \
	    done)

# ---------------------------------------------------------------------------
# calibration logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
flow:
	flow/run.sh

clean:
	rm -rf build
