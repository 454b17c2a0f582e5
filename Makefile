CONFIG := signoff/mobkern.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_DEPS := numpy==2.4.6 pytest==8.3.4 matplotlib==3.11.2
PYTHON_EXE ?= python3
VALUES ?= build/signoff/mobkern/spec/values.csv
SWEEP ?= build/signoff/mobkern/spec/model/tt

.PHONY: test deps pytest pending signoff sim model gmid gds layout layout-png datasheet-plots crossings mismatch linearizer-corners wakeup-characterisation clean

test: layout model pytest pending signoff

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

gds:
	$(PYTHON_EXE) scripts/prestage_core_layout.py

# the mixer's rows simulate the extraction with its fingers merged
layout: gds
	signoff extract signoff/prestage_core.toml prestage_core
	python3 scripts/merge_fingers.py build/extracted/prestage_core.spice build/extracted/prestage_core_merged.spice

layout-png: gds
	$(PYTHON_EXE) scripts/layout_png.py build/gds/prestage_core.gds doc/prestage_core_layout.png 1000

# the plots read the values and the model bench's level sweep at tt of a whole signoff run
# of $(CONFIG), which make signoff leaves
datasheet-plots: deps layout-png
	python3 scripts/datasheet_plots.py $(VALUES) $(SWEEP)

# runs outside CI
CROSSINGS := ss_cold_low,ff_low_hot,tt_high,tt_low,sf,fs
CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

# every step runs even where an earlier one misses a row, and the target fails if any did
crossings: deps layout
	@status=0; \
	signoff sim scripts/crossings/mobkern.toml function ifband startup powerdown wakeup --corner $(CROSSINGS) --samples 0 --out build/crossings/mobkern || status=1; \
	signoff sim scripts/crossings/mobkern_schematic.toml headroom --corner $(CROSSINGS) --out build/crossings/schematic || status=1; \
	signoff sim scripts/crossings/prestage_core.toml core --corner $(CROSSINGS) --out build/crossings/core || status=1; \
	exit $$status

mismatch: deps layout
	@status=0; \
	signoff sim $(CONFIG) twotone --corner tt --samples 30 --seed 7 --out build/mismatch || status=1; \
	python3 scripts/even_pair_mismatch.py --samples 16 || status=1; \
	exit $$status

linearizer-corners: deps layout
	signoff sim $(CONFIG) linearizer --corner $(CORNERS) --samples 0 --out build/linearizer

model: build/model/mobkern.osdi

build/model/mobkern.osdi: model/mobkern.va
	mkdir -p build/model
	openvaf model/mobkern.va -o $@

wakeup-characterisation: deps layout
	python3 scripts/wakeup_characterisation.py --corners $(CORNERS) --out build/wakeup_characterisation
	python3 scripts/wakeup_plot.py build/wakeup_characterisation doc/plots/wakeup.png

clean:
	rm -rf build
