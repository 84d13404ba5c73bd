<!-- ------------------------------------------------------------------------------
     README.md    Tabrec 2 Gb/s optical receiver lane
     ------------------------------------------------------------------------------ -->

# Tabrec receiver lane

Tabrec is a 2 Gb/s NRZ optical receiver lane in SKY130 at 1.8 V. It takes photocurrent
from an external PIN photodiode through a bond wire, a package trace and an ESD pad,
amplifies it with a single-to-differential TIA whose feedback capacitor and control
current place a zero on the input pole, limits it in three DC-coupled CML stages under a
slow offset loop, samples data and edges with four half-rate StrongARM comparators
clocked through one current-mode phase interpolator, and demultiplexes the four 1 Gb/s
streams to sixteen bits at 250 Mb/s. Every analog block is a hand-written SPICE subcircuit
on the kit's devices. The logic in `rtl/` (SystemVerilog) trains the lane and delivers a
16-bit word at 125 MHz, and a peak-distortion model in `model/` (Python) budgets voltage
and timing.

## 1 Block diagram

```
 photodiode  bond    trace    pad        TIA          LA x3        calsw
 (bench) --- 0.8 nH --- 3 mm --- esd_pad --- tia ===== la_stage x3 ==+== calsw
                                     ^                               |
                                     +------- dcoc <-----------------+
                                                                     v
                                    strongarm x4 (D0, E90, D180, E270), 1 Gb/s each
                                                                     |
 bench 1 GHz I/Q --> pi --> cml2cmos x2 --> ck0 ck90 ck180 ck270     |
                                  |                                  v
                                  +--> div4 (clk250, clk125) --> demux14 x4 --> d[7:0], e[7:0]
                                                                     |
              rtl/tabrec_logic: deser, bbpd, cdr_filter, pi_decode, prbs7_check,
              slicer_cal, sequencer, regs --> word[15:0], PI code lines, trims, la_en,
              dcoc_hold, cal
 bench 50 uA --> bias --> every LA tail, the offset loop and the interpolator
 gm_bias (beta multiplier on the loads' poly) --> the TIA's pair, sink and zero current
```

## 2 Results

