* Self-biased constant-gm bias

.subckt bias vdda vssa nbias pbias vref ith startup range0 range1

* nbias unit diode, w=1 l=4 at Iu
XMn1 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* eight units against one, source degenerated
XMn2a pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2b pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2c pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2d pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2e pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2f pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2g pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2h pbias nbias degen vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop resistor, sixteen bars in series
* 324 um of bar set Iu to 254 nA at tt. The weak-inversion estimate
* n UT ln 8 / R with the kit's n = 1.5 gives 240 nA. Short bars fold into a
* block under the MIM, and each bar's heads add about 1 kOhm.
XR1 degen r1 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR2 r1 r2 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR3 r2 r3 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR4 r3 r4 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR5 r4 r5 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR6 r5 r6 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR7 r6 r7 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR8 r7 r8 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR9 r8 r9 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR10 r9 r10 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR11 r10 r11 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR12 r11 r12 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR13 r12 r13 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR14 r13 r14 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR15 r14 r15 vssa sky130_fd_pr__res_high_po w=0.35 l=20.25
XR16 r15 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20.25

* nbias decoupling, 1 pF of MIM over the bias devices
* The CSA's output leaving the rail after power-up kicked nbias by 2.4 mV
* (5 % of the unit current) through the lines' gate load.
XCnbias nbias vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=23

* pbias unit diode and its copy into nbias
XMp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up sense inverter
* The weak pull-up (two l=20 bars in series) trips well below the running
* nbias, so the kick device is off with a few mV on its gate once the loop runs.
* The bars are 0.5 um wide because the kit's PMOS at w=0.42 l=20 fails its
* model parameter check at ss.
XMsu1 startup nbias su vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsu2 su nbias vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsd startup nbias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up kick, pulls pbias low while nbias is off
XMkick pbias startup vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref branch
* The diode runs at about seven times the inversion level of the unit,
* which puts vref some 170 mV above the unit's Vgs at tt.
XMp3 vref pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMref vref vref vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold sink, a ladder of three to six levels on nbias
* The range setting adds range0 + 2 range1 levels to the three, so I_th scales
* as 1 / (3 + range) like the DAC's I_lsb, 50 nA at the nominal setting 1.
* The sink follows absolute temperature, which cancels part of the opposite
* drift of the transient threshold at a flat sink. Narrow short levels are
* used because they fall 19 % from 27 C to -40 C, where w=1.1 l=4 levels
* fall 14 %, and the trim range leaves I_th only an eighth of the sink.
XMth1 ith nbias th1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMth2 th1 nbias th2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMth3 th2 nbias th3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMth4 th3 nbias th4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMth5 th4 nbias th5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMth6 th5 nbias vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shorts, on the top of the ladder where their drop costs no current
XMshort1 ith short1 th2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMshort0 th2 short0 th3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range bit inverters, static, so they draw only leakage
XMinvert0_p short0 range0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert0_n short0 range0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert1_p short1 range1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvert1_n short1 range1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
