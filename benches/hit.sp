* Whole channel and ToT counter, one 6000 e hit

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice

.param charge=6000 start=300n
.csparam injection={start}

.include benches/channel_supply.spice

* sensor and channel
Xsensor in sensor charge={charge} start={start}
Xchannel in hit iref b0 b1 b2 b3 b4 range0 range1 vdda 0 channel

* 40 MHz clock and reset through 1 kOhm with 1 ns edges
Vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
Rclock clock_source clk 1k
Cclock clk 0 5f
Vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 5f
Chit hit 0 2f

* counter in Verilator, on the same time axis
* The bridges' delays are set to 10 ps, since their 1 ns default would shift every edge.
Ato_bits [hit rst_n clk] [hit_bit reset_bit clock_bit] to_bits
Acounter [hit_bit reset_bit clock_bit] [valid_bit tot3_bit tot2_bit tot1_bit tot0_bit] counter
Ato_volts [valid_bit tot3_bit tot2_bit tot1_bit tot0_bit] [valid tot3 tot2 tot1 tot0] to_volts
.model to_bits adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model counter d_cosim simulation="$ROOT/build/cosim/tot_counter_cosim.so"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save hit valid tot0 tot1 tot2 tot3 vdda xchannel.vout
tran 0.1n 900n
wrdata hit.txt hit valid vdda tot0 tot1 tot2 tot3 xchannel.vout
print injection
.endc
.end
