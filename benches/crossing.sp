* Slow crossing after a leakage step, one hit pulse expected

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice
.include benches/channel_supply.spice

.param leakage=10n edge=20u
.csparam edge_start={edge}

* sensor and channel at code 16
Xsensor in sensor
Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel
Chit hit 0 5f

* leakage into the input, switched off with a 1 us edge
* This is the polarity that the Krummenacher network does not compensate. When
* it stops, vout overshoots its baseline for a few microseconds and falls back
* slowly through the threshold.
Ileakage 0 in pwl(0 {leakage} {edge} {leakage} {edge + 1u} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hit vdda
tran 10n 300u
wrdata crossing.txt hit vdda
print edge_start
.endc
.end
