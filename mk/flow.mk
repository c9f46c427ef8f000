# Sequencer through the stock OpenROAD flow, and its routed netlist as kit cells

FLOW_HOME ?= /opt/orfs/flow
OPENROAD ?= openroad
FLOW_NUM_CORES ?= 2
FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/pa_seq/base
FLOW_SOURCES := rtl/pa_seq.sv $(addprefix flow/pa_seq/,config.mk constraint.sdc make_tracks.tcl fastroute.tcl post_cts.tcl)
ROUTED_NETLIST := $(FLOW_BUILD)/pa_seq_routed.spice
SEQUENCER_PORTS := clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on

# ORFS runs its own Python scripts, which need the system's packages, not the venv's.
FLOW_PATH := $(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))

.PHONY: flow flow-edges flow-clean

flow: $(ROUTED_NETLIST)

# Every run starts from an empty work folder, so no stage of an older run is reused.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES) mk/flow.mk
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	cd $(FLOW_BUILD) && start=$$(date +%s) && \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PATH='$(FLOW_PATH)' \
	    make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/pa_seq/config.mk \
	    WORK_HOME=. FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(FLOW_NUM_CORES) \
	    > flow.log 2>&1 || { tail -40 flow.log; echo "flow: OpenROAD flow failed, see $(FLOW_BUILD)/flow.log" >&2; exit 1; }; \
	  echo "flow_seconds = $$(( $$(date +%s) - start ))" > flow_time.txt
	@cat $(FLOW_BUILD)/flow_time.txt
	test -s $@

# Fill, tap and antenna cells leak too, so they stay in this netlist.
$(FLOW_BUILD)/pa_seq_routed.v: $(FLOW_RESULTS)/6_final.odb flow/pa_seq/write_netlist.tcl
	FLOW_ODB=$< FLOW_NETLIST=$@ $(OPENROAD) -no_init -no_splash -exit flow/pa_seq/write_netlist.tcl \
	  > $(FLOW_BUILD)/write_netlist.log 2>&1 || { cat $(FLOW_BUILD)/write_netlist.log; exit 1; }

$(FLOW_BUILD)/pa_seq_routed.json: $(FLOW_BUILD)/pa_seq_routed.v $(STDCELL_LIB)
	TMPDIR=/tmp $(YOSYS) -q -l $(FLOW_BUILD)/pa_seq_routed.log \
	  -p 'read_liberty -lib $(STDCELL_LIB); read_verilog $<; hierarchy -check -top pa_seq; check -assert; write_json $@'

$(ROUTED_NETLIST): $(FLOW_BUILD)/pa_seq_routed.json scripts/verilog_to_spice.py $(STDCELL_SPICE) $(VENV)/.done
	$(PYTHON) scripts/verilog_to_spice.py --spice-lib $(STDCELL_SPICE) --subckt pa_seq_routed \
	    --ports "$(SEQUENCER_PORTS)" -o $@ $<

# output cells, delays and edges at the typical Liberty, for benches/pa_seq_rtl.inc
flow-edges: $(FLOW_RESULTS)/6_final.odb flow/pa_seq/output_edges.tcl flow/pa_seq/constraint.sdc
	$(OPENROAD) -no_init -no_splash -threads 1 -exit flow/pa_seq/output_edges.tcl \
	  > $(FLOW_BUILD)/output_edges.log 2>&1 || { cat $(FLOW_BUILD)/output_edges.log; exit 1; }
	@grep -E '^[a-z_]+ +sg13g2_' $(FLOW_BUILD)/output_edges.log

flow-clean:
	rm -rf $(FLOW_BUILD)
