PYTHON ?= python3
CONFIG = signoff/pll.toml
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# numpy's BLAS would otherwise spin a thread on every core beside each bench's own
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: setup behav loop pump-creep noise-steps crossings unit layout plot-layout flow signoff test

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# the behavioural view of the whole IP under Icarus, against the model's sequencing and lock time
behav:
	$(PYTHON) scripts/behav_view.py

# closed loop on transistors at the typical corner, then the loop model at the gain that it measured
loop: setup layout
	mkdir -p build
	bash -o pipefail -c 'signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt'
	figure() { sed -n "s/.*$$1=\([0-9.]*\).*/\1/p" build/loop_tt.txt | tail -1; }; \
	kvco=$$(figure kvco_mhz_per_v); icp=$$(figure icp_ua); r1=$$(figure filter_r1_kohm); c1=$$(figure filter_c1_pf); \
	c2=$$(figure filter_c2_pf); r3=$$(figure filter_r3_kohm); c3=$$(figure filter_c3_pf); \
	test -n "$$kvco" -a -n "$$icp" -a -n "$$r1" -a -n "$$c1" -a -n "$$c2" -a -n "$$r3" -a -n "$$c3" && \
	$(PYTHON) -m model.design --kvco $${kvco}e6 --icp $${icp}e-6 --r1 $${r1}e3 --c1 $${c1}e-12 \
		--c2 $${c2}e-12 --r3 $${r3}e3 --c3 $${c3}e-12

# outside CI: the pump's zero of net charge, cycle by cycle over 800 cycles from the idle operating point and
# from the servo's settled state, for the mismatch sample at 0.3 V whose phase error lies furthest from zero
pump-creep: setup
	mkdir -p build
	bash -o pipefail -c 'signoff sim $(CONFIG) pfdcp --corner tt --samples 20 --at vctrl=0.3 -j 2 \
		--out build/pump_creep | tee build/pump_creep.txt'
	bash -o pipefail -c '$(PYTHON) scripts/pump_creep.py build/pump_creep/spec/pfdcp build/pump_creep/long \
		| tee -a build/pump_creep.txt'

# outside CI: the oscillator's tone gains and impulse sensitivity at the jitter bench's step count and at 400,
# from the setting and netlists of a jitter bench run at slow (made first if there is none)
NOISE_RUN = build/signoff/pll.sim.jitter/spec/jitter/slow
noise-steps: setup
	mkdir -p build
	grep -q '^nominal_vtune_v' $(NOISE_RUN)/command.log || signoff sim $(CONFIG) jitter --corner slow
	bash -o pipefail -c '$(PYTHON) scripts/noise_sources.py $(NOISE_RUN) build/noise_steps --vdd 1.14 --temp 105 \
		| tee build/noise_steps.txt'

unit:
	bash -c 'TIMEFORMAT="unit tests: wall %0R s, cpu %0U s user and %0S s system"; time $(PYTHON) -m pytest -q'

# the drawn bank, from the kit's device generators; Magic exits 0 even when the script fails
layout:
	rm -f layout/vco_bank.mag
	$(MAGIC) layout/vco_bank.tcl > /dev/null
	test -s layout/vco_bank.mag

# the drawn bank as Magic writes its GDS, rendered for the datasheet
plot-layout: layout
	mkdir -p build/layout
	printf 'load layout/vco_bank.mag\ngds write build/layout/vco_bank.gds\nquit -noprompt\n' > build/layout/gds.tcl
	$(MAGIC) build/layout/gds.tcl > /dev/null
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/vco_bank.gds vco_bank doc/plots/vco_bank.png

# the control logic through the stock OpenROAD flow, with final timing at the slow and fast corners
flow:
	bash flow/run.sh build/flow

signoff: layout
	signoff run signoff/vco_bank.toml
	signoff run $(CONFIG)

test: setup unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# outside CI: the shortest bench of every analog block at the crossings of the specification's ranges
crossings: setup layout
	$(PYTHON) scripts/crossings.py
