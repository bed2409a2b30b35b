PYTHON ?= python3
CONFIG = signoff/pll.toml

.PHONY: setup loop unit signoff test

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# closed loop on transistors at the typical corner, then the loop model at the gain that it measured
loop: setup
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt
	kvco=$$(sed -n 's/.*kvco_mhz_per_v=\([0-9.]*\).*/\1/p' build/loop_tt.txt); \
	test -n "$$kvco" && $(PYTHON) -m model.design --kvco $${kvco}e6 --r1 10e3 --c1 33.5e-12

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

test: setup unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending
