# ------------------------------------------------------------------------------
# Makefile    Tabrec lane builds, tests and runs
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/tabrec.toml
CORNER  ?= tt

.PHONY: test lane bench plots signoff clean

test:
	$(PYTHON) -m pytest -q tests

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
