# Punzel

Punzel is the analog front-end channel of one pixel for a hybrid silicon tracker, in SKY130 at 1.8 V. A
charge-sensitive amplifier (CSA) with Krummenacher feedback integrates the electrons of a hit. A two-stage
current comparator fires when the CSA output, taken against its own slow copy of the baseline, passes a
threshold set by a local self-biased bias and a 5-bit trim DAC of plain mirrors. A 4-bit counter in
SystemVerilog, clocked at 40 MHz, turns the comparator's pulse width into a Time-over-Threshold (ToT) count.
The channel is meant to be dropped into a 50 um pixel.

```
 sensor            in  +-------+ vout +-------------------------+ hit  +-------------+ tot[3:0]
 50 fF, pulse, ------->|  csa  |----->| comparator              |----->| tot_counter |-------->
 leakage               | Cf 9f |      |  stage 1 vs copy of vout|      | 40 MHz      |  valid
                       | Krum. |      |  sum -> Traff stage 2   |      +-------------+
                       +-------+      +-----+-------------------+
                         ^   ^              | sum: I_th + code x I_lsb
                  nbias pbias vref          +---- ith (bias, follows absolute temperature)
                       +------------+       +---- tdac <-- iref 100 nA, b[4:0], range[1:0]
                       |    bias    |
                       +------------+
```

The trim DAC is a plain binary-weighted NMOS mirror with a switch in series with each weight. It sinks from
the comparator's summing node, under the comparator's sink cascode, so it needs one saturation voltage and no
cascode bias of its own. The `dac` bench on the schematic, which holds the output at 0.6 V, gives 98.6 % of
the typical span at slow, 1.62 V and -40 C.

## Quick start

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Verilator, g++, Python 3 with venv, and
`signoff`, the project's sign-off command. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make hit` | Builds the counter library and the Python environment, then simulates a 6000 e hit on the whole channel with the counter at typical and prints `tot_counts` |
| `make test` | Runs the measurement tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

`signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason.

## Ports

| Block | Ports, in order | File |
|---|---|---|
| `bias` | `vdda vssa nbias pbias vref ith startup range0 range1` | `spice/bias.spice` |
| `csa` | `in vout vref nbias pbias vdda vssa` | `spice/csa.spice` |
| `comparator` | `vout sum hit nbias pbias vdda vssa vref startup` | `spice/comparator.spice` |
| `tdac` | `out iref b0 b1 b2 b3 b4 range0 range1 vssa` | `spice/tdac.spice` |
| `channel` | `in hit iref b0 b1 b2 b3 b4 range0 range1 vdda vssa` | `spice/channel.spice` |
| `tot_counter` | `clk rst_n hit tot[3:0] valid` | `rtl/tot_counter.sv` |

`iref` is the trim range current, 100 nA from the matrix periphery. The DAC bits `b0` to `b4` and the range
bits `range0` and `range1` are static configuration. `startup` carries the bias block's start-up state to the
comparator's power-up flag.

## How it works

The figures in the last column come from the benches named there, at tt on the schematics, in the CI run of
this revision.

| Quantity | How it is set | At tt, schematic |
|---|---|---|
| Unit bias current Iu on `nbias` and `pbias` | constant-gm beta multiplier, eight units against one, on sixteen `res_high_po` bars of 324 um in all, with its own start-up | 254 nA (`startup`) |
| CSA baseline | `vout` rests on `vref`, an NMOS diode fed by a copy of Iu | `vout` at rest 0.81 V (`hit`), 0.62 mV below `vref` (`leakage`) |
| Feedback capacitance Cf | MIM of 2 by 2 um | no bench prints it |
| Krummenacher feedback | three pair units on `vout` against a return unit and a balance unit on `vref`, on a tail of four `nbias` units in series. A restore loop on a 1 pF MIM trims the return source so that `vout` rests at `vref` | DC loop margin 91.6 deg (`krummenacher`) |
| Amplifier loop | folded cascode on eight w=2 l=2 fold units, 50 fF at the input | unity gain at 30.7 MHz, phase margin 62.4 deg (`loop`) |
| Comparator stage 1 | pair of `vout` against `vbl`, a slew-limited low-pass copy of `vout`, on a tail of eight `nbias` units in parallel | no bench prints it |
| Threshold sink I_th | bias `ith`, a ladder of 3 + setting levels on `nbias`, follows absolute temperature | no bench prints it |
| DAC step I_lsb | `iref` into 3 + setting reference diodes of w=1.36, copied by unit weights of w=1.2 | 21.5 nA at range setting 1 (`dac`) |
| Threshold at code 16, trim step | I_th and the DAC on the summing node | 1405 e and 69.7 e a code at range setting 1 (`threshold`) |

The range setting (`range0` + 2 `range1`, 0 to 3) divides I_th and I_lsb together by 3 + setting, so it
moves the whole code map. You choose it per chip as the setting that puts code 16 nearest 1500 e. The
range table that `make range-table` writes into `benches/` gives code 16's threshold at each process and
setting, at 27 C and 1.8 V. It comes from the nominal channel on the schematics, and the benches take each
process's setting from it (1 at tt, sf and fs, 2 at ss, 0 at ff).

| Process | Setting 0 | Setting 1 | Setting 2 | Setting 3 |
|---|---|---|---|---|
| tt | 1819 e | 1402 e | 1149 e | 984 e |
| ss | 2271 e | 1740 e | 1428 e | 1228 e |
| ff | 1428 e | 1106 e | 906 e | 776 e |
| sf | 1880 e | 1445 e | 1184 e | 1019 e |
| fs | 1767 e | 1358 e | 1123 e | 958 e |

Extraction raises every code's threshold and slows the amplifier, so the range table and the trim step
above hold for the schematics only. No threshold run on the extracted leaves belongs to this revision, so
you have no measured step or code map for the drawn channel yet.

The comparator compares `vout` with its own slow copy of the baseline, so a baseline shift from leakage or
from the Krummenacher pair's offset does not move the threshold. The sink on the summing node is partly the
bias block's `ith`, which follows absolute temperature, and partly the DAC on `iref`, which is flat. At a flat
sink the transient threshold falls with temperature, and this mix cancels most of that drift, so trim codes
chosen at 27 C hold at -40 C and 80 C.

After power-up the comparator's power-up flag holds `vbl` at `vref` until its arming timer runs out, and then
lets `vbl` follow `vout`. After a 1 us supply ramp `hit` stays low from 16.0 us at tt and from 20.6 us at
ss_cold on (`ready`), and a 6000 e hit 250 us after power-up gives the same count as one on a channel at rest
at every corner. Allow 250 us after power-up before the first hit.

## Results

Every figure in the table below, and the trim step under it, comes from `signoff run` on
`signoff/punzel.toml` and `signoff/coverage.toml` in the CI run of this revision. Every leaf is a schematic
in that run, with the estimated wire loads of `spice/channel.spice`, so no figure in the table is from an
extracted layout, and none is from the model. The worst corner is given where a row runs at several.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| ToT count of a 6000 e hit, whole channel and Verilator counter | 3 to 8 at tt | 7 | tt |
| ToT count of a 6000 e hit at every corner | 1 to 14 | 5 to 9 | ff_hot |
| Threshold at code 16, range setting 1 | 1400 to 1600 e | 1405 e | tt |
| Loop phase margin, 50 fF at the input | at least 60 deg | 60.9 deg | ss_hot |
| Bias start-up after 1 us and 100 us ramps | at most 20 us | 2.8 us | ss_cold |
| ENC, estimated from .noise | at most 200 e | 128 e at tt, 148 e at ss_hot | ss_hot |
| Tuned dispersion at -40 C, 30 samples | at most 80 e | 40.4 e | tt |
| Tuned dispersion at 80 C, 30 samples | at most 80 e | 22.4 e | tt |
| Untuned dispersion at code 16, 30 samples | printed | 228 e at tt, 264 e at ss, 194 e at ff | ss |
| DAC span at range setting 1, output held at 0.6 V, at tt and at ss_cold | printed | 665.1 nA, 656.0 nA (ratio 0.986, goal 0.9) | ss_cold |
| DAC DNL, worst of 30 samples at every corner | at most 0.5 LSB | 0.32 LSB | ss_cold |
| Time-walk, 1700 e less 20000 e, on the schematics | at most 30 ns | 20.9 ns | ss_cold |
| Time-walk on the extracted leaves | at most 30 ns | missed at ss_cold, as the section below says | ss_cold |
| Baseline shift, 10 nA of leakage at 80 C | at most 25 mV | 0.72 mV | ff_hot process |
| Idle supply current | at most 10 uA at tt | 9.05 uA | tt |
| CSA rest offset (project row) | -10 to 10 mV | -0.74 mV | ss_cold |
| Threshold with 10 nA at 80 C (project row) | 1300 to 1650 e | 1402 e | tt |
| Mean tuned threshold at -40 C and 80 C (project rows) | 1400 to 1600 e | 1529 e, 1494 e | tt |
| Tuned dispersion at 1.62 V and 1.98 V, 27 C (project rows) | at most 80 e | 22.4 e, 21.4 e | tt |
| Tuned threshold of every sample at 27 C and 1.8 V (project rows) | 1400 to 1600 e | 1464 to 1535 e at tt, 1470 to 1535 e at ss and ff | tt |
| Threshold at the code that the time-walk bench chooses (project row) | 1400 to 1600 e | 1470 to 1498 e | tt |
| Trim range beyond 1500 e in untuned sigmas, below and above (project goals) | at least 3 | 5.4 and 4.1 at tt, 4.6 and 3.8 at ss, 6.1 and 5.1 at ff | ss |
| Comparator stage-2 margin at codes 0, 16 and 31 (project row) | at least 60 deg | 61.1 deg | ss_cold |
| Baseline copy follower margin (project row) | at least 60 deg | 82.6 deg | ss_cold |
| Krummenacher DC loop margin (project row) | at least 60 deg | 90.9 deg | ss_cold |
| Time after a 1 us ramp from which `hit` stays low (project row) | at most 250 us | 20.6 us | ss_cold |
| Count of a 6000 e hit 250 us after power-up less that at rest (project row) | 0 | 0 | every corner |
| Pulses when 10 nA of the uncompensated leakage polarity stops at 80 C (project row) | exactly 1 | 1 | every corner |
| Pulses of a 1700 e hit 1 us after a 20000 e hit's ToT (project row) | exactly 1 | 1 | every corner |
| Undershoot after a 20000 e hit (project row) | at most 60 e | 23.8 e | ss_cold |
| Baseline copy shift after nine 20000 e hits at 75 kHz (project row) | at most 1 mV | 0.55 mV | ss_hot |

The trim step, from the thresholds at codes 0 and 31 of the nominal channel at 27 C and 1.8 V, is 69.7 e a
code at tt, 71.5 e at ss and 70.4 e at ff, each at its process's range setting, on the schematics. The ENC
stretch row (at most 120 e) is missed at every corner. The rows of the model, the counter's own bench and
flow, and the drawn channel have no bench yet and stand in `signoff/pending`, with every other part of the
specification that is not built.

### Time-walk on the extracted leaves

The time-walk row is missed at ss_cold once the leaves are extracted. Extraction lowers the CSA's gain, which
raises every code's threshold in electrons and so takes overdrive from the 1700 e hit, and its wire load
slows the amplifier. With the CSA leaf extracted and the other leaves as schematics, the `timewalk` bench gave
35.5 ns at ss_cold against the 30 ns limit, and 24.8 ns on the schematics in the same run. That run is
recorded in the failure note "Time-walk at ss_cold with the extracted CSA", and it was made before the
comparator's core was redrawn. No time-walk run with all four leaves extracted belongs to this revision. The
sign-off runs every row on the schematics, so it does not show the miss. It judges the row on the extracted
netlist once the channel top is drawn (`channel_cell` in `signoff/pending`).

### Plots

The plots below are drawn by `doc/plots.py`, the generator of both files, from the `hit` and `dac` benches
of the CI run of this revision at tt and ss_cold, on the schematics. `make plots` runs the two benches again
and redraws them. For a 6000 e hit at tt, `hit` is high for 169 ns, and `valid` pulses for one clock period
65 ns after `hit` falls.

![CSA output, hit and valid for a 6000 e hit at tt](doc/hit.png)

![Trim DAC sink above code 0 at tt and ss_cold](doc/dac.png)

A whole `.ci/run` in a clean clone took 989 s and 1265 s in two runs of this revision on 8 cores, of which
the spec check of `signoff/punzel.toml` took 700 s and 929 s and that of `signoff/coverage.toml` 247 s and
285 s. The trim bench is the longest part: 30 mismatch
samples of 28 to 39 transients each.

## How the figures are measured

| Figure | Method |
|---|---|
| `tot_counts` | one ngspice run of the channel with the counter in d_cosim, 40 MHz clock and reset through 1 kOhm with 1 ns edges; no count unless `hit` rises exactly once and `valid` pulses once |
| `threshold_e` | bisection on the injected charge to 10 e, both bracket ends tried first, each trial a transient in one ngspice session; `hit` must be low for 200 ns before the injection and rise exactly once after it |
| `tuned_cold_e`, `tuned_hot_e` | code chosen from the bisection at code 16 and 27 C, then kept for bisections at -40 C and 80 C |
| `walk_ns` | code chosen at 27 C and 1.8 V on the corner's process, then firing times at 1700 e and 20000 e at the corner |
| `enc_e` | output noise of `.noise` at the comparator's stage-2 output, integrated from 100 Hz to 10 GHz, over the peak there per electron of a 300 e pulse; an estimate, since ngspice has no noise in transient |
| `phase_margin_deg`, `stage2_margin_deg`, `follower_margin_deg` | loop broken at the gate of the device that closes it, loop gain by Middlebrook's double injection in `.ac`, at code 16 (stage 2 also at codes 0 and 31) |
| `settle_us` | last time a unit copy of `nbias` leaves 5 % of its final current, after the ramp ends |
| `span_na`, `dnl_lsb` | one operating point a code, with the DAC output held at 0.6 V and the range setting at 1 |
| trim step | thresholds at codes 0 and 31 of the nominal channel, their difference over 31 |

The measurement code is in `measure/`, with its tests in `tests/`.

## Layout

The leaves are drawn by Python scripts on klayout.db in `layout/`, from the kit's layers, with the device
drawing functions of `layout/devices.py`. `make layout` writes the GDS to `build/layout/`. All four leaves
are drawn. The channel top, which places the leaves and wires them together, is not drawn yet, so
`signoff/punzel.toml` still lists the leaves' schematics and no row of the results above comes from a layout.
The layout guide in `layout/` ("Layout scripts") gives each leaf's floor plan, ports and extracted wire loads.

In this revision the four leaves were checked with `signoff run --only drc,lvs,pex -j 2` on a scratch
configuration of kind analog that lists them with their GDS and schematics. That run gave:

| Leaf | Outline | Area | DRC, KLayout deck and Magic's full rules | LVS | Wiring capacitance, extracted |
|---|---|---|---|---|---|
| `bias` | 24.98 by 35.0 um | 874 um2 | 0 errors | match, 46 devices | 137 fF |
| `comparator` | 28.26 by 32.38 um | 915 um2 | 0 errors | match, 106 devices | 258 fF |
| `csa` | 27.21 by 29.65 um | 807 um2 | 0 errors | match, 81 devices | 223 fF |
| `tdac` | 32.51 by 27.8 um | 904 um2 | 0 errors | match, 44 devices | 69 fF |
| Four leaves | | 3500 um2 | | | |

The areas agree with the layout guide's. The four leaves alone take 3500 um2, 140 % of the 2500 um2 of a
50 um pixel, before the channel top's wiring and the counter are added, so the channel does not fit a 50 um
pixel as its leaves are drawn now. The specification's area row (`channel_area`) is not measured until the channel top is
drawn.

![Bias leaf without the MIM plates, its sixteen resistor bars under the devices](doc/bias_layout.png)

## Not built yet

The channel top layout and the drawn channel as a cell with its own DRC, LVS and extraction, the rows on its
extracted netlist and the area row, the Verilog-A model and its `model` and `linearity` benches, the counter's
own bench and OpenROAD flow, and the four planted faults are not built yet. The time-walk row is missed at
ss_cold on the extracted leaves. The `dac` bench holds the DAC output at 0.6 V, while in the channel the
comparator's sink cascode holds the summing node lower, so the span and DNL rows are not yet taken where the
DAC works. The shortest benches have not been run at the crossings of the ranges in this revision.
`signoff/pending` lists each of these with every open row. The design review in `doc/` keeps its findings and
their status, and each design failure met so far has a note in `doc/failures/`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `channel.spice`, the top level with estimated wire loads |
| `rtl/` | the ToT counter and its d_cosim wrapper |
| `benches/` | ngspice decks and the Python searches that the sign-off runs |
| `measure/` | measurement code, read by the benches |
| `layout/` | klayout.db scripts that draw the leaves, their device drawing functions, and the layout guide |
| `crossings/` | the configuration of the crossings run, `make crossings` |
| `doc/` | the design review, the failure notes, the crossings table, the plots and their generators |
| `tests/` | tests of the measurement code, with their cases |
| `signoff/` | the locked limits, the project's configuration and its list of open items |
