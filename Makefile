# Ferband build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIG := signoff/ferband.toml
VCO_CONFIG := signoff/vco.toml
VCO_CORNERS := tt ss ff cold_wcs hot_bcs
CORNERS := tt ss ff
CORNER ?= tt
CELLS := vco_core vco_buf tspc_div2 pfd cp loop_filter bias vi_mon
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCK_BENCHES := bias_zout lf_switch div_range bank_bit cp_droop loop_gain vco_drift pump_charge pushing_split buf_duty vi_mon pb_noise

.PHONY: all netlist layout core start layout-report pump-table loop-crossings loop loop-locked loop-behavioural bands pfd-cp blocks crossings test check plots budget budget-gains datasheet bench-times bias-check corner-ok
all: netlist

# Leaf cells: xschem to SPICE
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch >/dev/null 2>../build/netlist/$*.log
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt; see build/netlist/$*.log"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; exit 1; }

# Layout: the oscillator core drawn by its Magic script (build/layout/vco_core.mag and the
# generated device cells beside it), written to GDS with EXTBlock added (layout/extblock.py);
# then signoff's extraction (capacitance only) made ready for the benches by layout/sim_netlist.py
# (each MOS's fingers as one device of m fingers, couplings under 0.1 fF left out or sent to
# vss at out and g): the netlist that every bench simulates
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := build/layout
layout: $(LAYOUT_DIR)/vco_core.extracted.spice

$(LAYOUT_DIR)/vco_core.gds: layout/vco_core.tcl layout/extblock.py
	@rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	@echo "layout vco_core"
	@LAYOUT_DIR=$(abspath $(LAYOUT_DIR)) magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl \
	    < /dev/null > $(LAYOUT_DIR)/magic.log 2>&1 || { echo "magic failed; see $(LAYOUT_DIR)/magic.log"; exit 1; }
	@! grep -n 'Error' $(LAYOUT_DIR)/magic.log || { echo "the layout script failed; see $(LAYOUT_DIR)/magic.log"; rm -f $@; exit 1; }
	@test -s $(LAYOUT_DIR)/vco_core.gds || { echo "no GDS written; see $(LAYOUT_DIR)/magic.log"; exit 1; }
	@$(PYTHON) layout/extblock.py $(LAYOUT_DIR)/vco_core.gds $(LAYOUT_DIR)/vco_core.gds

$(LAYOUT_DIR)/vco_core.extracted.spice: $(LAYOUT_DIR)/vco_core.gds layout/sim_netlist.py build/netlist/vco_core.spice
	@signoff extract $(VCO_CONFIG) vco_core -D core_netlist= --out $(LAYOUT_DIR)/extract > $(LAYOUT_DIR)/extract.log 2>&1 \
	    || { cat $(LAYOUT_DIR)/extract.log; exit 1; }
	@$(PYTHON) layout/sim_netlist.py build/extracted/vco_core.spice $@

# Benches at one corner
corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac

loop: corner-ok netlist layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-locked: corner-ok netlist layout
	signoff sim $(CONFIG) loop_locked --corner $(CORNER)

loop-behavioural: corner-ok netlist layout
	signoff sim $(CONFIG) loop_behavioural --corner $(CORNER)

bands: corner-ok netlist layout
	signoff sim $(CONFIG) vco_bands --corner $(CORNER)

pfd-cp: corner-ok netlist
	signoff sim $(CONFIG) pfd_cp --corner $(CORNER)

# The bias cell's pump references against their design currents at tt (benches/blocks/bias_check.py)
bias-check: netlist
	signoff sim $(CONFIG) bias_zout --corner tt --out build/signoff/bias_check
	$(PYTHON) benches/blocks/bias_check.py build/signoff/bias_check/spec/bias_zout/tt/run.log

blocks: corner-ok netlist
	@for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# The drawn core alone on its extracted netlist (rows core_top_band, core_bottom_band)
