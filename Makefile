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

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
