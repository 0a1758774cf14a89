# LINK MODEL
# model-params runs the model bench's block simulations at tt through signoff and stops after the
# CTLE code sweep, writing the parameter set that the logic bench reads.
MODEL_CASE := tests/cases/model_tt.json

.PHONY: model-params model-tt search-study

model-params: netlist layout
	@mkdir -p tests/cases
	rm -f $(MODEL_CASE)
	-MODEL_PARAMS_ONLY=$(CURDIR)/$(MODEL_CASE) signoff sim signoff/gumtap.toml model --corner tt --out build/model-params -j 1
	@test -s $(MODEL_CASE) || { echo "model-params: $(MODEL_CASE) was not written"; exit 1; }
	$(PYTHON) -c "import sys; sys.path.insert(0, '.'); from model.params import Params; Params.load('$(MODEL_CASE)')"

model-tt: netlist layout
	signoff sim signoff/gumtap.toml model --corner tt --out build/model-tt -j 1

# search-study writes the parameter sets of tt, ss and ff and ranks the placement rules on their
# cursors at CTLE codes 5 to 7. STUDY_PARAMS names existing parameter files instead, which skips
# the block simulations.
STUDY_DIR := build/search-study
STUDY_PARAMS ?=
STUDY_FILES = $(if $(STUDY_PARAMS),$(STUDY_PARAMS),$(foreach corner,tt ss ff,$(STUDY_DIR)/params_$(corner).json))

search-study: $(if $(STUDY_PARAMS),,netlist layout)
	@mkdir -p $(STUDY_DIR)
	$(if $(STUDY_PARAMS),,for corner in tt ss ff; do \
	  rm -f $(CURDIR)/$(STUDY_DIR)/params_$$corner.json; \
	  MODEL_PARAMS_ONLY=$(CURDIR)/$(STUDY_DIR)/params_$$corner.json \
	    signoff sim signoff/gumtap.toml model --corner $$corner --out $(STUDY_DIR)/$$corner -j 1 > $(STUDY_DIR)/$$corner.log 2>&1; \
	  test -s $(STUDY_DIR)/params_$$corner.json || { echo "search-study: no parameter set at $$corner"; exit 1; }; \
	done)
	$(PYTHON) model/search_study.py $(STUDY_FILES) --codes 5 6 7 > $(STUDY_DIR)/study.txt && cat $(STUDY_DIR)/study.txt
	$(PYTHON) model/search_study.py $(STUDY_FILES) --codes 7 --lf-zero 25e6 --lf-ratio 1.3 > $(STUDY_DIR)/study_lf.txt \
	  && cat $(STUDY_DIR)/study_lf.txt