core: netlist layout
	@case " $(VCO_CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(VCO_CORNERS)"; exit 2;; esac
	signoff sim $(VCO_CONFIG) vco_core_top vco_core_bottom --corner $(CORNER) -j 2 --out build/signoff/core_$(CORNER)

# Start-up of every band on the extracted core at one corner (bench vco_start: loop gain at
# all 32 bands, the bands that can lock, their swing, the divider at the end bands)
start: netlist layout
	@case " $(VCO_CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(VCO_CORNERS)"; exit 2;; esac
	signoff sim $(VCO_CONFIG) vco_start --corner $(CORNER) --out build/signoff/start_$(CORNER)

# The layout report's runs: the oscillator on the schematic and the extracted core at bands
# 0, 15 and 31 and tt, ss, ff, the Cp equation's prediction and the wiring/device split
# (docs/layout.md), and the layout picture (a generated file, committed); LAYOUT_JOBS ngspice
# runs at a time (at most 4)
LAYOUT_JOBS ?= 4
layout-report: netlist layout
	$(PYTHON) benches/layout_shift.py --jobs $(LAYOUT_JOBS)
	$(PYTHON) docs/plots/plot_layout.py $(LAYOUT_DIR)/vco_core.gds -o docs/plots/layout.png

# The band bench, the model bench and the block decks at the crossings: slow and cold, fast
# and hot at low supply, passives against transistors (outside CI; notes 026, 028 and 060)
crossings: netlist layout
	$(PYTHON) benches/crossings.py

# The model bench less its budget (model_loop: bandwidth, phase_margin, lock_time) at every
# crossing of supply (1.14, 1.26 V) and temperature (-40, 125 C) with the tt, ss and ff
# corners' process and passives: twelve runs, LOOP_JOBS at a time (outside CI; note 060)
LOOP_JOBS ?= 6
loop-crossings: netlist layout
	signoff sim $(CONFIG) model_loop --corner tt,ss,ff --at vdd=1.14,1.26 --at temp=-40,125 -j $(LOOP_JOBS) --out build/loop_crossings

# The pump-current table by band (rtl/pump_table.svh, a generated file, committed): the band
# and pump benches at tt, ss and ff, then the generator on the sampled loop (note 043)
pump-table: netlist
	signoff sim $(CONFIG) vco_bands pump_charge --corner tt,ss,ff -j 3 --out build/signoff/pump_table
	$(PYTHON) benches/pump_table.py --bands build/signoff/pump_table --pumps build/signoff/pump_table

# Plots from the last whole `signoff run signoff/ferband.toml` (generated files, committed)
RUN ?= build/signoff/ferband
plots:
	$(PYTHON) docs/plots/plot_tuning.py $(RUN) -o docs/plots/tuning-curves.png
	$(PYTHON) docs/plots/plot_lock.py $(RUN)/spec/loop/tt/lock_trace.csv -o docs/plots/lock-transient.png

# Each bench's wall time in the last whole sign-off runs of both configurations
# (docs/bench-times.md, a generated file, committed); TITLE names the run
TITLE ?= the last whole sign-off run
bench-times:
	$(PYTHON) docs/bench_times.py $(RUN) $(VCO_RUN) -o docs/bench-times.md --title "$(TITLE)"

# The datasheet (docs/datasheet.md, a generated file, committed) from whole sign-off runs of
# both configurations, its plots first redrawn from the same run
VCO_RUN ?= build/signoff/vco
PHASE_NOISE_PLOT := docs/plots/plot_phase_noise.py
datasheet:
	$(MAKE) plots RUN=$(RUN)
	$(PYTHON) $(PHASE_NOISE_PLOT) $(RUN)/spec/model/tt/budget_phase_noise.csv -o docs/plots/phase-noise.png --run "$(RUN), tt"
	$(PYTHON) docs/datasheet.py --run $(CONFIG) $(RUN) --run $(VCO_CONFIG) $(VCO_RUN) -o docs/datasheet.md

