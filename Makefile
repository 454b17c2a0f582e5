CONFIG := signoff/mobkern.toml

.PHONY: test pytest pending signoff sim gmid clean

test: pytest pending signoff

pytest:
	python3 -m pytest -q tests

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) twotone --corner tt --samples 0

gmid:
	python3 scripts/gmid.py

clean:
	rm -rf build
