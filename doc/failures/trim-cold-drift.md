# Tuned threshold rises at cold once the trim range covers 3 sigma

## What failed

With the range sized to cover 3 sigma at every process (I_th 48.6 nA on ladder levels of w=0.82 l=4, I_lsb 21.5 nA), the `trim` bench at tt gave a mean tuned threshold of 1604 e at -40 C over 30 samples, against the project's limit of 1600 e. The sizing before it (I_th 65.5 nA, I_lsb 20.2 nA) met that row at 1598 e but left the range at ss 2.87 sigma below and 2.89 sigma above 1500 e (`coverage` bench, 30 samples, untuned sigma 397 e).

The `timewalk` bench at ss_cold did not fire at 1700 e. The nominal channel tuned at ss, 27 C and 1.8 V (code 16, 1527 e) sat at 1723 e at -40 C and 1.62 V, and with the final sizing it sits at 1740 e. The first channel, with 40 % of its sink in I_th, rose from 1522 e to 1634 e at its code 11.

## Cause

The transient threshold per nA of flat sink rises about 8 % from 27 C to -40 C (the DAC's span at tt goes from 2295 e to 2477 e while code 0 moves by 9 e), and the threshold at code 0 rises by 61 e at 1.62 V. Only the part of the sink that follows absolute temperature, I_th, offsets the first, and to leave 3 sigma of a 350 to 400 e untuned dispersion either side of 1500 e, code 0 must lie near 300 e, which caps I_th at about an eighth of the sink at code 16. The DAC must stay flat to hold its span.

## Fix

The threshold ladder now uses narrow short levels (w=0.42 l=1.8), whose current falls 19 % from 27 C to -40 C where w=1.1 l=4 levels fall 14 %. The mean tuned threshold at -40 C is 1588 e (30 samples) with the range at 3.05 sigma below and 3.08 sigma above 1500 e at ss. The rise at ss_cold is not fixed: it needs less drift of the transient threshold in the CSA and comparator, or a smaller untuned dispersion, which would let I_th carry more of the sink.
