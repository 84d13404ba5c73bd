# ------------------------------------------------------------------------------
# Makefile    Tabrec lane builds, tests and runs
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/tabrec.toml
CORNER  ?= tt

.PHONY: all test logic-check logic lane bench plots signoff clean

all: logic-check test

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic-check:
	verilator --lint-only -Wall --top-module tabrec_logic rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; hierarchy -top tabrec_logic; synth -top tabrec_logic"

logic:
	$(PYTHON) benches/logic/run.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	$(PYTHON) model/tabrec/plot_channel.py doc/plots/channel_loss.png
	$(PYTHON) model/tabrec/plot_eye.py build/signoff/tabrec.sim.lane/spec/lane/tt/lane doc/plots/eye_tt.png \
	    --title "Slicer input, lane schematic at tt, 264 bits, both aggressors"

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