The table below gives the lane's figures. The TIA is the one drawn block, and every bench
and the lane simulate its extracted netlist (capacitance only). Figures marked extracted
come from that netlist with every other block as a schematic. Figures marked schematic come
from transistors with junction areas and estimated wire loads, and figures marked model
come from the peak-distortion model, which takes its pulses, limiting curve and decision
phases from transistor runs at the same corner, the drawn TIA included. The figures at
the four corners tt, ss_hot, ss_cold and ff_cold come from one whole CI run on a clean
clone (`signoff run`) of this design, the run of section 4, except where a row says design
runs. The TIA's bandwidth
over the crossed corners comes from `signoff sim corners/crossed.toml` design runs.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors with both aggressors | 0 in 256 bits at each of the four corners | 0 in at least 254 | extracted TIA, `lane` |
| Slicer-input eye over 0.55 UI, 40 uA pp | 309 mV (ff_cold) to 395 mV (ss_hot) | at least 80 mV | extracted TIA, `lane` |
| Model against transistors, eye height | 2.8 % (tt) to 4.9 % (ss_hot) | at most 20 % | model and extracted TIA, `lane` |
| D0 sampling instant against the eye centre | -0.4 ps (ss_hot) to +6.5 ps (ff_cold) | within 31 ps | extracted TIA, `lane` |
| Interpolator code and trims found by training | codes 60, 54, 49 and 3 at tt, ss_hot, ss_cold and ff_cold, trims -1, -1, -1 and 0 (D0, E90, D180, E270) at each | | RTL on the model, `lane` |
| Timing margin at an estimated 1e-12, worst code's skew and aggressors at their worst phase | 0.147 UI (ss_cold) to 0.195 UI (tt), 0.153 UI at ss_hot and 0.186 UI at ff_cold, with 0.032 to 0.040 UI of dither and 0.004 to 0.012 UI of skew | at least 0.1 UI | model, `model` |
| Bandwidth without Cf, planted fault | 1.191 GHz at ss_cold, caught, and up to 1.682 GHz over the four corners; 1.352 GHz at ss_hot against 1.571 GHz with Cf | under 1.2 GHz; 1.15 GHz at ss_hot (plan) missed | extracted TIA, fault `tia_zero` |
| Timing margin with the LA's neutralising capacitors crossed, planted fault | -1.117 to 0.078 UI over the four corners, caught | under 0.1 UI | model, fault `la_miller` |
| Model eye height at an estimated 1e-12 | 141 mV (ff_cold) to 253 mV (ss_cold) | | model, `model` |
| Interpolator step, largest | 18.8 to 21.2 ps | at most 25 ps | schematic, `pi` |
| Interpolator INL | 1.40 to 4.31 degrees | at most 15 degrees | schematic, `pi` |
| Sampler quadrature and duty-cycle error, sweep's worst codes held settled | 0.33 to 2.50 ps and 0.53 to 2.43 ps | at most 4 ps each (plan) | schematic, decision deck in `model` |
| Slicer offset after trim, 25 samples at tt | 0.125 to 3.875 mV | at most 12 mV | schematic and RTL, `slicer` |
| Slicer trim step, 25 samples at tt, and trim range | 1.875 to 2.81 mV; +54.3 and -56.6 mV worst (ss_cold) | at most 3 mV; at least 40 mV each way (plan) | schematic, `slicer` and `strongarm_cm` |
| Sampler resolve time, 5 mV | 163 (ff_cold) to 295 ps (ss_hot) | at most 300 ps (plan) | schematic, `strongarm_cm` |
| Photocurrent loss into 1 kOhm at 1 GHz | 8.26 to 8.88 dB | 8.1 to 9.1 dB | schematic, `channel` |
| Trace insertion loss at 1 GHz | 0.061 dB | at most 0.1 dB | channel model, `channel` |
| Differential transimpedance | 63.9 (ff_cold) to 66.7 dBOhm (ss_cold), 64.9 at tt | at least 63 dBOhm, 65 dBOhm design target missed at ff_cold and tt | extracted TIA, `tia_ac` |
| Bandwidth through the input network | 1.51 (ss_cold) to 1.91 GHz (ff_cold), 1.571 GHz at ss_hot | at least 1.2 GHz; 1.45 GHz at ss_hot (plan) and 1.5 GHz (project row) met | extracted TIA, `tia_ac` |
| Bandwidth at the crossed corners | 1.30 GHz (ff_cold_highrc) to 1.87 GHz (sf), 1.64 GHz at ss_hot_lowrc, on the TIA before its mend for mismatch, not rerun | at least 1.2 GHz; 1.3 GHz (plan) | extracted TIA, `tia_ac`, design runs outside CI |
| TIA loop gain, broken at the feedback gate | 2.40 (ff_cold) to 3.07 (ss_cold), 2.85 at ss_hot; gain margin 13.6 (ss_cold) to 16.6 dB; phase margin 83.6 degrees or more (design runs) | 2.5 at ss_hot, 10 dB at every corner (plan) | extracted TIA, `tia_loop` |
| Lag of the zero node over the loop's lag-free closed-loop pole | 1.79 (ss_cold) to 2.97 (ff_cold), 1.93 at ss_hot; 5.30 to 6.91 without Cf | 1.6 to 3 (plan) | extracted TIA, `tia_loop`, and fault `tia_zero_placement` |
| TIA outputs' pole, peaking and 2 % settling | 3.37 to 3.96 GHz; 0.17 to 0.54 dB and 0.65 dB at ss_cold, from the offset loop between 1 and 10 MHz, the sweep's lower end. Below 1 MHz the rise is larger and is not covered. Settling 526 to 696 ps | 4 GHz and 0.5 dB (plan) missed, 700 ps met | extracted TIA, `tia_ac` |
| Input-referred noise, 1 MHz to 2 GHz | 0.62 (ss_cold) to 0.78 uA rms (tt) | at most 2 uA rms | extracted TIA, `tia_noise` |
| Constant-gm bias, start-up and gm times R | starts from zero current at every corner; gm times R 0.92 (ss_cold) to 1.12 (ff_cold) | 0.9 to 1.2 (project row) | schematic, `gm_bias` |
| LA chain gain and bandwidth | 21.5 dB, 16.5 dB at 105 C with low R, and 3.02 GHz worst | 16 dB and 2.2 GHz (plan) | schematic, `la_ac` |
| Offset loop correction range | -69.5 to +199.2 uA worst (ss_cold) | -25 to +125 uA (plan) | extracted TIA, `dcoc` |
| Offset loop phase margin and unity gain | 63.9 degrees and 158 kHz worst (ss_cold) | at least 60 degrees (plan), at most 200 kHz | extracted TIA, `dcoc` |
| Demultiplexer capture margin | 271 ps worst, no storage node short | at least 150 ps (plan) | schematic, `demux` |
| Sampler kickback | 78 (ss_hot) to 90 mV (ff_cold) a node, missed | at most 10 mV (plan) | schematic, `strongarm_cm` |
| Kick on a bus of four samplers at the others' decision instants | 0.61 to 2.57 mV differential, missed at tt and ss_hot; 2.5 to 13.1 mV common mode, missed at ss_hot | at most 1 mV and 10 mV (plan) | schematic, `sampler_bus` |
| Lane supply energy | 7.79 (ss_cold) to 10.79 pJ/bit (ff_cold), 9.82 at tt, missed at three corners | 8 pJ/bit, stretch | extracted TIA, `lane` |
| Logic bench | 44 cases, 0 failures | 0 failures | RTL on the model, `logic` |
| Logic setup slack, routed | +0.058 ns (slow), +1.561 ns (fast) | at least 0 | routed logic, `flow` |
| Logic hold slack, routed | +0.163 ns (slow), +0.104 ns (fast) | at least 0 | routed logic, `flow` |
| Routing DRC and antenna violations | 0 and 0 | 0 | routed logic, `flow` |
| Logic cells, area and utilisation | 4,927 cells, 40,678 um2 of cells, 48.7 % of the core | | routed logic, `flow` |
| Drawn TIA | 13,843 um2, no DRC error, LVS match | | layout, `signoff/tia.toml` |
| TIA offset over mismatch, 25 samples at each corner | sigma 8.1 (ss_hot) to 11.4 uA (ff_cold), -36 to +18 uA | within +-52 uA | extracted TIA, `tia_offset`, `signoff/mismatch.toml` |
| cascode_bias and railed flag over mismatch, 0, 20 and 100 uA | 1.26 to 1.54 V; railed low in every sample | at least 1.2 V; at most 0.1 of vdd | extracted TIA, `tia_offset` and `front_offset` |
| Slicer-input residual over mismatch, loop settled | sigma 1.45 (ss_cold) to 1.75 mV (ss_hot), -3.33 to +3.79 mV | within 5 mV | extracted TIA, `front_offset` |
| PRBS7 errors over mismatch, 80 bits a sample | 0 in 8 samples at tt and in 4 at each other corner, eyes 285 to 399 mV | 0 in every sample | extracted TIA, `lane_mismatch` |

