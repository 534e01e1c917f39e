CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_CORNERS := ff_hot_1v62 ss_cold_rc_low
CROSSINGS_BENCHES := pixel ladder bias noise stability strongarm preamp cds_amp
CROSSINGS_DIR := build/crossings
CROSSINGS_RUNS := $(foreach corner,$(CROSSINGS_CORNERS),$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_DIR)/$(corner)/$(bench).status))

.PHONY: crossings crossings-runs

# The commit is read before the runs, and the page itself does not count as a change.
crossings:
	rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	git rev-parse --short=12 HEAD > $(CROSSINGS_DIR)/commit
	git status --porcelain -- . ':(exclude)doc/crossings.rst' > $(CROSSINGS_DIR)/changes
	$(MAKE) --no-print-directory -j2 crossings-runs
	$(PYTHON) -m lynrow.crossings --config $(CROSSINGS_CONFIG) --limits signoff/lynrow.limits.toml \
		--runs $(CROSSINGS_DIR) --benches $(CROSSINGS_BENCHES) --command "make crossings" \
		--commit $$(cat $(CROSSINGS_DIR)/commit) $$(test -s $(CROSSINGS_DIR)/changes && echo --modified) \
		--output doc/crossings.rst

crossings-runs: $(CROSSINGS_RUNS)

# a failed run is recorded in its .status and reported by lynrow.crossings, so make goes on
$(CROSSINGS_DIR)/%.status:
	@mkdir -p $(@D)
	@echo "signoff sim $(CROSSINGS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*))"
	@signoff sim $(CROSSINGS_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 \
		--out $(CROSSINGS_DIR)/runs/$* > $(CROSSINGS_DIR)/$*.sim 2>&1; echo $$? > $@.part
	@cat $(CROSSINGS_DIR)/$*.sim
	@log=$(CROSSINGS_DIR)/runs/$*/spec/$(notdir $*)/$(patsubst %/,%,$(dir $*))/run.log; \
		if [ -f $$log ]; then cat $$log $$(ls $${log%run.log}post.log 2>/dev/null) > $(CROSSINGS_DIR)/$*.log; fi
	@mv $@.part $@
