* CSA loop gain with 50 fF at the input and the comparator as load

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
Itest in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let response_real = real(v(xchannel.vout))
let response_imag = imag(v(xchannel.vout))
wrdata response.txt response_real response_imag
.endc
.end
