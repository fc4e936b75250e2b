# The model bench at one corner: make model CORNER=tt|ss|ff
#
# The oscillator's and pumps' block runs, the model's table, bandwidth, phase margin and
# lock time (benches/model.py), through signoff sim into build/signoff/model_CORNER.

.PHONY: model
model: corner-ok netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)
