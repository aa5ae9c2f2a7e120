# ----------------------------------------------------------------------
# Makefile
# Install, build, test and sign off nagphasecells
# ----------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
VPYTHON := $(VENV)/bin/python
KITS    := sky130 sg13g2
CONFIGS := signoff/interpolator_sky130.toml signoff/interpolator_sg13g2.toml
JOBS    ?=

.PHONY: all install build test check study clean

all: build

# ----------------------------------------------------------------------
# Install
# ----------------------------------------------------------------------
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(VPYTHON) -m pip install --quiet --no-cache-dir -e .
	touch $@

install: $(VENV)/installed

# ----------------------------------------------------------------------
# Build every layout and netlist
# ----------------------------------------------------------------------
build: install
	@for kit in $(KITS); do $(VPYTHON) -m nagphasecells build --kit $$kit || exit 1; done

# ----------------------------------------------------------------------
# Test and sign off
# ----------------------------------------------------------------------
test: build
	$(VPYTHON) -m pytest -q

check: test
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $(if $(JOBS),-j $(JOBS)) $$config || status=1; \
		echo "time: signoff run $$config $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

# ----------------------------------------------------------------------
# Sizing studies (Monte Carlo, noise, headroom), not part of check
# ----------------------------------------------------------------------
study: install
	$(VPYTHON) studies/run.py $(if $(JOBS),-j $(JOBS))

clean:
	rm -rf build
