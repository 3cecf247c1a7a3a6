* Channel ready after a 1 us supply ramp, against a channel at rest

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice

.param charge=6000 ramp=1u rest=0
.param powerup_start={ramp + 250u} rest_start=1.3u start={powerup_start}
.csparam ramp_end={ramp}
.csparam injection={powerup_start}
.csparam rest_injection={rest_start}
* Gear integration, because the trapezoidal rule rang on the bias lines over the ramp
.option method=gear

* supply on a 1 us ramp, or steady from the operating point while rest=1
Vdd vdda 0 pwl(0 {rest * vdd} {ramp} {vdd})

* periphery already up: trim range current, code 16, range setting 0
Vperiphery periphery 0 {vdd}
Iref periphery iref 100n
Rref iref 0 10G
Vb4 b4_level 0 {vdd}
Rb4 b4_level b4 1k
Rlow b_low 0 1k

* sensor and channel
Xsensor in sensor charge={charge} start={start}
Xchannel in hit iref b_low b_low b_low b_low b4 b_low b_low vdda 0 channel
Chit hit 0 2f

* 40 MHz clock and reset through 1 kOhm with 1 ns edges
* The clock starts 1 us before the injection, in the same phase in both runs,
* so that the long power-up record needs no clock.
Vclock clock_source 0 pulse(0 {vdd} {start - 1u} 1n 1n 11.5n 25n)
Rclock clock_source clk 1k
Cclock clk 0 5f
Vreset reset_source 0 pwl(0 0 {start - 600n} 0 {start - 599n} {vdd})
Rreset reset_source rst_n 1k
Creset rst_n 0 5f

* counter in Verilator, as in the hit bench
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
save hit valid tot0 tot1 tot2 tot3 vdda xchannel.xcomparator.precharge

* power-up from zero
tran 20n 251.6u uic
wrdata powerup.txt hit valid vdda tot0 tot1 tot2 tot3 xchannel.xcomparator.precharge
destroy all

* the same hit on a channel at rest
alterparam rest=1
alterparam start=1.3u
reset
tran 20n 1.9u
wrdata rest.txt hit valid vdda tot0 tot1 tot2 tot3
print ramp_end injection rest_injection
.endc
.end
