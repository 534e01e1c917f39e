.PHONY: logic-bench rtl-test

# the command bench logic of signoff/lynrow.toml, outside signoff; exits 1 on any failure or unknown output
logic-bench:
	$(PYTHON) -m lynrow.logic_bench --dir build/logic --check

rtl-test: logic-bench
