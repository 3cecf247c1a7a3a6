* Charge-sensitive amplifier

.subckt csa in vout vref nbias pbias vdda vssa

* input device, W and L from .noise against 50 fF of detector
XMin fold in vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold source, 8 x 0.53 uA
* Units of w=2 l=2 keep the fold node small. Wider single devices are binned
* differently and carry far less than their W suggests.
XMtop1 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop2 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop3 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop4 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop5 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop6 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop7 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtop8 fold pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folded cascode
XMcas vout cascode fold vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output load, 2 units
XMload1 vout nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload2 vout nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, self-cascode with a quarter-width replica of the cascode
* The long top device drops about 0.2 V, which is left to the fold source.
XMcbtop cascode_mid cascode vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcbrep cascode cascode cascode_mid vdda sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcbsink1 cascode nbias cascode_sink vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbsink2 cascode_sink nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback capacitor, 9.2 fF
XCf vout in sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Krummenacher tail, 4 units in series, Ik = 57 nA
XMtail1 tail nbias tail1 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail2 tail1 nbias tail2 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail3 tail2 nbias tail3 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail4 tail3 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair, three units on vout
XMpair1 pair_drain vout tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpair2 pair_drain vout tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpair3 pair_drain vout tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drain level for the vout units and the balance unit
* This diode keeps their drains off vdda, where their output conductance
* unbalanced the pair by several mV.
XMlevel vdda vdda pair_drain vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* return unit and balance unit on vref
* The balance unit keeps the pair's split at three units on vout against two
* on vref, so the return current and its large-signal law are as before. Its
* current goes to the drain level and is not used.
XMreturn in vref tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbalance pair_drain vref tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* return source rest current, about 0.7 of the return current
* The restore sink adds the rest, so this stack needs no match to the tail.
XMrest1 source_gate nbias rest1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest2 rest1 nbias rest2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest3 rest2 nbias rest3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest4 rest3 nbias rest4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest5 rest4 nbias rest5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest6 rest5 nbias rest6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest7 rest6 nbias rest7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrest8 rest7 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* return source diode
* Three w=0.5 l=20 in series keep gm low for low noise. Do not use w=0.42 at
* l=20: that bin fails the BSIM4 parameter check at ss.
XMsourcediode1 source_gate source_gate source_diode1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsourcediode2 source_diode1 source_gate source_diode2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsourcediode3 source_diode2 source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* return source into the input, copy of the diode
XMsource1 in source_gate source1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsource2 source1 source_gate source2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsource3 source2 source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore reference, a pbias copy of about 7 nA into two unit diodes
XMrestore_feed1 restore_feed1 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrestore_feed2 restore_feed2 pbias restore_feed1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrestore_feed3 restore_feed3 pbias restore_feed2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrestore_feed4 restore_ref pbias restore_feed3 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrestore_ref1 restore_ref restore_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrestore_ref2 restore_ref restore_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore sink, one unit of the reference, adds the rest of the return current
* Small units keep restore's own capacitance at a few fF against the 1 pF.
XMrestore source_gate restore vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* restore integrator, 1 pF
* Its bottom plate sits on restore_ref, so restore starts within a few mV of
* restore_ref when the supply comes up, and the channel needs no precharge.
XCrestore restore restore_ref sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* sense tail, about 6 nA
XMsense_tail1 sense_tail nbias sense_tail1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail2 sense_tail1 nbias sense_tail2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail3 sense_tail2 nbias sense_tail3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail4 sense_tail3 nbias sense_tail4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail5 sense_tail4 nbias sense_tail5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail6 sense_tail5 nbias sense_tail6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail7 sense_tail6 nbias sense_tail7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail8 sense_tail7 nbias sense_tail8 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail9 sense_tail8 nbias sense_tail9 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_tail10 sense_tail9 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense pair, vout against vref, small to load vout as little as the pair units
XMsense_vout sense_vout_load vout sense_tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsense_vref sense_vref_load vref sense_tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vout side, one unit of eight sources into restore
* The output swings at most an eighth of the tail, about 0.75 nA, so a
* 20000 e hit moves restore by a quarter of a mV.
XMsense_vout_load1 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load2 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load3 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load4 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load5 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load6 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load7 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_load8 sense_vout_load sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_vout_copy restore sense_vout_load vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vref side, turned by a 1 : 1 mirror, one unit of eight sinks from restore
XMsense_vref_load sense_vref_load sense_vref_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsense_vref_copy sense_sink sense_vref_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsense_sink_load1 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load2 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load3 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load4 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load5 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load6 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load7 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink_load8 sense_sink sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsense_sink restore sense_sink vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
