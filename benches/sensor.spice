* Bench sensor

.subckt sensor in charge=0 leakage=0 start=300n

* detector capacitance and bulk resistance
Cdetector in 0 50f
Rbulk in 0 10G

* leakage, drawn out of the input like the signal
Ileakage in 0 {leakage}

* signal, a triangle of 0.5 ns rise and 2 ns base
Isignal in 0 pwl(0 0 {start} 0 {start+0.5n} {charge*1.602e-19/1n} {start+2n} 0)

.ends
