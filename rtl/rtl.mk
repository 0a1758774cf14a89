# Logic sources in elaboration order, for lint, synthesis and the benches
RTL_FILES := \
	rtl/gumtap_reset_sync.sv \
	rtl/gumtap_clock_gate.sv \
	rtl/gumtap_gearbox.sv \
	rtl/gumtap_word_stats.sv \
	rtl/gumtap_sar.sv \
	rtl/gumtap_lms_tap.sv \
	rtl/gumtap_offset_cal.sv \
	rtl/gumtap_adapt.sv \
	rtl/gumtap_sliding_search.sv \
	rtl/gumtap_prbs7_checker.sv \
	rtl/gumtap_thresholds.sv \
	rtl/gumtap_sequencer.sv \
	rtl/gumtap_regs.sv \
	rtl/gumtap_logic.sv

YOSYS ?= yosys
RTL_LINT_LOG ?= build/rtl/lint.log
# The clock gate is the kit's cell in synthesis, read here as a black box from its Liberty.
RTL_LINT_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl-lint

# Yosys exits non-zero on any error. A latch left by proc fails the select,
# and an always_comb latch, which read_slang leaves as a loop, fails check.
rtl-lint: $(RTL_FILES)
	@mkdir -p $(dir $(RTL_LINT_LOG))
	$(YOSYS) -q -l $(RTL_LINT_LOG) -p "read_liberty -lib $(RTL_LINT_LIBERTY); read_slang -D SYNTHESIS $(RTL_FILES); hierarchy -check -top gumtap_logic; proc; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$sr; \
	  check -assert; synth -top gumtap_logic; check -assert; stat"
	@echo "rtl-lint: no latch, no error (log in $(RTL_LINT_LOG))"
