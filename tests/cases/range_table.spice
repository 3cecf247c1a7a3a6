* Range setting of the nominal channel at each process, a test case

* threshold at code 16 for settings 0 to 3
* tt  2072  1534  1299  1110 e

.param range_tt=1 range_ss=2 range_ff=0 range_sf=3 range_fs=7
