# ------------------------------------------------------------------------------
# Makefile    Tabrec lane builds, tests and runs
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/tabrec.toml
CORNER  ?= tt
COSIM   := build/cosim/slicer_cal_bench.vvp

CROSSED         := corners/crossed.toml
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_lowrc,ff_cold_highrc,sf,fs
CROSSED_BENCHES := channel tia_ac tia_loop gm_bias tia_noise la_ac la_dc calsw dcoc strongarm_cm sampler_bus pi demux

.PHONY: all test logic-check logic flow cosim lane bench crossed lane-parameters plots signoff clean

all: logic-check cosim gds test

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

# The logic through the OpenROAD flow on sky130hd, into build/flow
flow:
	tclsh flow/run.tcl

# slicer_cal under ngspice's d_cosim in the slicer bench
cosim: $(COSIM)

$(COSIM): benches/slicer_cal_bench.sv rtl/slicer_cal.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s slicer_cal_bench -o $@ $^

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lane: cosim
	signoff sim $(CONFIG) lane --corner $(CORNER)

bench: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The logic bench's plant, from the model bench at tt
lane-parameters:
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) model/tabrec/make_parameters.py --corner tt

# Every block's shortest bench at the crossed corners, outside CI. The slicer
# alone takes --samples, which would add mismatch samples to every bench.
crossed: cosim
	@status=0; \
	for bench in $(CROSSED_BENCHES); do \
	    signoff sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) -j 1 \
	        --out build/signoff/crossed/$$bench || status=1; \
	done; \
	signoff sim $(CROSSED) slicer --corner $(CROSSED_CORNERS) -j 1 --samples 2 \
	    --out build/signoff/crossed/slicer || status=1; \
	exit $$status

plots:
	$(PYTHON) model/tabrec/plot_channel.py doc/plots/channel_loss.png
	$(PYTHON) model/tabrec/plot_eye.py build/signoff/tabrec.sim.lane/spec/lane/tt/lane doc/plots/eye_tt.png \
	    --title "Slicer input, lane schematic at tt, 264 bits, both aggressors"

signoff: cosim
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

.PHONY: gds tia-plot

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/tia.gds

# Magic exits 0 on a script error, so the GDS itself is the test
build/gds/tia.gds: layout/tia.tcl spice/tia.spice
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl < /dev/null
	test -s $@

tia-plot: build/gds/tia.gds layout/plot_tia.py
	$(PYTHON_EXE) layout/plot_tia.py $< doc/plots/tia_layout.png

clean:
	rm -rf build
