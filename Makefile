# Ferband build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIG := signoff/ferband.toml
CORNERS := tt ss ff
CORNER ?= tt
CELLS := vco_core vco_buf tspc_div2 pfd cp loop_filter bias vi_mon
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BLOCK_BENCHES := bias_zout lf_switch div_range bank_bit cp_droop loop_gain vco_drift pump_charge pushing_split buf_duty vi_mon pb_noise

.PHONY: all netlist pump-table loop loop-locked loop-behavioural bands pfd-cp blocks crossings test check plots budget layout datasheet corner-ok
all: netlist

# Leaf cells: xschem to SPICE
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlist $*"
	@cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch >/dev/null 2>../build/netlist/$*.log
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt; see build/netlist/$*.log"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; exit 1; }

# Benches at one corner
corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2;; esac

loop: corner-ok netlist
	signoff sim $(CONFIG) loop --corner $(CORNER)

loop-locked: corner-ok netlist
	signoff sim $(CONFIG) loop_locked --corner $(CORNER)

loop-behavioural: corner-ok netlist
	signoff sim $(CONFIG) loop_behavioural --corner $(CORNER)

bands: corner-ok netlist
	signoff sim $(CONFIG) vco_bands --corner $(CORNER)

pfd-cp: corner-ok netlist
	signoff sim $(CONFIG) pfd_cp --corner $(CORNER)

blocks: corner-ok netlist
	@for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# The band bench and the block decks at the crossings: slow and cold, fast and hot at low
# supply, passives against transistors (outside CI; notes 026 and 028)
crossings: netlist
	$(PYTHON) benches/crossings.py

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

# Tests of the measurement code, then the configuration
test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	signoff validate $(CONFIG)

# Logic, model and their benches (mk/*.mk)
include $(wildcard mk/*.mk)

# Later parts
budget layout datasheet:
	@echo "make $@: not built yet"; exit 1
