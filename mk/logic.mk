# Logic: synthesis check, reset test and the self-checking bench

LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv))
LOGIC_BUILD := build/logic
LOGIC_INCLUDE := $(LOGIC_BUILD)/include
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
# The kit's cells that the logic instantiates (the delay line's) are read as blackboxes
LOGIC_CELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic-synth logic-reset logic-bench

# Synthesis check: no latch, no flop without its reset, no initial block, a clean netlist
logic-synth: $(LOGIC_SOURCES) rtl/pump_table.svh
	@mkdir -p $(LOGIC_BUILD)
	@echo "logic-synth: yosys on $(words $(LOGIC_SOURCES)) files"
	@! grep -nE '^\s*initial\b' $(LOGIC_SOURCES) || { echo "logic-synth: initial block in rtl/"; exit 1; }
	@test -f "$(LOGIC_CELL_LIB)" || { echo "logic-synth: the kit's liberty $(LOGIC_CELL_LIB) is missing"; exit 1; }
	@TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -p 'read_liberty -lib $(LOGIC_CELL_LIB); read_slang -I rtl $(LOGIC_SOURCES); synth -top ferband_logic; check -assert; select -assert-count 8 t:sg13g2_dlygate4sd3_1; select -assert-none t:sg13g2_* t:sg13g2_dlygate4sd3_1 %d; select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch* t:$$sr; select -assert-none t:$$_DFF_P_ t:$$_DFF_N_ t:$$_DFFE_PP_ t:$$_DFFE_PN_ t:$$_DFFE_NP_ t:$$_DFFE_NN_; tee -q -o $(LOGIC_BUILD)/synth_stat.txt stat' \
	  || { echo "logic-synth: yosys failed; see $(LOGIC_BUILD)/synth.log"; exit 1; }
	@awk '/^ +[0-9]+ +cells$$/ {cells = $$1} /\$$_(DFF|SDFF|DFFE)/ {flops += $$1} END {if (cells == "") exit 1; print "logic cells = " cells ", flops = " flops + 0}' $(LOGIC_BUILD)/synth_stat.txt \
	  || { echo "logic-synth: no cell count in $(LOGIC_BUILD)/synth_stat.txt"; exit 1; }

check: logic-synth

# Icarus 13 has no unpacked array parameters: it reads a converted copy of the pump table
$(LOGIC_INCLUDE)/pump_table.svh: rtl/pump_table.svh benches/logic/pump_table_icarus.py
	@mkdir -p $(LOGIC_INCLUDE)
	@$(PYTHON) benches/logic/pump_table_icarus.py $< $@

# Reset test in Icarus
$(LOGIC_BUILD)/tb_reset.vvp: $(LOGIC_SOURCES) benches/logic/tb_reset.sv $(LOGIC_INCLUDE)/pump_table.svh
	@$(IVERILOG) -g2012 -Wall -I $(LOGIC_INCLUDE) -s tb_reset -o $@ $(LOGIC_SOURCES) benches/logic/tb_reset.sv

logic-reset: $(LOGIC_BUILD)/tb_reset.vvp
	@$(VVP) -n $< > $(LOGIC_BUILD)/reset.log 2>&1; status=$$?; cat $(LOGIC_BUILD)/reset.log; \
	  test $$status -eq 0 && grep -q '^reset test done$$' $(LOGIC_BUILD)/reset.log \
	  || { echo "logic-reset: the reset test did not finish"; exit 1; }

# Self-checking bench around the chip model, with the reset test's figure
LOGIC_BENCH_SOURCES := $(sort $(wildcard model/*.sv)) $(LOGIC_SOURCES) benches/logic/tb_logic.sv

$(LOGIC_BUILD)/tb_logic.vvp: $(LOGIC_BENCH_SOURCES) $(wildcard model/*.svh) $(LOGIC_INCLUDE)/pump_table.svh
	@test -f model/ferband_model.sv || { echo "logic-bench: model/ferband_model.sv is missing"; exit 1; }
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -I model -I $(LOGIC_INCLUDE) -s tb_logic -o $@ $(LOGIC_BENCH_SOURCES) \
	  > $(LOGIC_BUILD)/tb_logic.compile.log 2>&1 || { cat $(LOGIC_BUILD)/tb_logic.compile.log; exit 1; }

logic-bench: $(LOGIC_BUILD)/tb_reset.vvp $(LOGIC_BUILD)/tb_logic.vvp
	@$(PYTHON) benches/logic/logic_bench.py --reset $(LOGIC_BUILD)/tb_reset.vvp --bench $(LOGIC_BUILD)/tb_logic.vvp
