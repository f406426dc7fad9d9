PYTHON ?= python3
U_DC ?= 0.5

.PHONY: packages modulator test unit signoff pending tables crossings layout layout-trial layout-png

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

# suipa's spec group keeps every core busy, while its faults group plants its three faults with two cores
# each and leaves the others idle, so int1 waits for suipa's faults group (or its end) and runs beside it;
# int1's report is printed after suipa's
signoff: layout
	@status=0; rm -rf build/signoff/suipa; mkdir -p build/signoff; \
	signoff run signoff/suipa.toml & suipa=$$!; \
	while kill -0 $$suipa 2>/dev/null && [ ! -d build/signoff/suipa/faults ]; do sleep 10; done; \
	signoff run signoff/int1.toml > build/signoff/int1.log 2>&1 || status=1; \
	wait $$suipa || status=1; \
	cat build/signoff/int1.log; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

tables:
	cd tools && $(PYTHON) gmid.py --out ../data/gmid

crossings: packages
	$(PYTHON) tools/crossings.py

# layout of the first integrator; the kit's PCells are made by KLayout under build/layout/pcells
layout: packages
	$(PYTHON) layout/suipa_int1.py

# DRC and LVS of the drawn cells against the schematic cells less their estimated wire loads
layout-trial: layout
	mkdir -p build/layout/schematic
	for cell in cells/*.sp; do sed '/cparasitic/d' $$cell > build/layout/schematic/$$(basename $$cell); done
	signoff run layout/trial/pwell.toml --only drc,lvs
	signoff run layout/trial/cells.toml --only drc,lvs

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/suipa_int1.gds -rd png=doc/suipa_int1.png -rd width=900 -r layout/png.py
