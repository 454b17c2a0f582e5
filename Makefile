CONFIG := signoff/mobkern.toml
PYTHON_EXE ?= python3

.PHONY: test pytest pending signoff sim gmid layout layout-png clean

test: layout pytest pending signoff

pytest:
	python3 -m pytest -q tests

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)
	signoff run signoff/prestage_core.toml

sim:
	signoff sim $(CONFIG) twotone --corner tt --samples 0

gmid:
	python3 scripts/gmid.py

layout:
	$(PYTHON_EXE) scripts/prestage_core_layout.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/prestage_core.gds doc/prestage_core_layout.png 1000

clean:
	rm -rf build
