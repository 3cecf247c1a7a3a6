# Operating point lost in one mismatch sample

## What failed

In the whole sign-off run after the CSA, comparator and trim changes were merged, trim sample 4 at tt gave no figure: the channel did not fire at 4500 e at code 16, the top of its search. The same sample fired at 1290 e when its trial deck was run by hand.

## Cause

The sign-off runs ngspice with `ngbehavior=hsa`. In that mode the sample's operating point failed in dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient operating point, which left the CSA output at 0 V with the power-up flag set. From there the restore integrator takes some 300 us to bring `vout` back to its rest level, so every trial of the search started from a dead channel. By hand, without `ngbehavior=hsa`, the same netlist converged. The restore integrator's node and the power-up flag carry pA to nA and have more than one nearly stable state, which the Newton iteration does not find from its start.

## Fix

Every simulation now runs with `rshunt=1e12` (`[spice] options` in `signoff/punzel.toml`), a 1 TOhm shunt on every node. It draws at most 2 pA a node against the nA that those nodes carry, and sample 4's operating point then converges at once (`vout` 11 mV below `vref`, `hit` low) and tunes to 1494 e.
