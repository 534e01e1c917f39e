PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# At most four simulations at a time. With eight on this machine they slow each other down: a
# threshold1 sample takes 54 s alone and 65 to 113 s among seven others, which alone can carry
# the CPU time of the run past its budget.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all build column test pytest signoff stimulus gmid clean

all: build

build: build/python.stamp rtl

# the Python packages that the measurement code, the tests and the layout script import
build/python.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include $(wildcard mk/*.mk)

stimulus:
	$(PYTHON) -m lynrow.stimulus

gmid:
	$(PYTHON) -m lynrow.gmid --corner tt

column: build
	signoff sim signoff/lynrow.toml column --corner tt
	$(PYTHON) -m lynrow.column_post --dir build/signoff/lynrow.sim.column/spec/column/tt --vdd 1.8 --table

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done
	@echo "pending:"; cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
