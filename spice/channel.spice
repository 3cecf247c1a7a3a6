* Punzel analog channel

.subckt channel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda vssa

Xbias vdda vssa nbias pbias vref sum startup range0 range1 bias
Xcsa in vout vref nbias pbias vdda vssa csa
Xcomparator vout sum hit nbias pbias vdda vssa vref startup comparator
Xtdac sum iref b0 b1 b2 b3 b4 range0 range1 vssa tdac

* estimated wire loads
* The bias lines run the length of the channel, about 40 um of metal 1.
Cwire_nbias nbias vssa 4f
Cwire_pbias pbias vssa 4f
* vref and the start-up line also run to the comparator.
Cwire_vref vref vssa 4f
Cwire_startup startup vssa 2f
* The DAC output crosses the DAC array to the comparator.
Cwire_sum sum vssa 3f
Cwire_vout vout vssa 2f
* Input to output coupling adds to Cf, so it is kept small by routing.
Cwire_feedback in vout 0.2f
Cwire_in in vssa 2f
Cwire_iref iref vssa 5f
Cwire_hit hit vssa 2f

.ends
