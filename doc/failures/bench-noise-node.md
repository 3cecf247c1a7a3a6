# ENC estimate at the summing node was meaningless

## What failed

The first `noise` testbench held the comparator's summing node with an ideal voltage source and took the noise and the signal of the current into it. At tt it gave 1669 e. Without the hold source, at the summing node itself, it gave 214 e, with 202 e of that between 10 and 100 MHz.

## Cause

An ideal source at the summing node has no bandwidth, so the white noise of every device on that node integrates up to gigahertz. At the node itself the Traff stage's own loop is fast, and the slow hit pulse sees far less of its bandwidth than the noise does. Neither is where the comparator decides. A capacitor on the stage-1 mirror made it worse (247 e at 100 fF), because it slowed only half of the signal path.

## Fix

The testbench takes both the `.noise` output and the 300 e test pulse at `drive`, the stage-2 output where the decision is made, whose bandwidth shapes the noise of the CSA, stage 1 and the sinks alike. The ENC is now 142 e at tt and 162 e at ss_hot.
