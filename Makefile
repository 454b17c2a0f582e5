CONFIG := signoff/mobkern.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_DEPS := numpy==2.4.6 pytest==8.3.4
PYTHON_EXE ?= python3

.PHONY: test deps pytest pending signoff sim gmid layout layout-png clean

test: layout pytest pending signoff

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

layout:
	$(PYTHON_EXE) scripts/prestage_core_layout.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/prestage_core.gds doc/prestage_core_layout.png 1000

clean:
	rm -rf build
