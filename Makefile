# Pinqo

CONFIG := signoff/pinqo.toml
SIGNOFF_LOG := build/signoff.log
DIV_CONFIG := signoff/pinqo_div.toml
DIV_LOG := build/signoff_div.log
BUF_CONFIG := signoff/pinqo_buf.toml
BUF_LOG := build/signoff_buf.log

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/pinqo_div.gds
BUF_LAYOUT := build/layout/pinqo_buf.gds

.PHONY: sim test test-tcl test-model test-division signoff signoff-div signoff-buf pending crossings layout plots clean sweep
.PHONY: sweep-model plot-tuning

# main job: the whole chain at typical, on the extracted core
sim: layout
	signoff sim $(CONFIG) chain --corner tt --samples 0

# what CI runs
test: layout test-tcl test-model test-division signoff-div signoff-buf signoff pending

test-tcl:
	tclsh tests/test_iq_phase.tcl
	tclsh tests/test_fronts.tcl

# the model fit, and the model in Icarus, against known answers
test-model:
	tclsh tests/test_model.tcl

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

# the drawn divider core alone: DRC, LVS, extraction, its row and its layout fault
signoff-div:
	@mkdir -p build
	signoff run $(DIV_CONFIG) 2>&1 | tee $(DIV_LOG)
	@tail -n 1 $(DIV_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: the core's sign-off verdict is neither PASS nor OPEN"; exit 1; }

# the drawn output buffer alone: DRC, LVS, extraction, its row and its layout fault
signoff-buf:
	@mkdir -p build
	signoff run $(BUF_CONFIG) 2>&1 | tee $(BUF_LOG)
	@tail -n 1 $(BUF_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "make: the buffer's sign-off verdict is neither PASS nor OPEN"; exit 1; }

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# each block's shortest bench at the crossings of the specification's ranges, on the extracted core
# (outside CI; doc/crossings.md)
CROSSINGS := ff_hot_lowv tt_passives_high tt_passives_low ss_passives_low ff_passives_high
BAND_POINTS := fin=3.4e9,3.8e9,4.2e9,4.6e9
crossings: layout
	@for corner in $(CROSSINGS); do \
	  for bench in vco drive startup freerun buf; do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench.$$corner || exit 1; \
	  done; \
	  signoff sim benches/crossings.toml sensitivity --corner $$corner --samples 0 --at $(BAND_POINTS) \
	    --out build/crossings/sensitivity.$$corner || exit 1; \
	done

# the drawn divider core and output buffer; each script prints Magic's own DRC count
layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT) $(BUF_LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pinqo_div.tcl < /dev/null
	@test -s $(LAYOUT) || { echo "make: layout/pinqo_div.tcl wrote no $(LAYOUT)"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pinqo_buf.tcl < /dev/null
	@test -s $(BUF_LAYOUT) || { echo "make: layout/pinqo_buf.tcl wrote no $(BUF_LAYOUT)"; exit 1; }

# the committed plots: the layouts just built, and the datasheet's curves from the runs of make sweep
PLOTS := plot-tuning plot-sensitivity plot-startup plot-waveforms plot-iq plot-compare plot-fronts plot-supplystep
plots: layout
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot_layout.py $(LAYOUT) doc/plots/pinqo_div_layout.png
	$(PYTHON_EXE) layout/plot_layout.py $(BUF_LAYOUT) doc/plots/pinqo_buf_layout.png
	@for target in $(PLOTS); do $(MAKE) --no-print-directory $$target || exit 1; done

# tuning curves and K_VCO from sweep-model
plot-tuning:
	python3 doc/plots/tuning.py build/sweep doc/plots/tuning.png doc/plots/kvco.png

# long sweeps for the datasheet (outside CI; doc/sweeps.md), one after another: each target rebuilds the
# layout, which must not happen under a running simulation; a sweep that fails is reported and the rest run
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold
SWEEPS := sweep-model sweep-sensitivity sweep-startup sweep-waveforms sweep-iq sweep-bandswitch sweep-pushing \
  sweep-supplystep sweep-compare sweep-fronts
sweep:
	@failed=""; for target in $(SWEEPS); do \
	  $(MAKE) --no-print-directory $$target || failed="$$failed $$target"; \
	done; \
	if [ -n "$$failed" ]; then echo "make: sweeps with failures:$$failed (doc/sweeps.md records them)"; exit 1; fi

# the model fitted at each corner, then run at 10 mV steps of VTUNE in every band
sweep-model: layout
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/sweep.toml model_sweep --corner $$corner --samples 0 --out build/sweep/model.$$corner || exit 1; \
	  grep -q '^freq_err_pct = ' build/sweep/model.$$corner/spec/model_sweep/$$corner/command.log || \
	    { echo "make: the model sweep printed no freq_err_pct at $$corner"; exit 1; }; \
	done

# Pinqo's divider against a conventional latch, both as schematics, at the four corners (doc/sweeps.md)
COMPARE_CORNERS := tt ss_cold ss_hot ff_cold
COMPARE_BAND := fin=3.4e9,3.8e9,4.2e9,4.6e9
COMPARE_SIM := signoff sim benches/sweep.toml --schematic --samples 0 -j 2
sweep-compare: layout
	@for corner in $(COMPARE_CORNERS); do \
	  $(COMPARE_SIM) sensitivity_pinqo --corner $$corner --at $(COMPARE_BAND) \
	    --out build/sweep/sensitivity_pinqo.$$corner || exit 1; \
	  $(COMPARE_SIM) sensitivity_scl --corner $$corner --at $(COMPARE_BAND) --at fingers=19 --at swingloads=0 \
	    --out build/sweep/sensitivity_scl.$$corner || exit 1; \
	  $(COMPARE_SIM) sensitivity_scl --corner $$corner --at $(COMPARE_BAND) --at fingers=11,12 --at swingloads=1 \
	    --out build/sweep/sensitivity_scl_swing.$$corner || exit 1; \
	  $(COMPARE_SIM) sensitivity_scl --corner $$corner --at $(COMPARE_BAND) --at fingers=13,14 --at swingloads=1 \
	    --out build/sweep/sensitivity_scl_corners.$$corner || exit 1; \
	  $(COMPARE_SIM) pair_currents pair_currents_scl --corner $$corner --out build/sweep/pair_currents.$$corner || exit 1; \
	done

# the comparison's sensitivity plot, from the runs of sweep-compare
plot-compare:
	python3 doc/plots/compare_sensitivity.py doc/plots/compare_sensitivity.png

# the fronts at equal speed: for each tail (and Pinqo's I_X split) the load with the least worst input over
# 3.4-4.6 GHz and the four corners, both topologies as schematics, three searches at a time of one ngspice
# job each, then a local check of each choice; then pinqo_div's own point and the table FRONTS_DIR/fronts.txt
# (doc/sweeps.md)
.PHONY: sweep-fronts plot-fronts
FRONTS_DIR := build/sweep/fronts
sweep-fronts: layout
	@mkdir -p $(FRONTS_DIR)
	@status=0; \
	tclsh benches/compare/fronts.tcl list | xargs -P 3 -I CONFIG tclsh benches/compare/fronts.tcl search CONFIG $(FRONTS_DIR) \
	  || status=1; \
	tclsh benches/compare/fronts.tcl list | xargs -P 3 -I CONFIG tclsh benches/compare/fronts.tcl refine CONFIG $(FRONTS_DIR) \
	  || status=1; \
	tclsh benches/compare/fronts.tcl product $(FRONTS_DIR) || status=1; \
	tclsh benches/compare/fronts.tcl summary $(FRONTS_DIR) || status=1; \
	exit $$status

# doc/plots/compare_fronts.png from sweep-fronts
plot-fronts:
	python3 doc/plots/compare_fronts.py $(FRONTS_DIR) doc/plots/compare_fronts.png

# I/Q phase figures, band-switch settling and supply pushing, on the extracted core (doc/sweeps.md)
.PHONY: sweep-iq sweep-bandswitch sweep-pushing sweep-supplystep plot-iq plot-supplystep

# the chain's 30 mismatch samples at tt, measured by meas/iq_phase.tcl
sweep-iq: layout
	signoff sim $(CONFIG) chain --corner tt --samples 30 -j 2 --out build/sweep/chain_mc

# band 1 to band 2 at VTUNE 0.9 V, at the four corners
sweep-bandswitch: layout
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/sweep.toml bandswitch --corner $$corner --samples 0 --out build/sweep/bandswitch.$$corner || exit 1; \
	done

# each supply and all three 90 mV low, band 1 at VTUNE 1.12 V, at the four corners
sweep-pushing: layout
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/sweep.toml pushing --corner $$corner --samples 0 --out build/sweep/pushing.$$corner || exit 1; \
	done

# all three supplies stepped 90 mV low on the running chain, band 1 at VTUNE 1.12 V, at the four corners;
# each run's log must print both step figures
sweep-supplystep: layout
	@for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/sweep.toml supplystep --corner $$corner --samples 0 --out build/sweep/supplystep.$$corner || exit 1; \
	  grep -q '^shift_late_mhz = ' build/sweep/supplystep.$$corner/spec/supplystep/$$corner/run.log || \
	    { echo "make: the supply-step bench printed no shift_late_mhz at $$corner"; exit 1; }; \
	done

# histograms of the three phase figures from sweep-iq
plot-iq:
	python3 doc/plots/iq_phase_hist.py

# long sweeps and datasheet plots at the four sign-off corners, on the extracted core (outside CI;
# doc/sweeps.md); a corner that fails is reported and the others still run
SWEEP_FIN := fin=3.0e9,3.2e9,3.4e9,3.6e9,3.8e9,4.0e9,4.2e9,4.4e9,4.6e9,4.8e9,5.0e9
.PHONY: sweep-sensitivity sweep-startup sweep-waveforms plot-sensitivity plot-startup plot-waveforms

# least input that divides from 3.0 to 5.0 GHz, two runs at a time
sweep-sensitivity: layout
	@status=0; for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/sweep.toml sensitivity --corner $$corner --samples 0 -j 2 --at $(SWEEP_FIN) \
	    --out build/sweep/sensitivity.$$corner || status=1; \
	done; exit $$status

# start-up from tank noise, each run keeping the tank's record (tank.txt)
sweep-startup: layout
	@status=0; for corner in $(SWEEP_CORNERS); do \
	  signoff sim benches/sweep.toml startup --corner $$corner --samples 0 -j 1 --at tankrecord=1 \
	    --out build/sweep/startup.$$corner || status=1; \
	done; exit $$status

# one chain run at tt, its I and Q record (iq.txt) kept
sweep-waveforms: layout
	signoff sim benches/sweep.toml chain --corner tt --samples 0 -j 1 --out build/sweep/chain.tt

# doc/plots/sensitivity.png from sweep-sensitivity
plot-sensitivity:
	python3 doc/plots/sensitivity.py build/sweep doc/plots/sensitivity.png

# doc/plots/startup.png from sweep-startup
plot-startup:
	python3 doc/plots/startup.py build/sweep doc/plots/startup.png

# doc/plots/supplystep.png from sweep-supplystep
plot-supplystep:
	python3 doc/plots/supplystep.py build/sweep doc/plots/supplystep.png

# doc/plots/lo_waveforms.png from sweep-waveforms
plot-waveforms:
	python3 doc/plots/lo_waveforms.py build/sweep doc/plots/lo_waveforms.png

clean:
	rm -rf build