The interpolator's rows and the lane are driven by the bench clocks of
`benches/fixtures/clocks.spice`. They swing from vdd - 0.05 to vdd - 0.45 V on each leg
(0.8 V peak-to-peak differential) with 100 ps ramps (60 ps from 20 to 80 %) through
50 Ohm. At half that swing, 0.2 V a leg, the largest interpolator step fails the 25 ps
row at tt.

Each lane run compares 256 bits. Such a run proves no low error rate, and ngspice's
devices are silent in transient, so it shows an open eye rather than a bit error rate. The
timing margin and the model's eye at 1e-12 are estimates that assume 2 uA rms input noise,
3 ps rms random jitter, +-100 ppm and the interpolator's measured phases. The model takes
the skew of the code whose E90, D180 and E270 decision errors cost most, from the decision
bench's 64-code sweep with its two held codes settled, and it budgets each aggressor at its
worst phase within the UI. The lane runs send the aggressors' bits 175 ps after the
victim's, the model's worst phase at tt, and the model's eye for row model_agreement uses
the same delay. The dither is the
D0 tracking error that 1e-4 of the words exceed in the model's CDR runs at +100 and
-100 ppm (32,000 words, with vote jitter from that noise, the comparators' noise and the
jitter), and the CDR runs the RTL's four-word pipeline. The interpolator
code and the four trims of each lane run are those that the RTL finds when it trains on the
model at exactly 0 ppm with the deck's own bits. The lane's benches at six crossed corners
are in `doc/crossed_corners.rst`. What is still open stands in `signoff/pending`.

