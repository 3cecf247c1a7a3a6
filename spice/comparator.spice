* Two-stage current comparator

.subckt comparator vout sum hit nbias pbias vdda vssa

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
XMinput load vout tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbaseline sum vbl tail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1 mirror
* Its gm/I sets how much of its Vt mismatch reaches the threshold. At w=1 l=2
* it runs at two thirds of the gm/I of w=2 l=1. Longer devices match better
* but slow the pole, which lifts the threshold and the time-walk.
XMload load load vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy sum load vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* baseline filter tail, 16 narrow devices in series for about 4 nA
XMfilter_tail1 filter_tail nbias filter_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail2 filter_stack1 nbias filter_stack2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail3 filter_stack2 nbias filter_stack3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail4 filter_stack3 nbias filter_stack4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail5 filter_stack4 nbias filter_stack5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail6 filter_stack5 nbias filter_stack6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail7 filter_stack6 nbias filter_stack7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail8 filter_stack7 nbias filter_stack8 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail9 filter_stack8 nbias filter_stack9 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail10 filter_stack9 nbias filter_stack10 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail11 filter_stack10 nbias filter_stack11 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail12 filter_stack11 nbias filter_stack12 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail13 filter_stack12 nbias filter_stack13 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail14 filter_stack13 nbias filter_stack14 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail15 filter_stack14 nbias filter_stack15 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfilter_tail16 filter_stack15 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* baseline filter pair, each side split in two
* Only one half of each side reaches the output, which halves gm and so
* doubles the time constant for the same tail current.
XMfilter_input1 filter_load vout filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_input2 vdda vout filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_output1 vbl vbl filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_output2 vdda vbl filter_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* baseline filter mirror, 32 um2 each for a low offset
XMfilter_load filter_load filter_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfilter_copy vbl filter_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* baseline capacitor, 1 pF
XCbaseline vbl vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=23

* local PMOS bias line, one unit
* Stage 2 and the level shifter swing their drains rail to rail, and in the
* shared pbias line that kick moved vref by 20 mV and fired the channel again.
* Their pull-ups therefore mirror this local diode.
XMlocal_sink local_pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlocal_diode local_pbias local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2 amplifier and load, 500 nA
XMamplifier drive sum vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrive1 drive local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrive2 drive local_pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2 feedback
* The follower sources the sink current at rest. The diode to drive takes the
* excess during a hit, in place of the PMOS follower of a classic Traff cell,
* which has no headroom with this high-threshold PMOS.
* Follower and amplifier are sized so that drive rests below the pull-up's
* saturation limit at ss_cold (1.43 V at 1.62 V).
XMfollower vdda drive sum vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMclamp sum sum drive vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* edge kick
* A small gate capacitor from level back to sum gives a short push in the
* direction of each transition, so hit cannot chatter at a slow crossing. A DC
* hysteresis current was left out because it would have to stay below the sink
* at code 0, a few tens of nA.
XMkick sum level sum vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
