PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
U_DC ?= 0.5

.PHONY: packages modulator test unit signoff pending tables crossings

packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

modulator: packages
	signoff sim signoff/suipa.toml modulator_dc --corner tt --samples 0 --at u_dc=$(U_DC)

test: packages
	@status=0; \
	$(MAKE) --no-print-directory pending || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

tables:
	cd tools && $(PYTHON) gmid.py --out ../data/gmid

crossings: packages
	$(PYTHON) tools/crossings.py
