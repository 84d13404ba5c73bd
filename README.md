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
clone (`signoff run`) of this design, the run of section 4. The TIA's bandwidth
over the crossed corners comes from `signoff sim corners/crossed.toml` design runs.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PRBS7 errors with both aggressors | 0 in 256 bits at each of the four corners | 0 in at least 254 | extracted TIA, `lane` |
| Slicer-input eye over 0.55 UI, 40 uA pp | 309 mV (ff_cold) to 390 mV (ss_hot) | at least 80 mV | extracted TIA, `lane` |
| Model against transistors, eye height | 2.5 % (tt) to 6.6 % (ss_hot) | at most 20 % | model and extracted TIA, `lane` |
| D0 sampling instant against the eye centre | -9.4 ps (ss_hot) to +0.4 ps (tt) | within 31 ps | extracted TIA, `lane` |
| Interpolator code and trims found by training | codes 59, 52, 13 and 2 at tt, ss_hot, ss_cold and ff_cold, trims -1, 0, -1 and 0 (D0, E90, D180, E270) at each | | RTL on the model, `lane` |
| Timing margin at an estimated 1e-12, worst code's skew and aggressors at their worst phase | 0.114 UI (ss_cold) to 0.183 UI (tt), 0.129 UI at ss_hot and 0.158 UI at ff_cold, with 0.035 to 0.049 UI of dither and 0.005 to 0.019 UI of skew | at least 0.1 UI | model, `model` |
| Bandwidth without Cf, planted fault | 1.159 GHz at ss_cold, caught; 1.237 GHz at ss_hot against 1.445 GHz with Cf | under 1.2 GHz; 1.15 GHz at ss_hot (plan) missed | extracted TIA, fault `tia_zero` |
| Timing margin with the LA's neutralising capacitors crossed, planted fault | -1.124 to 0.061 UI over the four corners, caught | under 0.1 UI | model, fault `la_miller` |
| Model eye height at an estimated 1e-12 | 137 mV (ff_cold) to 246 mV (ss_cold) | | model, `model` |
| Interpolator step, largest | 18.8 to 21.1 ps | at most 25 ps | schematic, `pi` |
| Interpolator INL | 1.28 to 4.19 degrees | at most 15 degrees | schematic, `pi` |
| Sampler quadrature and duty-cycle error, sweep's worst codes held settled | 0.08 to 1.33 ps and 0.55 to 1.65 ps | at most 4 ps each (plan) | schematic, decision deck in `model` |
| Slicer offset after trim, 25 samples at tt | 0.125 to 3.875 mV | at most 12 mV | schematic and RTL, `slicer` |
| Slicer trim step, 25 samples at tt, and trim range | 1.875 to 2.81 mV; +54.3 and -56.6 mV worst (ss_cold) | at most 3 mV; at least 40 mV each way (plan) | schematic, `slicer` and `strongarm_cm` |
| Sampler resolve time, 5 mV | 163 (ff_cold) to 295 ps (ss_hot) | at most 300 ps (plan) | schematic, `strongarm_cm` |
| Photocurrent loss into 1 kOhm at 1 GHz | 8.26 to 8.88 dB | 8.1 to 9.1 dB | schematic, `channel` |
| Trace insertion loss at 1 GHz | 0.061 dB | at most 0.1 dB | channel model, `channel` |
| Differential transimpedance | 64.1 (ff_cold) to 67.0 dBOhm (ss_cold) | at least 63 dBOhm, 65 dBOhm design target missed at ff_cold | extracted TIA, `tia_ac` |
| Bandwidth through the input network | 1.43 (ss_cold) to 1.84 GHz (ff_cold), 1.445 GHz at ss_hot | at least 1.2 GHz; 1.45 GHz at ss_hot (plan) and 1.5 GHz (project row) missed | extracted TIA, `tia_ac` |
| Bandwidth at the crossed corners | 1.30 GHz (ff_cold_highrc) to 1.87 GHz (sf), 1.64 GHz at ss_hot_lowrc | at least 1.2 GHz; 1.3 GHz (plan) | extracted TIA, `tia_ac`, design runs outside CI |
| TIA loop gain, broken at the feedback gate | 2.38 (ff_cold) to 2.79 (ss_hot); gain margin 14.2 (ss_hot) to 16.7 dB; phase margin 87.8 degrees or more | 2.5 at ss_hot, 10 dB at every corner (plan) | extracted TIA, `tia_loop` |
| Lag of the zero node over the loop's lag-free closed-loop pole | 1.74 (ss_cold) to 2.91 (ff_cold), 1.86 at ss_hot; 4.58 to 6.26 without Cf | 1.6 to 3 (plan) | extracted TIA, `tia_loop`, and fault `tia_zero_placement` |
| TIA outputs' pole, peaking and 2 % settling | 3.39 to 3.98 GHz; 0.38 to 0.51 dB and 0.80 dB at ss_cold, from the offset loop between 1 and 10 MHz, the sweep's lower end. Below 1 MHz the rise is larger and is not covered. Settling 395 to 675 ps | 4 GHz and 0.5 dB (plan) missed, 700 ps met | extracted TIA, `tia_ac` |
| Input-referred noise, 1 MHz to 2 GHz | 0.61 (ss_cold) to 0.81 uA rms (ff_cold) | at most 2 uA rms | extracted TIA, `tia_noise` |
| Constant-gm bias, start-up and gm times R | starts from zero current at every corner; gm times R 0.92 (ss_cold) to 1.12 (ff_cold) | 0.9 to 1.2 (project row) | schematic, `gm_bias` |
| LA chain gain and bandwidth | 21.5 dB, 16.5 dB at 105 C with low R, and 3.02 GHz worst | 16 dB and 2.2 GHz (plan) | schematic, `la_ac` |
| Offset loop correction range | -29.7 to +132.2 uA worst | -25 to +125 uA (plan) | extracted TIA, `dcoc` |
| Offset loop phase margin | 75.7 degrees worst (ss_cold) | at least 60 degrees (plan) | extracted TIA, `dcoc` |
| Demultiplexer capture margin | 272 ps worst, no storage node short | at least 150 ps (plan) | schematic, `demux` |
| Sampler kickback | 78 (ss_hot) to 90 mV (ff_cold) a node, missed | at most 10 mV (plan) | schematic, `strongarm_cm` |
| Kick on a bus of four samplers at the others' decision instants | 0.61 to 2.57 mV differential, missed at tt and ss_hot; 2.5 to 13.1 mV common mode, missed at ss_hot | at most 1 mV and 10 mV (plan) | schematic, `sampler_bus` |
| Lane supply energy | 7.75 (ss_cold) to 10.75 pJ/bit (ff_cold), 9.81 at tt, missed at three corners | 8 pJ/bit, stretch | extracted TIA, `lane` |
| Logic bench | 44 cases, 0 failures | 0 failures | RTL on the model, `logic` |
| Logic setup slack, routed | +0.058 ns (slow), +1.561 ns (fast) | at least 0 | routed logic, `flow` |
| Logic hold slack, routed | +0.163 ns (slow), +0.104 ns (fast) | at least 0 | routed logic, `flow` |
| Routing DRC and antenna violations | 0 and 0 | 0 | routed logic, `flow` |
| Logic cells, area and utilisation | 4,927 cells, 40,678 um2 of cells, 48.7 % of the core | | routed logic, `flow` |
| Drawn TIA | 14,172 um2, no DRC error, LVS match | | layout, `signoff/tia.toml` |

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
at 4.7 x 4.7 um is about 0.6 of the zero node on the drawing.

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
took 811 CPU seconds and 14.4 minutes on its one core, within the plan's 900 CPU seconds,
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

CI (`.ci/run`) installs what it uses, checks and builds the logic and the TIA layout,
runs the tests, then `signoff run` on each configuration in `signoff/` (the TIA's on two
cores beside the lane's), and prints `signoff/pending` and the CPU seconds of each run
folder that `tools/cpu_watch.tcl` reads from `/proc` beside signoff.

## 4 Run time

The tables below give the CPU seconds and the wall time in minutes of each bench at each
corner (CPU s / min), and the minute of the sign-off at which it started, from the
clean-clone CI run of commit 3d0602c on this 8-core machine with an empty HOME, read from
`build/cpu_watch.tsv`. The slicer's cell adds its 25 samples, which ran within the sign-off's
first 4.1 minutes, and `tia_ac (tia.toml)` is the drawn TIA's configuration, which ran on two
cores beside the lane's. The build and tests (`make all`), with the apt and pip installs,
took about 3 minutes before the sign-off started.

| Bench | tt | ss_hot | ss_cold | ff_cold | CPU s | starts |
|---|---|---|---|---|---|---|
| `channel` | 0 / 0.0 | 0 / 0.0 | 0 / 0.0 | 0 / 0.0 | 1 | 0 min |
| `tia_ac` | 59 / 1.1 | 58 / 1.2 | 61 / 1.2 | 56 / 1.2 | 234 | 0 min |
| `tia_noise` | 13 / 0.3 | 9 / 0.2 | 15 / 0.3 | 15 / 0.3 | 52 | 0 min |
| `tia_ac` (tia.toml) | 56 / 1.1 | 57 / 1.2 | 57 / 1.2 | 50 / 1.1 | 220 | 0 min |
| `slicer` | 1,264 / 4.1 (25 samples) |  |  |  | 1,264 | 0 min |
| `pi` | 59 / 1.1 | 52 / 0.9 | 62 / 1.4 | 84 / 2.1 | 258 | 3 min |
| `model` | 176 / 3.0 | 200 / 3.1 | 181 / 3.1 | 203 / 3.5 | 760 | 4 min |
| `lane` | 367 / 6.4 | 379 / 6.1 | 354 / 6.0 | 468 / 7.5 | 1,568 | 4 min |
| `logic` | 208 / 3.7 |  |  |  | 208 | 7 min |
| `flow` | 811 / 14.4 |  |  |  | 811 | 7 min |
| `pi_boundary` | 47 / 0.8 | 46 / 0.8 | 49 / 0.8 | 64 / 1.2 | 206 | 7 min |
| `edge_votes` | 166 / 1.6 |  |  |  | 166 | 9 min |
| `gm_bias` | 1 / 0.0 | 1 / 0.0 | 1 / 0.0 | 1 / 0.0 | 3 | 10 min |
| `dcoc` | 38 / 0.7 | 28 / 0.5 | 46 / 0.8 | 38 / 0.6 | 150 | 10 min |
| `la_ac` | 2 / 0.0 | 2 / 0.0 | 2 / 0.0 | 2 / 0.0 | 8 | 11 min |
| `tia_loop` | 13 / 0.2 | 13 / 0.2 | 14 / 0.2 | 14 / 0.2 | 54 | 11 min |
| `calsw` | 3 / 0.1 | 2 / 0.0 | 3 / 0.0 | 3 / 0.1 | 12 | 11 min |
| `strongarm_cm` | 15 / 0.3 | 15 / 0.3 | 15 / 0.2 | 18 / 0.3 | 64 | 11 min |
| `sampler_bus` | 26 / 0.4 | 24 / 0.4 | 24 / 0.4 | 29 / 0.5 | 103 | 11 min |
| `demux` | 18 / 0.3 | 17 / 0.3 | 19 / 0.3 | 26 / 0.4 | 80 | 11 min |

The planted faults start once every row is done, 22 minutes into the sign-off, and each
reruns its row's bench at the row's corners one after the other. Every fault was caught:
tia_zero at 1.159 GHz at ss_cold on row bandwidth, tia_zero_placement at 4.58 to 6.26 on its
row, la_miller at -1.124 to 0.061 UI on timing_margin, pi_segment at 30.5 to 35.9 ps on
pi_step, and the five logic faults on logic_failures.

| Fault | Bench | tt | ss_hot | ss_cold | ff_cold | CPU s | starts |
|---|---|---|---|---|---|---|---|
| `cal_timeout` | `logic` | 173 / 3.0 |  |  |  | 173 | 22 min |
| `cdr_sign` | `logic` | 177 / 3.1 |  |  |  | 177 | 22 min |
| `pi_segment` | `pi` | 63 / 1.1 | 52 / 0.9 | 56 / 1.0 | 76 / 1.3 | 247 | 22 min |
| `prbs_count` | `logic` | 159 / 2.9 |  |  |  | 159 | 22 min |
| `railed_255` | `logic` | 158 / 2.8 |  |  |  | 158 | 22 min |
| `la_miller` | `model` | 167 / 2.3 | 151 / 2.1 | 159 / 2.2 | 172 / 2.4 | 650 | 22 min |
| `tia_zero_placement` | `tia_loop` | 11 / 0.2 | 10 / 0.2 | 13 / 0.2 | 13 / 0.2 | 46 | 22 min |
| `tia_zero` | `tia_ac` | 56 / 0.9 | 61 / 1.1 | 60 / 1.1 | 56 / 0.9 | 233 | 22 min |
| `timeout_swap` | `logic` | 170 / 2.9 |  |  |  | 170 | 23 min |

The run took 2,032 s (33.9 minutes) of wall time and 8,651 CPU seconds on 8 cores (6,221
CPU s of rows, 2,013 of faults and the rest build, tests and signoff's own work). The CPU
budget of 13,000 s is met and the 30 minutes are missed by 3.9 minutes: the flow bench
started 7 minutes into the sign-off and ran 14.4 minutes on its one core, so the rows ended
22 minutes in, and la_miller's four model runs took the faults' last 9.3 minutes. On a
2-core machine the same CPU seconds would take about 72 minutes, an estimate and not a run.
The flow's 811 CPU seconds meet its 900, the lane's runs (6.0 to 7.5 minutes) its 14, and
every other bench-corner run took 3.5 minutes or less. Most of the drop against the run
of commit 22b57c3 (about 80 minutes and 25,000 CPU s) comes from the machine and not from
the changes: tia_ac, whose deck did not change, took 56 to 61 CPU s here against 224 to 247
s there. The changes are in `doc/run_time.rst`, and the items still missed (ci_time,
slicer_cpu_time and logic_fault_cpu_time) stand in `signoff/pending`.

A second clean-clone run, of commit bde1d04 with the flow bench on all eight cores, ended
green after 37.2 minutes and 10,972 CPU seconds. Every bench ran 10 to 40 % slower there
(the model bench 207 to 242 CPU s a corner), and the flow took 1,812 CPU s and 14.0 minutes
from 8.6 minutes into the sign-off, so the change was withdrawn. The two runs bracket the
machine's scatter, and the tables above are those of the first.

A third clean-clone run, of commit d0e9cb6 with the flow on one thread again and without
`../shared` beside the clone (so the lock was not compared), ended green after 40.7 minutes
and 9,966 CPU seconds, with the flow at 996 CPU seconds and 17.8 minutes, so flow_time
stands in `signoff/pending` again with ci_time.

## 5 Documents

The review table is `doc/design_review.rst`, the design failures met are in
`doc/failures.rst`, and the crossed-corner runs are in `doc/crossed_corners.rst`. The
lane's bring-up from stand-ins is in `doc/bringup.rst`, and the CPU time of each bench,
with the changes and attempts made to shorten it, is in `doc/run_time.rst`.
