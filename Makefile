# ==================================================================================================
# Makefile  ECHTRA build, simulation and sign-off
# ==================================================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GMID    := build/gmid/.built

.PHONY: all gmid divider check-divider sim test pytest signoff crossings clean

all: gmid

# --------------------------------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------------------------------

gmid: $(GMID)

$(GMID): tools/gmid.py tools/kit.py
	$(PYTHON) tools/gmid.py build --out build/gmid
	touch $@

# ip/echtra_divider.spice is generated and committed; this rewrites it
divider:
	$(PYTHON) tools/gen_divider.py

# --------------------------------------------------------------------------------------------------
# Main job
# --------------------------------------------------------------------------------------------------

sim: all
	$(PYTHON) tools/sim.py

# --------------------------------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------------------------------

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# --------------------------------------------------------------------------------------------------
# Runs kept out of CI
# --------------------------------------------------------------------------------------------------

crossings: all
	$(PYTHON) tools/crossings.py

# every trim code at tt, ss and ff; about 14 minutes
check-divider:
	$(PYTHON) tools/check_divider.py

clean:
	rm -rf build
