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
| `tdac` | `out iref b0 b1 b2 b3 b4 vssa` | `spice/tdac.spice` |
| `channel` | `in hit iref b0 b1 b2 b3 b4 vdda vssa` | `spice/channel.spice` |
| `tot_counter` | `clk rst_n hit tot[3:0] valid` | `rtl/tot_counter.sv` |

`iref` is the trim range current, 100 nA from the matrix periphery. The DAC bits are static configuration.

RESULTS_PLACEHOLDER
