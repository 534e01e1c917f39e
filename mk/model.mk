MODEL_PARAMETERS ?= build/signoff/lynrow/spec/model/tt/parameters.json

.PHONY: model spectrum

# the model bench alone at tt, as signoff runs it
model: build
	signoff sim signoff/lynrow.toml model --corner tt --out build/sim/model_tt

# bins of the default Landau spectrum, with the parameters of a model bench run
spectrum: build/python.stamp
	$(PYTHON) -m lynrow.spectrum --parameters $(MODEL_PARAMETERS) --png doc/spectrum.png
