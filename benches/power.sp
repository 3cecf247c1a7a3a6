* Idle supply current of the channel

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice
.include benches/channel_supply.spice

Xsensor in sensor
Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel
Chit hit 0 5f

.control
set num_threads=1
tran 10n 4u
meas tran supply avg i(vdd) from=3u to=4u
let supply_ua = -supply * 1e6
print supply_ua
.endc
.end
