* Threshold trim DAC

.subckt tdac out iref b0 b1 b2 b3 b4 range0 range1 vssa

* reference diode, three units and three more for the range setting
* The range bits connect range0 + 2 range1 more units, so I_lsb scales as
* 1 / (3 + range), like the bias block's I_th. A diode unit is wider than a
* DAC unit (w=1.36 against 1.2), which puts I_lsb at 21.5 nA at the nominal
* setting 1.
XMreference1 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.36 l=10 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
XMreference2 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.36 l=10 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
XMreference3 iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.36 l=10 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
* range switches, under 1 mV of drop at 50 nA
XMrange0 iref range0 extra0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreference4 extra0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.36 l=10 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
XMrange1 iref range1 extra1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreference5 extra1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.36 l=10 ad=0.3944 as=0.3944 pd=3.3 ps=3.3
XMreference6 extra1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.36 l=10 ad=0.3944 as=0.3944 pd=3.3 ps=3.3

* weights, 12 um2 of gate a unit
* Half the area of the first channel's units, whose DNL was 0.24 LSB worst of
* 30, for about 0.35 LSB against 0.5.

* weight 1
XMunit0_1 weight0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMswitch0 out b0 weight0 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* weight 2
XMunit1_1 weight1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit1_2 weight1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMswitch1 out b1 weight1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* weight 4
XMunit2_1 weight2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit2_2 weight2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit2_3 weight2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit2_4 weight2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMswitch2 out b2 weight2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weight 8
XMunit3_1 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_2 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_3 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_4 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_5 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_6 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_7 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit3_8 weight3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMswitch3 out b3 weight3 vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weight 16
XMunit4_1 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_2 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_3 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_4 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_5 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_6 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_7 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_8 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_9 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_10 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_11 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_12 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_13 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_14 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_15 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMunit4_16 weight4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMswitch4 out b4 weight4 vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
