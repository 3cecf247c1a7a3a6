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
                       +------------+       +---- tdac <-- iref 100 nA, b[4:0]
                       |    bias    |
                       +------------+
```

The trim DAC is a plain binary-weighted NMOS mirror with a switch in series with each weight. It sinks from
the comparator's summing node, which stage 2 holds near 0.6 V, so it needs one saturation voltage and no
cascode bias, and it keeps its span at slow, 1.62 V and -40 C.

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
| `bias` | `vdda vssa nbias pbias vref ith` | `spice/bias.spice` |
| `csa` | `in vout vref nbias pbias vdda vssa` | `spice/csa.spice` |
| `comparator` | `vout sum hit nbias pbias vdda vssa` | `spice/comparator.spice` |
| `tdac` | `out iref b0 b1 b2 b3 b4 range0 range1 vssa` | `spice/tdac.spice` |
| `channel` | `in hit iref b0 b1 b2 b3 b4 range0 range1 vdda vssa` | `spice/channel.spice` |
| `tot_counter` | `clk rst_n hit tot[3:0] valid` | `rtl/tot_counter.sv` |

`iref` is the trim range current, 100 nA from the matrix periphery. The DAC bits are static configuration.

## How it works

| Quantity | Value at tt | How it is set |
|---|---|---|
| Unit bias current Iu on `nbias` and `pbias` | 250 nA | constant-gm beta multiplier on 338 kOhm of `res_high_po`, with its own start-up |
| CSA baseline `vref` | 0.81 V | NMOS diode fed by a copy of Iu |
| Feedback capacitance Cf | 9.2 fF | MIM |
| Krummenacher tail Ik, return current | 57 nA, 10.7 nA | three pair units on `vout` against a return and a slow unit on `vref`, 1 : 4 slow mirror on 1.2 pF |
| Comparator stage 1 tail | 2.0 uA | NMOS pair against `vbl`, a 36 us gm-C copy of `vout` |
| I_th | 156 nA | bias `ith`, two strings of three units, follows absolute temperature |
| I_lsb | 14.3 nA | `iref` / 7 in the DAC's reference diode |
| Threshold at code 16, trim step | 1528 e, 53 e | set from the `threshold` bench |

The comparator compares `vout` with its own slow copy of the baseline, so a baseline shift from leakage or
from the Krummenacher pair's offset does not move the threshold. The sink on the summing node is partly the
bias block's `ith`, which follows absolute temperature, and partly the DAC on `iref`, which is flat. At a flat
sink the transient threshold falls with temperature, and this mix cancels most of that drift, so trim codes
chosen at 27 C hold at -40 C and 80 C.

After power-up the CSA output stays at the rail until its slow Krummenacher filter has charged, and the
comparator's baseline copy climbs from 0 V with a few nA. Allow about 200 us after power-up before the first
hit.

## Results

Every figure below comes from `signoff run signoff/punzel.toml` in the CI run of this revision, on the
schematics with estimated wire loads. No layout exists yet, so none is from an extracted layout, and no
figure is from the model. The worst corner is given where a row runs at several.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| ToT count of a 6000 e hit, whole channel and Verilator counter | 3 to 8 at tt | 7 | tt |
| ToT count of a 6000 e hit at every corner | 1 to 14 | 6 to 7 | ff_hot |
| Threshold at code 16 | 1400 to 1600 e | 1528 e | tt |
| Loop phase margin, 50 fF at the input | at least 60 deg | 74.3 deg | ss_cold |
| Bias start-up after 1 us and 100 us ramps | at most 20 us | 2.5 us | ss_cold |
| ENC, estimated from .noise | at most 200 e | 142 e at tt, 162 e at ss_hot | ss_hot |
| Tuned dispersion at -40 C, 30 samples | at most 80 e | 62.5 e | tt |
| Tuned dispersion at 80 C, 30 samples | at most 80 e | 41.0 e | tt |
| Untuned dispersion, 30 samples | printed | 305 e | tt |
| DAC span at tt, at ss_cold | printed | 447.1 nA, 444.6 nA (ratio 0.994, goal 0.9) | ss_cold |
| DAC DNL, 30 samples | at most 0.5 LSB | 0.24 LSB | ss_cold |
| Time-walk, 1700 e less 20000 e | at most 30 ns | 27.8 ns | ss_cold |
| Baseline shift, 10 nA of leakage at 80 C | at most 25 mV | 15.3 mV | ss_cold process |
| Idle supply current | at most 10 uA at tt | 9.05 uA | tt |
| CSA rest offset (project row) | -10 to 10 mV | -2.4 mV | ss_cold |
| Threshold with 10 nA at 80 C (project row) | 1300 to 1650 e | 1503 e | tt |
| Mean tuned threshold at -40 C and 80 C (project rows) | 1400 to 1600 e | 1534 e, 1500 e | tt |

The plots below come from `make plots`, which runs `signoff sim signoff/punzel.toml hit dac --corner
tt,ss_cold` on the schematics and draws them with `doc/plots.py`, the generator of both files. The CSA output
returns along the Krummenacher pair's small-signal decay for most of a 6000 e pulse, so `hit` falls about
165 ns after it rose, and `valid` follows about three clock periods later.

![CSA output, hit and valid for a 6000 e hit at tt](doc/hit.png)

![Trim DAC sink above code 0 at tt and ss_cold](doc/dac.png)

The ENC stretch row (at most 120 e) is missed at every corner. The rows of the model, the counter's own bench
and flow, and the layout have no bench yet and stand in `signoff/pending`, with every other part of the
specification that is not built.

The idle current at ff_hot, which no row judges, is 11.8 uA.

A whole `.ci/run` in a clean clone took 159 s on 8 cores, of which the sign-off's spec check took 138 s.
The trim bench is the longest part: 30 mismatch samples of 28 transients each, about 30 s of one core a
sample.

## How the figures are measured

| Figure | Method |
|---|---|
| `tot_counts` | one ngspice run of the channel with the counter in d_cosim, 40 MHz clock and reset through 1 kOhm with 1 ns edges; no count unless `hit` rises exactly once and `valid` pulses once |
| `threshold_e` | bisection on the injected charge to 10 e, both bracket ends tried first, each trial a transient in one ngspice session; `hit` must be low for 200 ns before the injection and rise exactly once after it |
| `tuned_cold_e`, `tuned_hot_e` | code chosen from the bisection at code 16 and 27 C, then kept for bisections at -40 C and 80 C |
| `walk_ns` | code chosen at 27 C and 1.8 V on the corner's process, then firing times at 1700 e and 20000 e at the corner |
| `enc_e` | output noise of `.noise` at the comparator's stage-2 output, integrated from 100 Hz to 10 GHz, over the peak there per electron of a 300 e pulse; an estimate, since ngspice has no noise in transient |
| `phase_margin_deg` | loop gain recovered from the closed-loop transimpedance with the feedback admittance fitted from 200 kHz to 2 MHz |
| `settle_us` | last time a unit copy of `nbias` leaves 5 % of its final current, after the ramp ends |
| `span_na`, `dnl_lsb` | one operating point a code, with the DAC output held at the summing node's rest level |

The measurement code is in `measure/`, with its tests in `tests/`.

## Layout

The leaves are drawn by Python scripts on klayout.db in `layout/`, from the kit's layers, with the device
drawing functions of `layout/devices.py`, which the guide in `layout/` describes. `make layout` writes the
GDS to `build/layout/`. The bias leaf is drawn so far. It was checked with `signoff extract` and with
`signoff run --only drc,lvs,pex` on a scratch configuration of kind analog that lists `bias` alone. In a
scratch deck at tt, ss_cold and ff_hot, its extracted netlist gave the schematic's unit current (254.0,
191.3 and 328.6 nA) and started up on a 1 us ramp. `signoff/punzel.toml` still lists the leaves as
schematics, so no row of the table above comes from a layout.

| Bias leaf | Result |
|---|---|
| Devices and the 1 pF MIM over them | 24.4 by 23.8 um |
| Bounding box with the four 84 um resistor bars | 24.4 by 89.5 um, 2182 um2 |
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS | match, sizes within 1 % |
| Wiring capacitance, extracted | 114 fF |

| Port | Metal | Position |
|---|---|---|
| `vssa` | met1 | rail along the bottom edge |
| `vdda` | met1 | rail at y = 22.5 um |
| `startup`, `ith`, `vref`, `pbias`, `nbias` | met2 | trunks ending at the top edge, x = 6.75, 8.575, 10.81, 19.9, 22.8 um |

The mirror's eight XMn2 units and XMn1 form one common-centroid row with a dummy at each end. The
resistor bars cannot fit a 50 um pixel while the schematic keeps them at 84 um, as the failure note on the
bias resistor's length explains.

![Bias leaf without the MIM plates and the upper 65 um of the resistor bars](doc/bias_layout.png)

## Not built yet

The layouts of csa, comparator and tdac, the channel as a drawn cell, the Verilog-A model and its `model`
and `linearity` benches, the counter's own bench and OpenROAD flow, and the four planted faults are not
built yet. `signoff/pending` lists them with every open row. The design review's findings and their status are in
`doc/design_review.rst`, and each design failure met so far has a note in `doc/failures/`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `channel.spice`, the top level with estimated wire loads |
| `rtl/` | the ToT counter and its d_cosim wrapper |
| `benches/` | ngspice decks and the Python searches that the sign-off runs |
| `measure/` | measurement code, read by the benches |
| `layout/` | klayout.db scripts that draw the leaves, and their device drawing functions |
| `signoff/` | the locked limits, the project's configuration and its list of open items |
