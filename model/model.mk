# LINK MODEL
# model-params runs the model bench's block simulations at tt through signoff and stops after the
# CTLE code sweep, writing the parameter set that the logic bench reads.
MODEL_CASE := tests/cases/model_tt.json

.PHONY: model-params model-tt

model-params: netlist
	@mkdir -p tests/cases
	rm -f $(MODEL_CASE)
	-MODEL_PARAMS_ONLY=$(CURDIR)/$(MODEL_CASE) signoff sim signoff/gumtap.toml model --corner tt --out build/model-params -j 1
	@test -s $(MODEL_CASE) || { echo "model-params: $(MODEL_CASE) was not written"; exit 1; }
	$(PYTHON) -c "import sys; sys.path.insert(0, '.'); from model.params import Params; Params.load('$(MODEL_CASE)')"

model-tt: netlist
	signoff sim signoff/gumtap.toml model --corner tt --out build/model-tt -j 1
