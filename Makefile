# ----------------------------------------------------------------------------
# Makefile                Build, test and sign-off targets
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

.PHONY: all install views sizing arrays ota-report integrators test pytest signoff pending clean

# ---- Every view of every drawn cell, in build/ ------------------------------

all: install
	$(PYTHON) -m sislay.build --out build
	$(PYTHON) -m modulator.build --out build

install: .stamp-install

.stamp-install: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ---- Committed schematics and abstracts -------------------------------------

views: install
	$(PYTHON) -m sislay.build --out views --views
	$(PYTHON) -m modulator.build --out views --views

# ---- Hand sizing report ------------------------------------------------------
# About 16 minutes of ngspice, one run at a time; not part of CI.

sizing: doc/sizing.rst

doc/sizing.rst: install modulator/sizing.py modulator/ota.py modulator/loop.py modulator/spectrum.py
	$(PYTHON) -m modulator.sizing --report $@

# ---- Extracted array figures ----------------------------------------------
# signoff sim on the gallery's extracted arrays; not part of CI.

arrays: doc/arrays.rst

doc/arrays.rst: all benches/arrays_report.py benches/mim_ratio.sp benches/res_value.sp benches/res_post.py
	$(PYTHON) benches/arrays_report.py --out $@

# ---- Extracted OTA figures -------------------------------------------------
# signoff sim and extract and benches/ota_hot.py on the drawn OTAs, on 4 cores
# for about five minutes; not part of CI.

ota-report: doc/ota.rst

doc/ota.rst: all benches/ota_report.py benches/ota.sp benches/ota_post.py benches/psrr.sp benches/psrr_post.py benches/ota_hot.py
	$(PYTHON) benches/ota_report.py --out $@

# ---- Extracted integrator figures for the loop model ------------------------
# The full-period transfer and the .noise spectra of both extracted
# integrators at every corner, on 4 cores; not part of CI.

integrators: doc/integrators.rst

doc/integrators.rst: all benches/integrator_figures.py modulator/integrator.py
	$(SIGNOFF) extract signoff/stage1.toml integrator1 integrator2
	$(PYTHON) benches/integrator_figures.py --jobs 4 --toml doc/integrators.toml --rst $@

# ---- Tests and sign-off, as CI runs them ------------------------------------
# Every step runs even if one before it failed, and the target fails if any
# of them did. After sign-off, the extracted OTAs' gain is held at the hot
# corners with the xhigh_po body's temperature coefficient applied, and the
# extracted integrator1 is run at the edges of its input common-mode range.

test: all
	@status=0; \
	for step in "$(PYTHON) -m pytest -q -p no:cacheprovider -n $(JOBS)" \
	            "$(PYTHON) -m sislay.guard build/gds/*.gds" \
	            "$(SIGNOFF) run -j $(JOBS) signoff/primitives.toml" \
	            "$(SIGNOFF) run -j $(JOBS) signoff/stage1.toml" \
	            "$(SIGNOFF) extract signoff/stage1.toml ota1 ota2 integrator1" \
	            "$(PYTHON) benches/ota_hot.py --netlist build/extracted/ota1.spice build/extracted/ota2.spice" \
	            "$(PYTHON) benches/cmrange.py --netlist build/extracted/integrator1.spice --jobs $(JOBS)"; do \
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
