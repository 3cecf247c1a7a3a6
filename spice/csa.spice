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

* drain level for the vout units
* This diode holds their drains near the slow unit's drain. With the drains at
* vdda their output conductance moved the rest point 7 mV below vref.
XMlevel vdda vdda pair_drain vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair, return unit and slow unit on vref
XMreturn in vref tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMslow slow vref tail vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail replica, sinks Ik from the source gate
XMreplica1 source_gate nbias replica1 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreplica2 replica1 nbias replica2 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreplica3 replica2 nbias replica3 vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreplica4 replica3 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow mirror 1:4, returns four slow-unit currents to the source gate
XMslowdiode slow slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMslowcopy1 source_gate slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMslowcopy2 source_gate slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMslowcopy3 source_gate slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMslowcopy4 source_gate slow vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* return source diode, Ik less four slow-unit currents
* Three w=0.5 l=20 in series keep gm low for a long hold. Do not use w=0.42 at
* l=20: that bin fails the BSIM4 parameter check at ss.
XMsourcediode1 source_gate source_gate source_diode1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsourcediode2 source_diode1 source_gate source_diode2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsourcediode3 source_diode2 source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slow filter, 1.2 pF
XCslow source_gate vdda sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* return source into the input, copy of the diode
XMsource1 in source_gate source1 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsource2 source1 source_gate source2 vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsource3 source2 source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
