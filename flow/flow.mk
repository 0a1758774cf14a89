# PLACE AND ROUTE
FLOW_REPORT := build/flow/logs/sky130hd/gumtap_logic/base/6_report.log
FLOW_SOURCES := $(shell $(PYTHON) flow/flow_bench.py --inputs)

.PHONY: flow flow-bench

# The stock OpenROAD flow into build/flow, ending at the routed database and its final timing report.
# It reruns only when the RTL or the flow's own files change. Its figures are recorded in
# flow/result.txt with the digest of its inputs, and the flow bench reads that record.
flow: $(FLOW_REPORT)
	$(PYTHON) flow/flow_bench.py --record

$(FLOW_REPORT): $(FLOW_SOURCES)
	flow/run.sh

flow-bench: flow
	signoff sim signoff/gumtap.toml flow -j 1
