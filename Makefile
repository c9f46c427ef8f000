# silepa: build, main job and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/silepa.toml

# signoff runs the benches' posts as python3, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv benches pa test pytest signoff device pin-load mim switch-loss sweeps loadpull power-control datasheet clean

all: venv rtl benches

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk

# every terminal net of the netlists that the benches simulate, for their save lists
SAVES := build/benches/saves.inc

benches: $(SAVES)

$(SAVES): $(CONFIG) $(wildcard signoff/*.toml) $(wildcard spice/*.spice) $(LAYOUT_BUILD)/pa_core.reduced.spice silepa/saves.py silepa/netlist.py $(VENV)/.done
	$(PYTHON) -m silepa.saves $(CONFIG) -o $@

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test,doc]'
	touch $@

# main job: the pa bench at the typical corner, figures printed
pa: all
	signoff sim $(CONFIG) pa --corner tt --samples 0

test: pytest signoff

pytest: all flow
	$(PYTHON) -m pytest -q tests

# the drawn core first, then the margin view, so the last verdict printed is the whole amplifier's
signoff: all flow
	signoff run signoff/pa_core.toml
	signoff run signoff/margin.toml
	signoff run $(CONFIG)

# MIM area per block against MIM.g and MIM.gR
mim: venv
	$(PYTHON) -m silepa.mim spice/*.spice

# switch and header figures per micron at five corners, for the design notes
DEVICE_CORNERS := tt:27:1.18:0.33:1.2 ss:85:1.06:0.31:1.08 ff:85:1.30:0.35:1.32 ss:-40:1.06:0.31:1.08 ff:-40:1.30:0.35:1.32

device:
	@for corner in $(DEVICE_CORNERS); do \
	  IFS=: read process temp vg vds vdd <<< "$$corner"; \
	  dir=build/device/$$process$$temp; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/device.sp $$dir/; \
	  printf '%s\n' \
	    ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$$process" \
	    ".lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_$$process" \
	    ".temp $$temp" ".param vg_high=$$vg vds_off=$$vds vdd_off=$$vdd vdd_on=$$vdd" > $$dir/corner.inc; \
	  echo "== $$process $$temp C, gate high $$vg V, drain $$vds V, VDD $$vdd V"; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b device.sp 2>&1 | grep '_um = ') || exit 1; \
	done

# load of each sequencer output in pa_pwrdn, for the flow's constraints and the bridges' edges
PIN_LOAD_CORNERS := tt:27:1.2:typ ss:85:1.08:wcs ff:-40:1.32:bcs

pin-load:
	@for corner in $(PIN_LOAD_CORNERS); do \
	  IFS=: read process temp vdd passives <<< "$$corner"; \
	  dir=build/pin_load/$$process$$temp; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/pin_load.sp $$dir/; \
	  models=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models; \
	  printf '%s\n' \
	    ".lib $$models/cornerMOSlv.lib mos_$$process" ".lib $$models/cornerMOShv.lib mos_$$process" \
	    ".lib $$models/cornerCAP.lib cap_$$passives" ".lib $$models/cornerRES.lib res_$$passives" \
	    ".temp $$temp" ".param vdd=$$vdd" ".include $(CURDIR)/spice/pa_pwrdn.spice" > $$dir/corner.inc; \
	  echo "== $$process $$temp C, VDD $$vdd V"; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b pin_load.sp 2>&1 | grep '^load_') || exit 1; \
	done

# drain voltage at turn-on and the switch's loss split at five corners, two runs at a time
switch-loss: all
	$(PYTHON) scripts/switch_loss.py -j 2

# AM-AM, AM-PM and harmonics from the model over 0.05 to 0.4 V at every corner, with transistor
# points at 0.15, 0.2, 0.25 and 0.35 V and the corner's own supply, as CSV in build/sweeps
# (model_CORNER.csv, transistor_CORNER.csv), two corners at a time
SWEEP_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
SWEEP_RUN ?= build/signoff/sweeps

sweeps: all
	SILEPA_SWEEPS=$(CURDIR)/build/sweeps signoff sim $(CONFIG) model --corner $(SWEEP_CORNERS) -j 2 --out $(SWEEP_RUN)

# steady state at VSWR 2:1 over eight phases at tt, ss_hot and ff_cold, then other VSWRs at each
# corner's worst phase, as CSV in build/loadpull
loadpull: all
	$(PYTHON) scripts/loadpull.py -j 2

# both modes over the drain rail at tt, and the low-power mode at one rail at every corner,
# as CSV in build/power_control
power-control: all
	$(PYTHON) scripts/power_control.py -j 3

# datasheet tables and curves, from a finished `make signoff`, `make sweeps` and `make loadpull`
datasheet: venv
	$(PYTHON) scripts/datasheet.py --run build/signoff/silepa --sweeps build/sweeps --doc doc

clean: rtl-clean
	rm -rf build
