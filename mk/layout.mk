# Drawn core: layout, interconnect resistances, reduced extraction and its picture

MAGIC ?= magic
KLAYOUT ?= klayout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_BUILD := build/layout
CORE_PORTS := drive gate drain out VDDG VSS

.PHONY: layout layout-png layout-clean

# The main configuration simulates the reduced extraction, so every build makes it.
all: layout

layout: $(LAYOUT_BUILD)/pa_core.reduced.spice $(LAYOUT_BUILD)/pa_core.per_finger.spice $(LAYOUT_BUILD)/pa_core.margin.spice

# The script writes the GDS, pa_core_wires.spice, Magic's extraction and the finger geometry in one run.
$(LAYOUT_BUILD)/pa_core.gds $(LAYOUT_BUILD)/pa_core_wires.spice $(LAYOUT_BUILD)/pa_core.extracted.spice $(LAYOUT_BUILD)/pa_core.geometry &: layout/pa_core.tcl mk/layout.mk
	@mkdir -p $(LAYOUT_BUILD)
	LAYOUT_OUT=$(LAYOUT_BUILD) $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/pa_core.tcl \
	    < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep -A11 '^pa_core:' $(LAYOUT_BUILD)/magic.log

$(LAYOUT_BUILD)/pa_core.reduced.spice: $(LAYOUT_BUILD)/pa_core.extracted.spice scripts/reduce_extracted.py
	python3 scripts/reduce_extracted.py $< --geometry $(LAYOUT_BUILD)/pa_core.geometry --gate-feed gate gate_fingers $(LAYOUT_BUILD)/pa_core_wires.spice --subckt pa_core --ports "$(CORE_PORTS)" -o $@

# the margin view: the same merge at pre_layout=1, the kit's full overlap kept (signoff/margin.toml)
$(LAYOUT_BUILD)/pa_core.margin.spice: $(LAYOUT_BUILD)/pa_core.extracted.spice scripts/reduce_extracted.py
	python3 scripts/reduce_extracted.py $< --geometry $(LAYOUT_BUILD)/pa_core.geometry --gate-feed gate gate_fingers $(LAYOUT_BUILD)/pa_core_wires.spice --subckt pa_core --ports "$(CORE_PORTS)" --pre-layout 1 -o $@

# every finger its own device, for the comparison with the merged netlist
$(LAYOUT_BUILD)/pa_core.per_finger.spice: $(LAYOUT_BUILD)/pa_core.extracted.spice scripts/reduce_extracted.py
	python3 scripts/reduce_extracted.py $< --geometry $(LAYOUT_BUILD)/pa_core.geometry --gate-feed gate gate_fingers $(LAYOUT_BUILD)/pa_core_wires.spice --subckt pa_core --ports "$(CORE_PORTS)" --per-finger -o $@

layout-png: doc/pa_core_layout.png

doc/pa_core_layout.png: $(LAYOUT_BUILD)/pa_core.gds scripts/layout_png.py
	QT_QPA_PLATFORM=offscreen $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -rd width=900 -r scripts/layout_png.py

layout-clean:
	rm -rf $(LAYOUT_BUILD)
