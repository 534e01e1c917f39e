MODEL_PARAMETERS ?= build/signoff/lynrow/spec/model/tt/parameters.json

.PHONY: model spectrum

# the model bench alone at tt, as signoff runs it
model: build
	signoff sim signoff/lynrow.toml model --corner tt --out build/sim/model_tt

# bins of the default Landau spectrum, with the parameters of a model bench run
spectrum: build/python.stamp
	$(PYTHON) -m lynrow.spectrum --parameters $(MODEL_PARAMETERS) --png doc/spectrum.png

TERMS_BUILD := build/terms
TERMS_CORNERS := ss_cold tt ff_hot

.PHONY: terms

# block runs at every corner, each threshold's error by term and the taps centred from them,
# outside CI
terms: build
	@mkdir -p $(TERMS_BUILD)
	for corner in $(TERMS_CORNERS); do \
		signoff sim benches/full_form.toml model_terms --corner $$corner -j 1 --out $(TERMS_BUILD)/$$corner \
			> $(TERMS_BUILD)/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m lynrow.terms $(foreach corner,$(TERMS_CORNERS),$(corner)=$(TERMS_BUILD)/$(corner)/spec/model_terms/$(corner)/parameters.json) \
		--centre | tee $(TERMS_BUILD)/terms.rst
