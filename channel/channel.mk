# CHANNEL
.PHONY: channel

# The netlist and the plot are regenerated every time, because the loss fit and the echo
# placement run ngspice and depend on more than params.toml.
channel:
	$(PYTHON) channel/generate.py
	$(PYTHON) channel/plot_loss.py
