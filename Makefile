# ============================================================================
# Makefile  Build, bench and sign-off targets of Flotik
# ============================================================================

PYTHON  ?= python3
BUILD   := build
CORNER  ?= tt

include rtl/cosim.mk
include rtl/logic.mk

.PHONY: all build model cosim test pytest rtl-test reset-test signoff loop plots swaps clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
build: model cosim logic-build

model: $(BUILD)/model/qosc.osdi

$(BUILD)/model/qosc.osdi: model/qosc.va
	mkdir -p $(@D)
	openvaf $< -o $@


# ----------------------------------------------------------------------------
# Benches and tests
# ----------------------------------------------------------------------------
# The closed transistor loop at one corner, outside sign-off
loop: build
	$(PYTHON) -m flotik.loopbench --corner $(CORNER)

# Datasheet plots from the last loop run at CORNER (committed under doc/plots)
plots:
	$(PYTHON) -m flotik.plots $(BUILD)/loop/$(CORNER) doc/plots $(CORNER)

# Loop closure with behavioural blocks, swapping in transistors (STAGE 0 to 8)
STAGE ?= 0
swaps: build
	$(PYTHON) -m flotik.swaps --corner $(CORNER) --stage $(STAGE)

pytest:
	$(PYTHON) -m pytest -q tests

rtl-test: tb-integ reset-test

# Icarus reset test of the whole control logic
reset-test:
	mkdir -p $(BUILD)/reset
	iverilog -g2012 -Wall -o $(BUILD)/reset/pll_ctrl_reset_tb.vvp $(LOGIC_RTL) tb/pll_ctrl_reset_tb.sv
	vvp -n $(BUILD)/reset/pll_ctrl_reset_tb.vvp

signoff: build
	signoff run signoff/flotik.toml

test: build pytest rtl-test signoff

clean:
	rm -rf $(BUILD)

# Ring tuning at every gain code, every band's ends and the sweep codes (doc/notes/ring.rst)
.PHONY: osc-sweep
osc-sweep:
	$(PYTHON) -m flotik.oscbench sweep --corner $(CORNER) --folder $(BUILD)/osc/sweep_$(CORNER)
