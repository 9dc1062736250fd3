# ---------------------------------------------------------------------------
# Makefile.inc    build and check rules of the calibration logic
# ---------------------------------------------------------------------------
# Paths are relative to the repository root, where the including Makefile runs.

LOGIC_SOURCES := rtl/calibration.sv
COSIM_SOURCES := rtl/calibration_cosim.sv $(LOGIC_SOURCES)
COSIM_VVP     := build/rtl/calibration_cosim.vvp
LOGIC_CORNERS := typ slow_cold slow_hot fast_cold fast_hot

# co-simulation image
# Written under a temporary name and renamed, because ngspice runs may be
# loading the previous image.
$(COSIM_VVP): $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s calibration_cosim -o $@.tmp $(COSIM_SOURCES)
	mv -f $@.tmp $@

# testbench and reset test
.PHONY: logic-bench
logic-bench:
	tb/run_logic.sh

# synthesis check
.PHONY: logic-synth
logic-synth:
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $(LOGIC_SOURCES); synth -top calibration"

# harness against an ideal comparator, every corner
.PHONY: logic-cosim-check
logic-cosim-check: $(COSIM_VVP)
	for corner in $(LOGIC_CORNERS); do tb/run_cosim_check.sh $$corner || exit 1; done
