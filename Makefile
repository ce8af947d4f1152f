# Pinqo

CONFIG := signoff/pinqo.toml
SIGNOFF_LOG := build/signoff.log

.PHONY: sim test test-tcl test-division signoff pending crossings clean

# main job: the whole chain at typical
sim:
	signoff sim $(CONFIG) chain --corner tt --samples 0

# what CI runs
test: test-tcl test-division signoff pending

test-tcl:
	tclsh tests/test_iq_phase.tcl

# the benches' division test and tank phase against signals with known answers
test-division:
	@mkdir -p build
	ngspice -b tests/test_division.sp > build/test_division.log 2>&1 || { cat build/test_division.log; exit 1; }
	@grep '^test_division:' build/test_division.log
	@grep -q '^test_division: all [0-9]* cases as expected' build/test_division.log

# whole sign-off; only SIGNOFF PASS is signed off, SIGNOFF OPEN leaves the pending list open
signoff:
	@mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG)
	@tail -n 1 $(SIGNOFF_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: sign-off verdict is neither PASS nor OPEN"; exit 1; }

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# each block's shortest bench at the crossings of the specification's ranges (outside CI; doc/crossings.md)
CROSSINGS := ff_hot_lowv tt_passives_high tt_passives_low ss_passives_low ff_passives_high
crossings:
	@for corner in $(CROSSINGS); do for bench in vco drive startup; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench.$$corner || exit 1; \
	done; done

clean:
	rm -rf build
