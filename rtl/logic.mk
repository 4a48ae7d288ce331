# ============================================================================
# logic.mk
# Control logic co-simulation library and ring model
# ============================================================================

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

LOGIC_DIR       := build/logic
LOGIC_TOP       := pll_ctrl_cosim
LOGIC_RTL       ?= $(filter-out rtl/integ_path_cosim.sv,$(wildcard rtl/*.sv))
LOGIC_WRAPPER   := tb/$(LOGIC_TOP).sv
LOGIC_LIBRARY   := $(LOGIC_DIR)/$(LOGIC_TOP).so
LOGIC_MODEL     := $(LOGIC_DIR)/ring_model.osdi
LOGIC_VERILATOR := -Wall --top-module $(LOGIC_TOP)

.PHONY: logic-build logic

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

# The same vlnggen traps as in cosim.mk apply: the library is named after the
# first .v argument, and a failed Verilator run still ends with status 0.
logic-build: $(LOGIC_LIBRARY) $(LOGIC_MODEL)

$(LOGIC_LIBRARY): $(LOGIC_RTL) $(LOGIC_WRAPPER) rtl/logic.mk
	rm -rf $(LOGIC_DIR)/$(LOGIC_TOP)_obj_dir $@
	mkdir -p $(LOGIC_DIR)
	ln -sf $(CURDIR)/$(LOGIC_WRAPPER) $(LOGIC_DIR)/$(LOGIC_TOP).v
	cd $(LOGIC_DIR) && CFLAGS= CXXFLAGS= $(COSIM_NGSPICE) vlnggen -- \
	    $(LOGIC_VERILATOR) $(LOGIC_TOP).v $(addprefix $(CURDIR)/,$(LOGIC_RTL)) </dev/null
	test -f $@

# ----------------------------------------------------------------------------
# Ring model
# ----------------------------------------------------------------------------

$(LOGIC_MODEL): model/ring_model.va
	mkdir -p $(@D)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------

logic: logic-build
	$(PYTHON) -m flotik.logicbench
