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
streams to sixteen bits at 250 Mb/s. Every block is a hand-written SPICE subcircuit on the
kit's devices.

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
 bench 50 uA --> bias --> every tail, the offset loop and the TIA zero current
```

## 2 Results

The table below gives the first lane's figures. Every figure comes from the schematic
(transistors with junction areas and estimated wire loads, no layout), from the run named
beside it. `signoff sim` runs one bench at one corner, and CI's `signoff run` repeats every
row at tt, ss_hot, ss_cold and ff_cold. No figure comes from a model yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors with both aggressors, tt | 0 in 264 bits | 0 in at least 254 | `lane` bench, tt (CI and `signoff sim`) |
| PRBS7 errors, ss_hot | 0 in 264 bits | 0 in at least 254 | `lane` bench, ss_hot (CI) |
| PRBS7 errors, ff_cold | 0 in 264 bits | 0 in at least 254 | `lane` bench, ff_cold (CI and `signoff sim`) |
| PRBS7 errors, ss_cold | 68 in 264 bits, missed | 0 in at least 254 | `lane` bench, ss_cold (CI) |
| Slicer-input eye over 0.55 UI, 40 uA pp | 306 mV (ff_cold) to 386 mV (ss_cold) | at least 80 mV | `lane` bench, four corners |
| Interpolator code chosen | 2, 61, 52 and 38 at tt, ss_hot, ss_cold, ff_cold | | `lane` bench |
| Edge votes at that code, early and late | 0 and 133 at tt, 111 and 21 at ff_cold | printed | `lane` bench |
| Lane supply energy | 7.5 to 9.6 pJ/bit (8.63 at tt) | 8 pJ/bit, stretch | `lane` bench, four corners |
| Lane bench CPU time | 960 to 1,050 s a corner | 700 s (plan), missed | `lane` bench (`cpu_s`) |
| Photocurrent loss into 1 kOhm at 1 GHz | 8.26 to 8.88 dB | 8.1 to 9.1 dB | `channel` bench, four corners |
| Trace insertion loss at 1 GHz | 0.061 dB | at most 0.1 dB | `channel` bench, four corners |
| Differential transimpedance | 65.2 to 67.8 dBOhm | at least 63 dBOhm | `tia_ac` bench, four corners |
| Bandwidth through the input network | 1.55 to 2.28 GHz | at least 1.2 GHz | `tia_ac` bench, four corners |
| Input-referred noise, 1 MHz to 2 GHz | 0.68 to 0.73 uA rms | at most 2 uA rms | `tia_noise` bench, four corners |
| Slicer offset after trim, 25 samples | 0.13 to 2.13 mV | at most 12 mV | `slicer` bench, tt, 25 samples |
| LA chain gain and bandwidth | 19.7 dB, 2.99 GHz worst | 16 dB, 2.2 GHz (plan) | `la_ac` bench, four corners |
| Offset loop phase margin | 80.7 degrees worst | at least 60 degrees (plan) | `dcoc` bench, four corners |
| Demultiplexer capture margin | 230 ps worst | at least 150 ps (plan) | `demux` bench, four corners |

The ss_cold miss lies after the slicer. Its eye is open, three of the four streams are
right, and every error falls on the D0 stream (`doc/failures.rst`, section 8.2). The lane
at each corner compares 264 bits. Such a run proves no low error rate, and ngspice's
devices are silent in transient, so it shows an open eye rather than a bit error rate.
The lane takes its interpolator code from the clock path's measured phase for every code
and from the centre of the lane's linear pulse response. The logic's training on the model
replaces this choice later.

## 3 Use

The project needs `signoff`, the sign-off command installed on the machine, and ngspice
with the SKY130 kit under `PDK_ROOT`. Only a run that ends SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

The lane at tt, printing its errors, bits and eye:

    signoff sim signoff/tabrec.toml lane --corner tt

The tests of the project's own measurement code (CI runs this command):

    make test

CI (`.ci/run`) installs what it uses, runs the tests, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. A whole CI run on a clean clone
took 24 minutes on 8 cores and ended SIGNOFF OPEN. The four lane runs used 3,960 CPU seconds by their
printed `cpu_s`, and the 25 slicer samples about 720 more by the slicer bench's own timing,
so a 2-core machine should take about 45 minutes (an estimate from those CPU seconds, not a
run).

## 4 Documents

The review table is `doc/design_review.rst`, the design failures met are in
`doc/failures.rst`, and the lane's bring-up from stand-ins is in `doc/bringup.rst`.
