# LOGIC BENCHES
DV_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/dv)

.PHONY: logic-bench reset-bench dv-rtl-files

logic-bench:
	@mkdir -p $(DV_DIR)/logic
	SIGNOFF_DIR=$(abspath $(DV_DIR)/logic) $(PYTHON) dv/logic_bench.py

reset-bench:
	@mkdir -p $(DV_DIR)/reset
	SIGNOFF_DIR=$(abspath $(DV_DIR)/reset) $(PYTHON) dv/reset_bench.py

# The benches take the RTL list from here, so it always follows rtl/rtl.mk.
dv-rtl-files:
	@echo $(RTL_FILES)
