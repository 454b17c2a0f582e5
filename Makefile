CONFIG := signoff/mobkern.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_DEPS := numpy==2.4.6 pytest==8.3.4

.PHONY: test deps pytest pending signoff sim gmid clean

test: pytest pending signoff

deps:
	python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_DEPS)

pytest:
	python3 -m pytest -q tests

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

# every configuration runs, and any one that fails fails the target
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: deps
	signoff sim $(CONFIG) twotone --corner tt --samples 0

gmid:
	python3 scripts/gmid.py

clean:
	rm -rf build
