DECODE_BUILD := build/decode
DECODE_SAMPLES ?= 30

.PHONY: decode-mismatch decode-staircase

# The decode row with 30 samples at each end corner, outside CI. signoff sim exits non-zero when a
# sample misreads a row, so both corners are run before the status is returned.
decode-mismatch: build
	@mkdir -p $(DECODE_BUILD)
	@status=0; for corner in ss_cold ff_hot; do \
		rm -rf $(DECODE_BUILD)/mismatch_$$corner; \
		echo "signoff sim signoff/lynrow.toml decode_mismatch --corner $$corner --samples $(DECODE_SAMPLES)"; \
		signoff sim signoff/lynrow.toml decode_mismatch --corner $$corner --samples $(DECODE_SAMPLES) -j 2 \
			--out $(DECODE_BUILD)/mismatch_$$corner || status=1; \
	done; exit $$status

# T1 of the decode slice from a fine staircase at tt, to set against the whole-column thresholds bench
decode-staircase: build
	rm -rf $(DECODE_BUILD)/staircase_tt
	signoff sim benches/full_form.toml decode_staircase --corner tt -j 1 --out $(DECODE_BUILD)/staircase_tt
