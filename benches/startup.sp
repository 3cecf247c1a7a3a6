* Bias start-up on fast and slow supply ramps

.include spice/bias.spice
.include spice/csa.spice
.include spice/comparator.spice
.include spice/tdac.spice
.include spice/channel.spice
.include benches/sensor.spice

.param code=16
* Gear integration, because the trapezoidal rule rang from step to step on the bias lines
.option method=gear

.csparam fast_ramp_end=1u
.csparam slow_ramp_end=100u

* periphery already up, trim code 16
Vperiphery periphery 0 {vdd}
Vb4 b4_level 0 {vdd}
Rb4 b4_level b4 1k
Rlow b_low 0 1k

* channel on a 1 us ramp
Vdd_fast vdda_fast 0 pwl(0 0 1u {vdd})
Iref_fast periphery iref_fast 100n
Rref_fast iref_fast 0 10G
Xsensor_fast in_fast sensor
Xchannel_fast in_fast hit_fast iref_fast b_low b_low b_low b_low b4 b_low b_low vdda_fast 0 channel

* channel on a 100 us ramp
Vdd_slow vdda_slow 0 pwl(0 0 100u {vdd})
Iref_slow periphery iref_slow 100n
Rref_slow iref_slow 0 10G
Xsensor_slow in_slow sensor
Xchannel_slow in_slow hit_slow iref_slow b_low b_low b_low b_low b4 b_low b_low vdda_slow 0 channel

* channel on a steady supply, for the unit current at the operating point
* Its supply is up in the operating point and down in the transient, where it
* plays no part. The nodeset only helps the solver find the running state.
Vdd_rest vdda_rest 0 dc {vdd} pwl(0 0 1 0)
Iref_rest periphery iref_rest 100n
Rref_rest iref_rest 0 10G
Xsensor_rest in_rest sensor
Xchannel_rest in_rest hit_rest iref_rest b_low b_low b_low b_low b4 b_low b_low vdda_rest 0 channel
.nodeset v(xchannel_rest.nbias)=0.5

* unit copies of each bias line, drains held at half supply
* They hang on the channel's own nbias net, the gate line that every block mirrors.
XMcopy_fast copy_fast xchannel_fast.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcopy_fast copy_half copy_fast 0
XMcopy_slow copy_slow xchannel_slow.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcopy_slow copy_half copy_slow 0
XMcopy_rest copy_rest xchannel_rest.nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcopy_rest copy_half copy_rest 0
Vhalf copy_half 0 {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let unit_current = i(vcopy_rest)
print unit_current
save i(vcopy_fast) i(vcopy_slow)
tran 10n 130u uic
let fast = i(vcopy_fast)
let slow = i(vcopy_slow)
wrdata startup.txt fast slow
print fast_ramp_end slow_ramp_end
.endc
.end
