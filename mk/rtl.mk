# Sequencer RTL, its simulation image and its standard-cell netlist

PDK_ROOT ?= /opt/pdk
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice

IVERILOG ?= iverilog
YOSYS ?= yosys
PYTHON ?= python3

RTL_SOURCES := rtl/pa_seq.sv
RTL_BUILD := build/rtl

# Scan, delay, latch and hold cells stay out of the mapped netlist.
RTL_DONT_USE := sg13g2_sdf* sg13g2_dlygate* sg13g2_sighold sg13g2_lgcp* sg13g2_slgcp* sg13g2_dll*

# The kit has no plain set flip-flop, and dfrbpq has no Q_N, so clamp would come out
# through an inverter. Mapping onto dfrbp keeps clamp on the Q_N pin of its flip-flop.
RTL_DFF_DONT_USE := $(RTL_DONT_USE) sg13g2_dfrbpq*

.PHONY: rtl rtl-bench rtl-clean

rtl: $(RTL_BUILD)/pa_seq_cosim.vvp $(RTL_BUILD)/pa_seq_cells.spice

# the image that the benches' d_cosim runs
$(RTL_BUILD)/pa_seq_cosim.vvp: $(RTL_SOURCES) benches/pa_seq_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pa_seq_cosim -o $@ $(RTL_SOURCES) benches/pa_seq_cosim.sv

RTL_SYNTH := read_liberty -lib $(STDCELL_LIB);
RTL_SYNTH += read_slang $(RTL_SOURCES) --top pa_seq;
RTL_SYNTH += synth -top pa_seq -flatten;
# Flip-flops take their register's name (state[0]$_DFFE_PN0P_), as in the flow, so the
# testbench can find the state register to upset it.
RTL_SYNTH += rename -wire;
RTL_SYNTH += dfflibmap -liberty $(STDCELL_LIB) $(addprefix -dont_use ,$(RTL_DFF_DONT_USE));
RTL_SYNTH += abc -liberty $(STDCELL_LIB) $(addprefix -dont_use ,$(RTL_DONT_USE));
RTL_SYNTH += opt_clean -purge;
RTL_SYNTH += hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO;
RTL_SYNTH += opt_clean -purge;
RTL_SYNTH += check -assert;
RTL_SYNTH += tee -o $(RTL_BUILD)/pa_seq_cells.stat stat -liberty $(STDCELL_LIB);
RTL_SYNTH += write_verilog -noattr -noexpr $(RTL_BUILD)/pa_seq_cells.v;
RTL_SYNTH += write_json $(RTL_BUILD)/pa_seq_cells.json

# abc writes its scratch files under TMPDIR.
$(RTL_BUILD)/pa_seq_cells.v $(RTL_BUILD)/pa_seq_cells.json &: $(RTL_SOURCES) $(STDCELL_LIB) mk/rtl.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL_BUILD)/pa_seq_synth.log -p '$(RTL_SYNTH)'

$(RTL_BUILD)/pa_seq_cells.spice: $(RTL_BUILD)/pa_seq_cells.json scripts/verilog_to_spice.py $(STDCELL_SPICE)
	$(PYTHON) scripts/verilog_to_spice.py --spice-lib $(STDCELL_SPICE) \
	    --subckt pa_seq_cells -o $@ $(RTL_BUILD)/pa_seq_cells.json

# the logic bench, on the RTL and on this netlist
rtl-bench: $(RTL_BUILD)/pa_seq_cells.v
	bash scripts/rtl_bench.sh $<

rtl-clean:
	rm -rf $(RTL_BUILD)
