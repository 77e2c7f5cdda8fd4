# ==================================================================================================
# Makefile  ECHTRA build, simulation and sign-off
# ==================================================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
GMID    := build/gmid/.built
CORE_GDS := build/gds/echtra_core.gds
OSDI     := build/model/echtra_ota.osdi

.PHONY: all venv gmid layout model divider check-divider sim test pytest signoff crossings mismatch convergence \
        power-noise reach margins cmwindow probe records plots clean

# signoff runs the benches' post steps with python3 from PATH, so the venv leads it
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: venv gmid layout model

# --------------------------------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: $(GMID)

$(GMID): tools/gmid.py tools/kit.py $(VENV)/.installed
	$(PYTHON) tools/gmid.py build --out build/gmid
	touch $@

layout: $(CORE_GDS)

$(CORE_GDS): layout/echtra_core.py $(VENV)/.installed
	$(PYTHON) layout/echtra_core.py

model: $(OSDI)

$(OSDI): model/echtra_ota.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ip/echtra_divider.spice is generated and committed; this rewrites it
divider: venv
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

pytest: venv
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

# 60 seeds at tt and 20 at ss and ff, ac, tran and the op-amp offset; writes doc/mismatch.rst
mismatch: all
	$(PYTHON) tools/mismatch.py

# supply current of each block from a settled transient, and noise by block and device at 85 C,
# tt, on the schematic; writes doc/power_noise.rst
power-noise: all
	$(PYTHON) tools/power_noise.py

# cutoff at codes 0, 32 and 63 at tt, ss and ff, the code that a part 3 sigma low at ss needs, and
# the element's triode margin there at ss, 85 C and 1.7 V; reads doc/mismatch.rst, writes
# doc/trim_reach.rst
reach: all
	$(PYTHON) tools/reach.py

# every device's VDS over its vdsat at vin 0.8, 1.0 and 1.2 V DC, at the corners and crossings;
# writes doc/margins.rst
margins: all
	$(PYTHON) tools/margins.py

# cutoff, gain, Q and HD3 against the input's DC level, and the window where every row holds;
# writes doc/common_mode.rst
cmwindow: all
	$(PYTHON) tools/cmwindow.py

# every transient bench by method and step at tt, ss and ff; writes doc/convergence.rst
convergence: all
	$(PYTHON) tools/convergence.py

# replica g and Iref' (probe), the OTAs' G from their block runs at the loop's bias (model), each at
# every corner and supply on the extracted core, and the triode margin from the schematic
probe: all
	@for corner in tt ss ff; do \
	    $(SIGNOFF) sim signoff/echtra.toml probe --corner $$corner --at vdd=1.7,1.8,1.9 || exit 1; \
	    $(SIGNOFF) sim signoff/echtra.toml model --corner $$corner --at vdd=1.7,1.8,1.9 || exit 1; \
	    $(SIGNOFF) sim signoff/echtra.toml margin --schematic --corner $$corner || exit 1; \
	done

# model records at tt, ss and ff, about 25 minutes on 2 cores; writes doc/records.rst and two of
# its curves, failed points included
records: all
	@$(SIGNOFF) sim signoff/echtra.toml records; status=$$?; \
	    $(PYTHON) tools/model_records.py && \
	    $(PYTHON) tools/plots.py distortion --out doc/hd_amplitude.png && \
	    $(PYTHON) tools/plots.py trim --out doc/trim_codes.png && exit $$status

# the response curve, from the last run of signoff run signoff/echtra.toml
plots: venv
	$(PYTHON) tools/plots.py response --out doc/response.png

# every trim code at tt, ss and ff; about 14 minutes
check-divider: venv
	$(PYTHON) tools/check_divider.py

clean:
	rm -rf build