Row tia_zero_placement reads the zero node's lag over the natural frequency of the
closed-loop pole of 1 + T, where T is the loop broken at the feedback transistor's gate
with the zero node's own response divided out (`tia_loop`). That pole sets the bandwidth
that the TIA would have without its zero. The figure that the row read before, tia_ac's
input conductance at 10 MHz over the input capacitance at 200 MHz, is no pole of the
closed loop, since the loop's own lag lifted the response above it (design review U1),
and tia_ac still prints it as pole_ghz for row tia_input_pole. The TIA's currents come
from a beta multiplier on the loads' poly (`spice/gm_bias.spice`), so gm times the load,
the loop gain and the crossover hold over temperature and the resistor corners, and Cf
at 4.7 x 4.7 um is about 0.65 of the zero node on the drawing.

The offset loop's error amplifier holds the settled loop with a fine path alone, a
folded-cascode pair in weak inversion whose fold sources and mirror are long devices of
low gm, so that its input offset, which is the slicer's residual and which calibration
cannot see, has a sigma of 1.45 to 1.75 mV over the kit's mismatch (`front_offset`). A
coarse path switches 1.25 uA into the 34 pF integrator each way once the slicer input lies
past about 70 mV, where the fine path has saturated, so a lit start at 20 uA slews with
railed high for 7.5 us at tt (`dcoc`, design run).

## 3 Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice,
Icarus Verilog, Yosys, Verilator and the SKY130 kit under `PDK_ROOT`. Only a run that ends
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

The benches and tests run on Python with numpy, scipy, matplotlib, pytest and cocotb,
which `.ci/run` installs in the same way:

    python3 -m venv build/venv
    build/venv/bin/pip install numpy scipy matplotlib pytest cocotb
    export PATH="$PWD/build/venv/bin:$PATH"

The lane at tt, printing its errors, bits, eyes and the code that training found:

    make lane CORNER=tt

The tests of the project's own code (CI runs these commands):

    make all

The logic goes through the stock OpenROAD flow on sky130hd with `make flow`, which runs
`flow/run.tcl` into `build/flow`. Synthesis reads the SystemVerilog through slang, module by
module and without the kit's full-adder cells. The flow repairs timing after the clock tree
at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5 % derate both
ways, after its hook has balanced the clk125 and clk250 trees at their ports. The run prints
the worst setup and hold slack of each corner, the routing DRC and antenna counts, and the
cell count, area and utilisation, read from the flow's final metrics by `flow/metrics.tcl`.

Under `signoff run` the bench has one core (signoff sets OMP_NUM_THREADS=1), so the flow is
set up for one thread. Placement leaves one free site either side of every cell, which
spares pin access its checks between neighbouring cells. Global routing sees 30 % of met1's
capacity, so the first detailed pass starts from about 1,000 violations against 2,150, and
its pin access serves detailed routing too, which runs the stock schedule one pass at a
time without its third full rip-up. Antennas are repaired on the global routes with a 20 %
margin, and the hold repair after global routing uses plain buffers, because a delay cell
there cost an input path 1.34 ns of setup. Threads were not kept. In a clean-clone CI run
with the flow on all eight cores it took 1,812 CPU seconds and 14.0 minutes, against 811
CPU seconds and 14.4 minutes on one thread, since its early stages ran beside the lanes.
ABC was not chosen, since it gave more routing violations. The attempts are in `doc/run_time.rst` sections 3.5 and 4.6. In the clean-clone CI run of section 4 the flow
took 411 CPU seconds and 9.4 minutes on its one core, within the plan's 900 CPU seconds,
and its setup margin at the slow corner is 58 ps on bbpd/vote_up.

