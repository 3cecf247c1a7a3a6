# Baseline copy fell after the power-up release

## What failed

The power-up scratch deck at tt released vbl at `vref` 28 us after a 1 us ramp, and `hit` then fired again at 200 us and stayed high. vbl fell below `vout` and kept falling.

## Cause

The filter mirror's gate holds about 0.5 pF on about 1 nA, so after the ramp it takes some 300 us to come down from the supply. Until it does, the copy gives vbl nothing while the output half of the pair pulls vbl down. With `vout` at the rail the input half of the pair also ran out of drain voltage, so the mirror settled at a fraction of its rest current even where the gate had time.

## Fix

The bias start-up pulse pulls the mirror gate low, and the diode then settles it from below. While the flag is up, `filter_in` is held at `vref`, so the filter runs at its rest point, and the copy is kept off vbl. At the release vbl moves up by a few millivolts at most, which only raises the threshold for a while. At 250 us a 6000 e hit counts as at rest at every corner.
