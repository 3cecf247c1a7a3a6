* CSA baseline with and without 10 nA of leakage

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice
.include benches/channel_supply.spice

* two channels on one supply, without and with leakage
Xsensor in sensor leakage=0
Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel
Chit hit 0 5f
Iref_leaky periphery iref_leaky 100n
Rref_leaky iref_leaky 0 10G
Xsensor_leaky in_leaky sensor leakage=10n
Xchannel_leaky in_leaky hit_leaky iref_leaky b0 b1 b2 b3 b4 range0 range1 vdda 0 channel
Chit_leaky hit_leaky 0 5f

.control
set num_threads=1
op
let baseline_shift_mv = abs(v(xchannel_leaky.vout) - v(xchannel.vout)) * 1000
let rest_offset_mv = (v(xchannel.vout) - v(xchannel.vref)) * 1000
print baseline_shift_mv rest_offset_mv
.endc
.end
