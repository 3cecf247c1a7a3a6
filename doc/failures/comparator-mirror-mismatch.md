# Comparator threshold spread set by the stage-1 mirror

## What failed

The untuned threshold (code 16, tt, 27 C) of nine mismatch samples of the trim bench spread from 954 e to 2350 e, a sigma of about 400 e against a trim range of +-860 e.

## Cause

Mismatch was switched off group by group on six samples. The stage-1 PMOS mirror (`w=2 l=1`) alone gave a spread of about 400 e rms, because it ran in weak inversion with a gm/I of 15 /V, the same as the input pair, so its full Vt mismatch of 5.9 mV reached the input. The stage-1 pair, the baseline filter pair and the baseline filter mirror gave about 150 e each, and the bias and DAC about 80 e.

## Fix

The mirror is now `w=1 l=2`, at a gm/I of 10 /V, and the baseline filter mirror is `w=2 l=16`. The sigma of nine samples fell to about 320 e. Larger devices in the stage-1 mirror, pair or filter input cut the spread further, but every one of them lifts the time-walk. A mirror of `w=0.5 l=4` gave 260 e, with the walk at ss_cold over 30 ns and the threshold at code 16 raised by 210 e. The pair and filter input load `vout`, where 30 fF adds 4 ns of walk.
