* Second hit for the recovery bench

.param second_charge=0 second_start=2u train_charge=0

* second hit, the sensor's triangle
Isecond in 0 pwl(0 0 {second_start} 0 {second_start+0.5n} {second_charge*1.602e-19/1n} {second_start+2n} 0)
