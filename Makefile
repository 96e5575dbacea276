# ----------------------------------------------------------------------------
# Makefile                Build, test and sign-off targets
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

.PHONY: all install views sizing arrays test pytest signoff pending clean

# ---- Every view of every drawn cell, in build/ ------------------------------

all: install
	$(PYTHON) -m sislay.build --out build

install: .stamp-install

.stamp-install: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ---- Committed schematics and abstracts -------------------------------------

views: install
	$(PYTHON) -m sislay.build --out views --views

# ---- Hand sizing report ------------------------------------------------------
# About a minute of ngspice runs on one core; not part of CI.

sizing: doc/sizing.rst

doc/sizing.rst: install modulator/sizing.py modulator/ota.py modulator/loop.py modulator/spectrum.py
	$(PYTHON) -m modulator.sizing --report $@

# ---- Extracted array figures ----------------------------------------------
# signoff sim on the gallery's extracted arrays; not part of CI.

arrays: doc/arrays.rst

doc/arrays.rst: all benches/arrays_report.py benches/mim_ratio.sp benches/res_value.sp benches/res_post.py
	$(PYTHON) benches/arrays_report.py --out $@

# ---- Tests and sign-off, as CI runs them ------------------------------------
# Both sign-off runs go on even if the tests or the first run fail, and the
# target fails if any of them did.

test: all
	@status=0; \
	for step in "$(PYTHON) -m pytest -q -p no:cacheprovider" \
	            "$(PYTHON) -m sislay.guard build/gds/*.gds" \
	            "$(SIGNOFF) run -j $(JOBS) signoff/primitives.toml" \
	            "$(SIGNOFF) run -j $(JOBS) signoff/stage1.toml"; do \
	    start=$$(date +%s); \
	    echo "==== $$step"; \
	    $$step || status=1; \
	    echo "==== $$(( $$(date +%s) - start )) s: $$step"; \
	done; \
	exit $$status

pending:
	@echo "---- signoff/pending ----"; cat signoff/pending

clean:
	rm -rf build .stamp-install