The TIA's layout is built by Magic from `layout/tia.tcl`, which places the kit's device
generators for every device of `spice/tia.spice` and wires them. `make gds` writes
`build/gds/tia.gds`, and `signoff run signoff/tia.toml` checks its DRC, LVS and extracted
bandwidth. `make tia-plot` redraws `doc/plots/tia_layout.png` with the klayout module of
`$PYTHON_EXE`.

![Drawn TIA](doc/plots/tia_layout.png)

The bench `tia_loop` breaks the TIA's loop at the feedback transistor's gate in a copy of
the netlist, extracted or schematic, keeps the zero node's load with a copy of each moved
finger whose drain follows the input, and prints the loop gain at 10 MHz, the unity-gain
frequency, the phase and gain margins, the least |1+T| up to 10 GHz and the zero's
placement. The bench `gm_bias` starts the constant-gm bias from zero current, after a
supply ramp and after a step, and prints its current and gm times R.

The configuration `signoff/mismatch.toml`, which is not locked, runs the TIA and the front
end with the kit's mismatch models over fixed seeds. `benches/tia_offset.sp` ramps the TIA
alone through +-200 uA and prints the net input current that zeroes its differential output
and its cascode_bias, and `benches/front_offset.sp` prints the railed flag and the
slicer-input residual of the front end at its operating point at 0, 20 and 100 uA, 25
samples at each corner. `benches/lane_mismatch.py` runs the lane deck's front end, clocks
and aggressors without the demultiplexers over 8 samples at tt and 4 at each other corner,
at the nominal lane's code and trims, and counts the data samplers' errors over 80 bits.

