# Model: compile its benches, and the self-test on the case table

MODEL_BUILD := build/model
MODEL_TABLE := tests/cases/model_table_tt.txt

.PHONY: model-sim bist

# The model's benches (tb_step, tb_lock, tb_bist) compiled with Icarus
model-sim:
	$(PYTHON) benches/model_sim.py compile $(MODEL_BUILD)

# The self-test on the chip model at REF_MHZ (make bist REF_MHZ=57). The ref_freq register
# holds the reference in 0.25 MHz steps, 0.25 to 63.75 MHz; the search and the self-test are
# specified for 56.25 to 62.5 MHz. The rule takes 40 to 63.75 MHz: above 63.75 the register
# cannot hold the reference, and below 40 the top band's count over 1024 cycles,
# 64 f_vco / f_ref, comes within a factor of 1.8 of the 12-bit counter's 4095 for the
# fastest band of any corner (1418 MHz at ff), so a count could wrap on a faster layout and
# the result would be the counter's, not the oscillator's.
bist:
	@ref='$(REF_MHZ)'; \
	if [ -z "$$ref" ]; then echo "make bist: give the reference frequency, e.g. make bist REF_MHZ=57"; exit 2; fi; \
	echo "$$ref" | grep -Eq '^[0-9]+(\.[0-9]+)?$$' || { echo "make bist: REF_MHZ=$$ref is not a number of MHz"; exit 2; }; \
	awk -v f="$$ref" 'BEGIN { exit !(f >= 40 && f <= 63.75) }' \
	  || { echo "make bist: REF_MHZ=$$ref is outside 40 to 63.75 MHz, what the model's self-test takes (see mk/model.mk)"; exit 2; }; \
	awk -v f="$$ref" 'BEGIN { steps = f * 4; exit !(steps == int(steps)) }' \
	  || { echo "make bist: REF_MHZ=$$ref is not a multiple of 0.25 MHz, the ref_freq register's step"; exit 2; }
	$(PYTHON) benches/model_sim.py bist $(REF_MHZ)
