CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/wheelsum.toml

CROSSINGS := slow_cold fast_hot_low_supply slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES := open_loop row_charge zero_ratio loopgain loopgain_reset settling memory switch_ron trim_taps reset_recharge \
	phase_gen latch latch_window column_slice control_logic

.PHONY: test unit layout rules picture logic signoff column stimulus crossings design-review-runs \
	switch-ron latch-decisions latch-mismatch ladder-taps reset-recharge bias-op model-records \
	plots noise

test: unit layout rules logic signoff

unit:
	tclsh tests/all.tcl
	tclsh tests/ngspice_tests.tcl

# the drawn blocks, built from their scripts and never committed; the targets that run
# benches build them first, since signoff/wheelsum.toml simulates them from their extraction
GDS := build/gds/opamp.gds build/gds/column_row.gds build/gds/feedback_cap.gds

layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $<

# the own measurement of LU.b and the wide-metal spacing rules
rules: layout
	$(PYTHON_EXE) layout/rule_check.py build/gds/opamp.gds
	$(PYTHON_EXE) layout/rule_check.py build/gds/column_row.gds
	$(PYTHON_EXE) layout/rule_check.py build/gds/feedback_cap.gds

picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/opamp.gds doc/opamp_layout.png
	$(PYTHON_EXE) layout/picture.py build/gds/column_row.gds doc/column_row_layout.png
	$(PYTHON_EXE) layout/picture.py build/gds/feedback_cap.gds doc/feedback_cap_layout.png

# the model and the sequencer read cleanly before any bench builds them
logic:
	verilator --lint-only --timing -Wall -Wno-DECLFILENAME model/column_model.sv
	verilator --lint-only -Wall rtl/sequencer.sv

# only SIGNOFF PASS is signed off; OPEN means every failure is in signoff/pending
# The configurations run side by side, each into its own log, which is printed when all are done.
signoff: layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config > build/signoff-$$name.log 2>&1 & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cat build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# the whole column at typical: each conversion's count and output
column: layout
	$(SIM) column --corner typical
	@grep -E '^count' build/signoff/wheelsum.sim.column/spec/column/typical/run.log

stimulus:
	tclsh benches/random_stimulus.tcl
	tclsh benches/inl_stimulus.tcl

# each block's shortest bench at the crossings of the ranges, outside the sign-off
crossings: layout
	@mkdir -p build
	@for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
			--out build/crossings/$$corner > build/crossings-$$corner.log; \
		status=$$?; cat build/crossings-$$corner.log; [ $$status -eq 0 ] || exit 1; \
	done

# short runs kept from the design review
design-review-runs: switch-ron latch-decisions latch-mismatch ladder-taps reset-recharge bias-op

switch-ron: layout
	$(SIM) switch_ron --corner slow_cold

latch-decisions: layout
	$(SIM) latch --corner slow_cold

# the review's case: 16 seeds at 10 mV of overdrive, where the first latch failed
latch-mismatch: layout
	$(SIM) latch --corner slow_cold --samples 16 --at od=0.01
	$(SIM) latch --corner fast_hot --samples 16 --at od=0.01

ladder-taps: layout
	$(SIM) trim_taps --corner typical --at temp=0,85
	$(SIM) trim_taps --corner slow_cold
	$(SIM) trim_taps --corner fast_hot

reset-recharge: layout
	$(SIM) reset_recharge --corner slow_cold

bias-op: layout
	$(SIM) bias_op --corner slow_cold --schematic

# the model's records too long for the sign-off, at the typical corner's parameters
model-records: layout
	$(SIM) model --corner typical --out build/model_typical
	tclsh benches/model_records.tcl build/model_typical/spec/model/typical/command.log build/model_records

# the datasheet's pictures in doc/, drawn from fresh inl, loopgain and settling runs
plots: layout
	tclsh doc/plots.tcl

# compute-phase output noise and the kT/C estimates at every corner, an estimate from .noise
noise: layout
	$(SIM) noise --corner typical,slow_cold,fast_hot,sf_cold,fs_hot -j 2