# Tests of the measurement code, then the configuration
test:
	$(PYTHON) -m pytest -q tests

check: netlist layout test
	signoff validate $(CONFIG)
	signoff validate $(VCO_CONFIG)

# Logic, model and their benches (mk/*.mk)
include $(wildcard mk/*.mk)

# The logic through the stock OpenROAD-flow-scripts on ihp-sg13g2 (flow/config.mk), in
# build/flow, then the routed design timed at each corner alone (flow/corner_report.tcl); the
# flow bench (benches/flow.py) reads the reports. Two threads; TMPDIR a short folder of its own
# for abc.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_THREADS ?= 2
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/ferband_logic/base
FLOW_REPORTS := $(FLOW_WORK)/reports/ihp-sg13g2/ferband_logic/base
FLOW_SLOW_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
FLOW_FAST_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

.PHONY: flow
flow:
	@test -f $(FLOW_HOME)/Makefile || { echo "make flow: no OpenROAD-flow-scripts at FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@echo "flow: ferband_logic through $(FLOW_HOME) on ihp-sg13g2; log $(FLOW_WORK)/flow.log"
	@tmp=$$(mktemp -d /tmp/ferband_flow.XXXXXX) && start=$$(date +%s) && \
	  TMPDIR=$$tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	    FERBAND_ROOT=$(CURDIR) WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_THREADS) finish \
	    > $(FLOW_WORK)/flow.log 2>&1; status=$$?; \
	  echo "wall_seconds = $$(( $$(date +%s) - start ))" > $(FLOW_WORK)/wall_time.txt; rm -rf $$tmp; \
	  test $$status -eq 0 || { tail -n 30 $(FLOW_WORK)/flow.log; echo "make flow: the flow failed; see $(FLOW_WORK)/flow.log"; exit 1; }
	@for corner in slow fast; do \
	  case $$corner in slow) lib=$(FLOW_SLOW_LIB);; fast) lib=$(FLOW_FAST_LIB);; esac; \
	  FERBAND_CORNER=$$corner FERBAND_LIB=$$lib FERBAND_RESULTS=$(abspath $(FLOW_RESULTS)) \
	    FERBAND_REPORT=$(abspath $(FLOW_REPORTS))/6_corner_$$corner.rpt \
	    openroad -no_init -no_splash -threads $(FLOW_THREADS) -exit flow/corner_report.tcl \
	    > $(FLOW_WORK)/corner_$$corner.log 2>&1 \
	    || { tail -n 20 $(FLOW_WORK)/corner_$$corner.log; echo "make flow: the $$corner corner's report failed"; exit 1; }; \
	done

# The random-jitter budget alone at one corner (budget/), on the loop that the last model bench
# run at that corner printed (make model CORNER=...): the model bench's command with
# FERBAND_BUDGET_FROM set runs the budget's simulations and prints its figures, nothing else
MODEL_RUN ?= build/signoff/model_$(CORNER)/spec/model/$(CORNER)/command.log
budget: corner-ok netlist layout
	@test -f $(MODEL_RUN) || { echo "no model bench run at $(CORNER) in $(MODEL_RUN): make model CORNER=$(CORNER) first"; exit 1; }
	FERBAND_BUDGET_FROM=$(abspath $(MODEL_RUN)) signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/budget_$(CORNER)

# The budget's baseband gains against DC steps at the same lock (block bench budget_gains,
# docs/notes/056-budget-flicker-and-pb-gain.md)
budget-gains: corner-ok netlist layout
	@test -f $(MODEL_RUN) || { echo "no model bench run at $(CORNER) in $(MODEL_RUN): make model CORNER=$(CORNER) first"; exit 1; }
	FERBAND_BUDGET_FROM=$(abspath $(MODEL_RUN)) signoff sim $(CONFIG) budget_gains --corner $(CORNER) --out build/signoff/gains_$(CORNER)

