# PLACE AND ROUTE
FLOW_REPORT := build/flow/logs/sky130hd/gumtap_logic/base/6_report.log
FLOW_RESULTS := build/flow/results/sky130hd/gumtap_logic/base
FLOW_REPORTS := build/flow/reports/sky130hd/gumtap_logic/base
FLOW_SOURCES := $(shell $(PYTHON) flow/flow_bench.py --inputs)
POWER_SOURCES := $(shell $(PYTHON) flow/flow_bench.py --power-inputs)
ACTIVITY := build/activity
POWER_MODES := training mission
POWER_REPORTS := $(foreach mode,$(POWER_MODES),$(FLOW_REPORTS)/7_power_$(mode).rpt)

.PHONY: flow flow-bench

# The stock OpenROAD flow into build/flow, ending at the routed database and its final timing report.
# It reruns only when the RTL or the flow's own files change. Its figures are recorded in
# flow/result.txt with the digest of its inputs, and the flow bench reads that record.
flow: $(FLOW_REPORT) $(POWER_REPORTS)
	$(PYTHON) flow/flow_bench.py --record

$(FLOW_REPORT): $(FLOW_SOURCES)
	flow/run.sh

# POWER WITH SIMULATED ACTIVITY
# The logic bench's waveforms of training and mission mode, moved onto the routed netlist's pins
# and read by OpenSTA at both corners. The waveforms stay in build/ and are never committed.
$(ACTIVITY)/training.vcd $(ACTIVITY)/mission.vcd &: $(POWER_SOURCES)
	$(PYTHON) dv/power_waves.py --out $(ACTIVITY)

$(ACTIVITY)/%.pins.vcd: $(ACTIVITY)/%.vcd flow/activity.py $(FLOW_REPORT)
	$(PYTHON) flow/activity.py --netlist $(FLOW_RESULTS)/6_final.v --vcd $< --out $@ --summary $(ACTIVITY)/$*.coverage

$(FLOW_REPORTS)/7_power_%.rpt: $(ACTIVITY)/%.pins.vcd flow/power.tcl $(FLOW_REPORT)
	rm -f $@ $@.tmp
	POWER_VCD=$(abspath $<) POWER_REPORT=$(abspath $@).tmp flow/run.sh run \
	  RUN_SCRIPT=$(abspath flow/power.tcl) RUN_LOG_NAME_STEM=7_power_$*
	mv $@.tmp $@

.SECONDARY: $(foreach mode,$(POWER_MODES),$(ACTIVITY)/$(mode).pins.vcd)

flow-bench: flow
	signoff sim signoff/gumtap.toml flow -j 1
