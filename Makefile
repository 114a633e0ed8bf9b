SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

.PHONY: conversion test unit signoff pending review tank iip3 compression window rnoise flatness model budget plots iip3-ends iip2 clamp iq iq-image iq-iip3 iq-iip2 iq-settling lo-windows crossings divider-curve layout extracted layout-picture python-packages plot-packages

# Every target that simulates draws the layouts and installs the Python packages of the
# post-processing first, so that each works alone in a fresh clone.
SIMULATE := layout extracted python-packages

# main bench at typical
conversion: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

# what CI runs
test: unit pending signoff

unit: python-packages
	$(PYTHON) -m pytest -q -rxX tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: $(SIMULATE)
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# the I/Q pair's conversion bench at typical
iq: $(SIMULATE)
	$(SIGNOFF) sim signoff/iq.toml iq_conversion --corner tt

# review runs, once at typical, outside CI
review: tank iip3 compression window rnoise

tank: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml tank --corner tt

iip3: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml twotone --corner tt --at vdd=1.2 --at temp=27

# two-tone at every corner and end, outside CI
iip3-ends: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml twotone --corner tt,ss_cold,ff_hot \
		--at vdd=1.08,1.32 --at temp=-40,125 -j 6 --out build/iip3-ends

# the transconductor clamp's operating point at every corner and end, outside CI
clamp: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml clamp --corner tt,ss_cold,ff_hot \
		--at vdd=1.08,1.32 --at temp=-40,125 -j 2 --samples 0 --out build/clamp

# IIP2 from the 2 MHz beat of the two-tone run, 20 mismatch samples at tt, outside CI
iip2: $(SIMULATE)
	$(SIGNOFF) sim review/iip2.toml iip2 --corner tt --samples 20 -j 6 --out build/iip2

# the I/Q pair's review runs, outside CI: RF at the image, the two-tone intercepts at tt and at the
# highest-gain end, and IIP2 over 20 mismatch samples at tt
iq-image: $(SIMULATE)
	$(SIGNOFF) sim review/iq.toml iq_image --corner tt --at vdd=1.2 --at temp=27

# the end where the single mixer reads its worst two-tone IIP3 with the clamp (make iip3-ends)
IQ_WORST_CORNER ?= ss_cold
IQ_WORST_VDD ?= 1.08
IQ_WORST_TEMP ?= 125

iq-iip3: $(SIMULATE)
	$(SIGNOFF) sim review/iq.toml iq_twotone --corner tt --at vdd=1.2 --at temp=27 --out build/iq-iip3-tt
	$(SIGNOFF) sim review/iq.toml iq_twotone --corner $(IQ_WORST_CORNER) --at vdd=$(IQ_WORST_VDD) \
		--at temp=$(IQ_WORST_TEMP) --out build/iq-iip3-worst

iq-iip2: $(SIMULATE)
	$(SIGNOFF) sim review/iq.toml iq_iip2 --corner tt --samples 20 -j 6 --out build/iq-iip2

# the LO path's windows over 20 mismatch samples at tt, its own bench and the gate generator's,
# against the matching budget of each width and centre, outside CI
lo-windows: $(SIMULATE)
	$(SIGNOFF) sim signoff/iq.toml lo_windows --corner tt --samples 20 -j 3 --out build/lo-windows
	$(SIGNOFF) sim signoff/iq.toml lo25 --corner tt --samples 20 -j 3 --out build/lo-windows-lo25
	$(PYTHON) -m measure window-spread build/lo-windows build/lo-windows-lo25

# the conversion read from 20 ns against the same read from 200 ns, once at tt, outside CI
iq-settling: $(SIMULATE)
	$(SIGNOFF) sim review/iq.toml iq_settling --corner tt --at vdd=1.2 --at temp=27 --samples 0 --out build/iq-settling

compression: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml compression --corner tt

window: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml conversion --corner tt

rnoise: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml rnoise --corner tt

flatness: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml flatness --corner tt

# the noise and error model at tt and its ends
model: $(SIMULATE)
	$(SIGNOFF) sim signoff/mixer.toml model --corner tt

# doc/error_budget.md from the model runs of the last signoff run of the mixer
budget: python-packages
	$(PYTHON) doc/budget.py

# shortest bench of each block at the crossings of the ranges, once, outside CI
crossings: $(SIMULATE)
	$(SIGNOFF) sim review/crossings.toml stability startup linesense lobuf tank conversion \
		--corner ss_cold_bcs,ss_cold_wcs,ss_cold_highv_bcs,ss_cold_highv_wcs,ff_lowv_hot_bcs,ff_lowv_hot_wcs -j 6 --out build/crossings

# the divider's least 2 x LO power against frequency at three corners and the slow hot end, outside CI
divider-curve: $(SIMULATE) plot-packages
	$(SIGNOFF) sim review/divider.toml divider_curve --corner tt,ss_cold,ff_hot -j 3 --out build/divider-curve
	$(SIGNOFF) sim review/divider.toml divider_curve --corner ss_cold --at temp=125 --out build/divider-curve-hot
	$(PYTHON) doc/plots.py --divider build/divider-curve build/divider-curve-hot

plots: plot-packages
	$(PYTHON) doc/plots.py

# drawn core, from the kit's PCells
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/fold_core.py

# The netlist that every configuration simulates: Magic's netlist of the drawn core (signoff
# extract, with the configuration's own netlist set aside), with each group of parallel fingers
# of equal size merged into one device with m. Rebuilt from the layout on every run.
extracted: layout
	rm -f build/extracted/fold_core.spice build/extracted/fold_core.merged.spice
	$(SIGNOFF) extract -D netlist= signoff/fold_core.toml fold_core
	$(PYTHON) layout/merge_fingers.py build/extracted/fold_core.spice build/extracted/fold_core.merged.spice

layout-picture:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd picture=doc/layout.png -r layout/fold_core.py

python-packages:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

plot-packages: python-packages
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
