* Two-stage current comparator

.subckt comparator vout sum hit nbias pbias vdda vssa vref startup

* stage 1 tail, eight unit copies for 2.0 uA
XMtail1 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail2 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail3 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail4 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail5 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail6 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail7 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail8 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1 pair, wide for weak inversion and low Vgs at ss_cold
* Both are drawn as two w=2 fingers on one diffusion in ABBA order, so the
* decision node holds only the shared middle drain.
XMinput load vout tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=9.16 ps=4.58
XMbaseline decision vbl tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 1 mirror
* Its gm/I sets how much of its Vt mismatch reaches the threshold. At w=1 l=2
* it runs at two thirds of the gm/I of w=2 l=1. Longer devices match better
* but slow the pole, which lifts the threshold and the time-walk.
XMload load load vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy decision load vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* baseline filter reference, four long PMOS in series on the local line, 7.5 nA
XMfilter_reference1 filter_bias local_pbias filter_stack1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfilter_reference2 filter_stack1 local_pbias filter_stack2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfilter_reference3 filter_stack2 local_pbias filter_stack3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfilter_reference4 filter_stack3 local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* baseline filter diode, twenty units, so that each copy carries 0.375 nA
XMfilter_diode1 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode2 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode3 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode4 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode5 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode6 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode7 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode8 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode9 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode10 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode11 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode12 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode13 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode14 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode15 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode16 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode17 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode18 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode19 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_diode20 filter_bias filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* baseline filter tail, ten units
XMfilter_tail1 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail2 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail3 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail4 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail5 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail6 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail7 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail8 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail9 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail10 filter_tail filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* baseline filter input, slew-limited copy of vout
* The limiter passes vout down at once but lets filter_in rise by only about
* 12 mV/us, its replica current over the pair's gate capacitance, so that a hit
* barely reaches the filter and vbl does not pile up. Around the rest point it
* is a 2 us low-pass with no offset.
XMlimit_sink1 limit_mirror filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlimit_sink2 limit_mirror filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlimit_sink3 limit_mirror filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlimit_diode limit_mirror limit_mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlimit_copy limit_gate limit_mirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlimit_replica limit_gate limit_gate vref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlimit vout limit_gate filter_in vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The limiter is off while the power-up flag holds filter_in at vref. Left on,
* it pulled vref down with a low vout, and the operating point at ss_cold found
* the channel resting there with vref at 0.18 V.
XMlimit_off limit_gate precharge vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* baseline filter input from vref while the power-up flag is up
* The filter then runs at its rest point while vout sits at the rail, and its
* slow mirror has settled when vbl is let go.
XMinput_hold_n filter_in precharge vref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinput_hold_p filter_in precharge_n vref vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* baseline filter pair, each side split in two
* Only one half of each side reaches the output, which halves gm and so
* doubles the time constant for the same tail current.
XMfilter_input1 filter_load filter_in filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_input2 vdda filter_in filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_output1 vbl vbl filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_output2 vdda vbl filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* baseline filter mirror, 32 um2 each for a low offset
XMfilter_load filter_load filter_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_copy filter_out filter_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_connect vbl precharge filter_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The mirror gate holds 0.5 pF on 1 nA, so from the supply ramp it would take
* some 300 us to come down. The start-up pulls it low, and the diode then
* settles it from below within a few tens of microseconds, while the flag keeps
* the copy off vbl.
XMfilter_start filter_load startup vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* baseline capacitor, 1 pF
XCbaseline vbl vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=23

