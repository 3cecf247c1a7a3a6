* Channel trial circuit

.param charge=0 leakage=0 start=300n

* sensor, channel and the counter's input
Xsensor in sensor charge={charge} leakage={leakage} start={start}
Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel
Chit hit 0 5f