CI (`.ci/run`) installs what it uses, checks and builds the logic and the TIA layout,
runs the tests, then `signoff run` on each configuration in `signoff/` (the TIA's and the
mismatch runs on two cores beside the lane's), and prints `signoff/pending` and the CPU seconds of each run
folder that `tools/cpu_watch.tcl` reads from `/proc` beside signoff.

## 4 Run time

The tables below give the CPU seconds and the wall time in minutes of each bench at each
corner (CPU s / min), and the minute of the sign-off at which it started, from the
clean-clone CI run of commit 6f56cac on this 8-core machine with an empty HOME and
`../shared` beside the clone, read from `build/cpu_watch.tsv`. The slicer's cell adds its
25 samples. `tia_ac (tia.toml)` is the drawn TIA's configuration and the mismatch benches
are those of `signoff/mismatch.toml`, which ran one after the other on two cores beside the
lane's configuration. The build and tests (`make all`), with the apt and pip installs,
took about 3 minutes before the sign-off started.

| Bench | tt | ss_hot | ss_cold | ff_cold | CPU s | starts |
|---|---|---|---|---|---|---|
| `channel` | 0 / 0.0 | 0 / 0.0 | 0 / 0.0 | 0 / 0.0 | 0 | 0 min |
| `tia_ac` | 86 / 1.6 | 93 / 1.9 | 98 / 1.9 | 84 / 1.7 | 361 | 0 min |
| `tia_noise` | 23 / 0.5 | 18 / 0.4 | 30 / 0.6 | 24 / 0.5 | 94 | 0 min |
| `slicer` | 779 (25 samples) |  |  |  | 779 | 0 min |
| `pi` | 81 / 2.2 | 86 / 2.3 | 82 / 2.2 | 118 / 3.3 | 367 | 3 min |
| `model` | 213 / 4.3 | 191 / 3.6 | 212 / 4.0 | 226 / 4.5 | 842 | 3 min |
| `lane` | 510 / 10.1 | 550 / 11.2 | 509 / 10.1 | 676 / 12.8 | 2,246 | 5 min |
| `logic` | 67 / 1.6 |  |  |  | 67 | 7 min |
| `flow` | 411 / 9.4 |  |  |  | 411 | 7 min |
| `pi_boundary` | 59 / 1.4 | 67 / 1.4 | 67 / 1.3 | 94 / 2.0 | 287 | 8 min |
| `edge_votes` | 268 / 3.3 |  |  |  | 268 | 10 min |
| `gm_bias` | 0 / 0.0 | 0 / 0.0 | 0 / 0.0 | 0 / 0.0 | 1 | 10 min |
| `dcoc` | 59 / 1.2 | 55 / 1.1 | 75 / 1.6 | 60 / 1.4 | 248 | 10 min |
| `la_ac` | 0 / 0.0 | 1 / 0.0 | 1 / 0.0 | 1 / 0.0 | 5 | 13 min |
| `tia_loop` | 17 / 0.4 | 16 / 0.3 | 21 / 0.4 | 16 / 0.3 | 71 | 13 min |
| `calsw` | 3 / 0.1 | 2 / 0.0 | 2 / 0.0 | 2 / 0.1 | 10 | 14 min |
| `strongarm_cm` | 18 / 0.3 | 17 / 0.4 | 16 / 0.3 | 16 / 0.3 | 68 | 14 min |
| `sampler_bus` | 45 / 1.0 | 42 / 0.8 | 43 / 0.9 | 45 / 0.9 | 176 | 14 min |
| `demux` | 29 / 0.5 | 23 / 0.4 | 22 / 0.4 | 36 / 0.6 | 110 | 15 min |
| `tia_offset` (25 samples a corner) | 33 | 33 | 54 | 45 | 164 | 0 min |
| `front_offset` (25 samples a corner) | 200 | 154 | 263 | 251 | 867 | 2 min |
| `lane_mismatch` (8 and 4 samples) | 554 | 246 | 282 | 356 | 1,438 | 13 min |
| `tia_ac` (tia.toml) | 76 / 1.3 | 68 / 1.1 | 82 / 1.4 | 68 / 1.1 | 294 | 26 min |

The planted faults start once every row is done, 19 minutes into the sign-off, and each
reruns its row's bench at the row's corners. Every fault was caught, tia_zero on row
bandwidth at ss_cold, tia_zero_placement, la_miller on timing_margin, pi_segment on pi_step
and the five logic faults on logic_failures. The faults took 1,756 CPU s in all: the five
logic faults 326, la_miller's four model runs 722, pi_segment 301, tia_zero 338 with its
GDS builds and tia_zero_placement 69.

The run took 1,816 s (30.3 minutes) of wall time and 11,235 CPU seconds on 8 cores
(6,412 CPU s of the lane's rows, 2,469 of the mismatch runs, 303 of the drawn TIA's
configuration, 1,756 of faults and the rest build, tests and signoff's own work). That
meets the 13,000 CPU s of the budget and misses its 30 minutes by 16 s. The mismatch runs
on their two cores set the end, since the drawn TIA's configuration starts after them, 26
minutes in. No bench-corner run took over 10 minutes except the lane's, whose longest, at
ff_cold, took 12.8 of its 14. On a 2-core machine the same CPU seconds would take about 94
minutes, an estimate and not a run. A second clean-clone run of the same design, commit e02a263,
whose later commits change only documents and comments, took 28.4 minutes (1,702 s) and
10,600 CPU seconds, about 88 minutes on 2 cores by the same estimate.

## 5 Documents

The review table is `doc/design_review.rst`, the design failures met are in
`doc/failures.rst`, and the crossed-corner runs are in `doc/crossed_corners.rst`. The
lane's bring-up from stand-ins is in `doc/bringup.rst`, and the CPU time of each bench,
with the changes and attempts made to shorten it, is in `doc/run_time.rst`.
