PLOTS_RESULTS ?= build/signoff/lynrow

.PHONY: plots

# reads the results of a whole signoff run of signoff/lynrow.toml, and runs nothing itself
plots: build/python.stamp
	$(PYTHON) -m lynrow.plots --results $(PLOTS_RESULTS) --limits signoff/lynrow.limits.toml --output doc
