* Equivalent noise charge at the comparator's decision node

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice
.include benches/channel_supply.spice

.param charge=30 start=300n
.csparam injection={start}
.csparam large_charge={charge}
.csparam small_charge={charge / 2}

Xsensor in sensor charge={charge} start={start}
Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel
Chit hit 0 5f
Itest in 0 dc 0 ac 1

* The comparator decides at drive, the stage-2 output, whose bandwidth shapes
* the noise of the CSA, stage 1 and the sinks alike, so noise and signal are
* both taken there. A hit pulls drive down.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xchannel.xcomparator.drive) itest dec 20 100 10g
setplot noise1
wrdata spectrum.txt onoise_spectrum

* gain from two small pulses, which must agree if both are small-signal
* The charges are printed first, because alterparam re-evaluates them.
print injection large_charge small_charge
tran 0.1n 1u
let sense = -v(xchannel.xcomparator.drive)
wrdata pulse_large.txt sense
alterparam charge=$&small_charge
reset
tran 0.1n 1u
let sense = -v(xchannel.xcomparator.drive)
wrdata pulse_small.txt sense
.endc
.end
