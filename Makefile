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

.PHONY: all install build test check study crossings clean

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

# ----------------------------------------------------------------------
# Crossing corners on the schematic, not part of check (make crossings KIT=sky130)
# ----------------------------------------------------------------------
CROSSINGS_sky130 := ss_cold_lowres,ff_cold_highres,ff_hot_lowsupply,nfast_pslow_cold,nslow_pfast_hot
CROSSING_BENCHES := tail converter

crossings: build
	@test -n "$(CROSSINGS_$(KIT))" || { echo "make crossings: KIT must be one of: sky130"; exit 1; }
	signoff sim signoff/crossings_$(KIT).toml $(CROSSING_BENCHES) --schematic --corner $(CROSSINGS_$(KIT)) \
		$(if $(JOBS),-j $(JOBS)) --out build/signoff/crossings_$(KIT)

clean:
	rm -rf build