* power-up flag, set by the bias start-up
* It holds vbl at vref until the arming timer runs out, some 20 us after the
* bias starts, and vbl then follows vout down through the slew limiter. At rest
* the clear path holds the flag down, so that the operating point has one
* solution and a hit does nothing. Clearing on the first fall of hit instead
* locked up a pixel whose vout rests above the threshold from vref.
XMflag_p flag flag_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMflag_n flag flag_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMflag_p_n flag_n flag vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMflag_n_n flag_n flag vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMflag_set flag_n startup vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMflag_clear flag armed flag_clear vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMflag_armed flag_clear armed vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flag buffers for the switches
* The switches see vout's full swing when the CSA leaves the rail, and wired to
* the latch itself their overlap capacitance flipped it at ss_cold.
XMhold_p precharge flag_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_n precharge flag_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_p_n precharge_n flag vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_n_n precharge_n flag vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arming timer, cleared by the start-up
* One filter unit discharges armed_n in about 20 us. The flag can fall only
* after that, when hit is low, so that hit's undefined state while the bias
* starts can't release vbl early. At rest armed is high.
XMstart_p startup_n startup vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstart_n startup_n startup vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMarm_clear armed_n startup_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMarm_leak armed_n filter_bias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMarm_p armed armed_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMarm_n armed armed_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge switch from vref to vbl
XMprecharge_n vbl precharge vref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMprecharge_p vbl precharge_n vref vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink cascode, gate on vref
* The threshold sink (the bias block's ith and the trim DAC) hangs on sum with
* some 50 to 90 fF of DAC wiring and units. The cascode keeps that off the
* decision node, which stage 2 must hold with a follower of a few uS. The sink
* then rests between 0.15 V and 0.3 V, where the DAC's plain mirrors are still
* saturated. Two w=2 fingers share their drain on the decision node.
XMcascode decision vref sum vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16

* local PMOS bias line, one unit
* Stage 2 and the level shifter swing their drains rail to rail, and in the
* shared pbias line that kick moved vref by 20 mV and fired the channel again.
* Their pull-ups therefore mirror this local diode.
XMlocal_sink local_pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlocal_diode local_pbias local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2 amplifier and load, 500 nA
* The amplifier is short, because its gate was most of the decision node's
* capacitance, which sets the stage 2 loop's second pole. At l=0.15 its Vgs at
* 500 nA stays within 30 mV of the l=0.5 device's, so drive rests where it did.
XMamplifier drive decision vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrive1 drive local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrive2 drive local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2 compensation, 14 fF beside the 6 fF of drive's wiring, for 60 deg at code 0
XCdrive drive vssa sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* stage 2 feedback
* The follower sources the sink current at rest. The diode to drive takes the
* excess during a hit, in place of the PMOS follower of a classic Traff cell,
* which has no headroom with this high-threshold PMOS.
* Follower and amplifier are sized so that drive rests below the pull-up's
* saturation limit at ss_cold (1.43 V at 1.62 V).
* The follower is drawn as two w=1 fingers around one source on the decision node.
XMfollower vdda drive decision vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=5.16 ps=2.58
XMclamp decision decision drive vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shifter, three units of pull-up
* A CMOS inverter on drive would leak, because drive rests only 0.2 V to 0.9 V
* below vdda and the PMOS turns on there at ff_hot.
XMlevel_n level drive vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlevel_p1 level local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel_p2 level local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel_p3 level local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The keeper is long so that XMlevel_n always overrides it. A short keeper
* gave a second rest state with hit high and 28 uA drawn at ff_hot.
XMlevel_keep level level_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters, the first with a low trip point
XMinverter1_n level_n level vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinverter1_p level_n level vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter2_n hit level_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinverter2_p hit level_n vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, two long PMOS in series on the local line, 15 nA
* While hit is high the current is steered into the decision node, so that
* stage 1 must fall 15 nA below the sink before hit falls, and a slow crossing
* gives one pulse. It stays a tenth of the smallest sink (the threshold current
* at code 0), so that hit always falls. At rest it flows into drive, which
* moves neither the decision node nor the threshold.
XMhysteresis1 hysteresis_stack local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhysteresis2 hysteresis local_pbias hysteresis_stack vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhysteresis_on decision level hysteresis vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhysteresis_off drive level hysteresis vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
