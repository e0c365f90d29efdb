CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/wheelsum.toml

.PHONY: test unit signoff column stimulus design-review-runs \
	switch-ron latch-decisions ladder-taps reset-recharge bias-op

test: unit signoff

unit:
	tclsh tests/all.tcl
	tclsh tests/ngspice_tests.tcl

# only SIGNOFF PASS is signed off; OPEN means every failure is in signoff/pending
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# the whole column at typical: each conversion's count and output
column:
	$(SIM) column --corner typical
	@grep -E '^count' build/signoff/wheelsum.sim.column/spec/column/typical/run.log

stimulus:
	tclsh benches/random_stimulus.tcl

# short runs kept from the design review
design-review-runs: switch-ron latch-decisions ladder-taps reset-recharge bias-op

switch-ron:
	$(SIM) switch_ron --corner slow_cold

latch-decisions:
	$(SIM) latch --corner slow_cold

ladder-taps:
	$(SIM) trim_taps --corner typical --at temp=0,85
	$(SIM) trim_taps --corner slow_cold
	$(SIM) trim_taps --corner fast_hot

reset-recharge:
	$(SIM) reset_recharge --corner slow_cold

bias-op:
	$(SIM) bias_op --corner slow_cold
