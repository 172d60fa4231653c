v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Distribution mirror: iref diode, filtered gate line gp with its bypass, four outputs of six cascoded PMOS quarter-units (three fixed, one on code bit 0, two on bit 1, steered to the output or a dump), sleep clamps} -400 -1860 0 0 0.4 0.4 {}
C {iopin.sym} -400 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -850 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -790 0 0 {name=p4 lab=vcp}
C {ipin.sym} -400 -760 0 0 {name=p5 lab=ena}
C {ipin.sym} -400 -730 0 0 {name=p6 lab=enb}
C {ipin.sym} -400 -700 0 0 {name=p7 lab=fast}
C {iopin.sym} -400 -670 0 0 {name=p8 lab=gp}
C {opin.sym} -400 -640 0 0 {name=p9 lab=iout0}
C {opin.sym} -400 -610 0 0 {name=p10 lab=iout1}
C {opin.sym} -400 -580 0 0 {name=p11 lab=iout2}
C {opin.sym} -400 -550 0 0 {name=p12 lab=iout3}
T {input diode (gate taken at the cascode drain)} -40 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=MPm_in[1:3] W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -860 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -890 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=x_in}
N 20 -860 60 -860 {lab=vdd}
C {lab_pin.sym} 60 -860 0 1 {name=l4 lab=vdd}
T {7.5/5 x 4: the 30/5 diode (150 um2 for the 3 % branch match at 3 sigma; Vov about 0.2 V at 10 uA) as the four fingers it is drawn with, each the outputs' quarter, so the model's bin is the quarters' own} 80 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MPc_in[1:3] W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -760 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 20 -790 0 1 {name=l6 lab=x_in}
C {lab_pin.sym} 20 -730 0 1 {name=l7 lab=iref}
N 20 -760 60 -760 {lab=vdd}
C {lab_pin.sym} 60 -760 0 1 {name=l8 lab=vdd}
T {2/0.25 x 4: one quarter cascode a diode finger, so x_in sits where the quarters' sources sit (same device, same current); L=0.25 keeps |Vgs| as the old 80/0.5 did: the diode keeps about 0.1 V over its Vdsat at ss, 1.62 V, -40 C} 80 -780 0 0 0.2 0.2 {}
C {ipin.sym} -400 -520 0 0 {name=p13 lab=sel0_0}
C {ipin.sym} -400 -490 0 0 {name=p14 lab=sel0_1}
C {ipin.sym} -400 -460 0 0 {name=p15 lab=sel1_0}
C {ipin.sym} -400 -430 0 0 {name=p16 lab=sel1_1}
C {ipin.sym} -400 -400 0 0 {name=p17 lab=sel2_0}
C {ipin.sym} -400 -370 0 0 {name=p18 lab=sel2_1}
C {ipin.sym} -400 -340 0 0 {name=p19 lab=sel3_0}
C {ipin.sym} -400 -310 0 0 {name=p20 lab=sel3_1}
T {output 0: quarters 0-2 always to iout0, quarter 3 on sel0_0, quarters 4-5 on sel0_1} 400 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1620 0 0 {name=MPm_0[1:5] W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1620 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 460 -1650 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 -1590 0 1 {name=l11 lab=x0[1:5]}
N 460 -1620 500 -1620 {lab=vdd}
C {lab_pin.sym} 500 -1620 0 1 {name=l12 lab=vdd}
T {7.5/5: a quarter, the diode's finger (2.5 uA); 37.5 um2 each, 225 um2 an output at code 3} 520 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1500 0 0 {name=MPc_0[1:5] W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1500 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 460 -1530 0 1 {name=l14 lab=x0[1:5]}
C {lab_pin.sym} 460 -1470 0 1 {name=l15 lab=iout0,iout0,y0_0,y0_1,y0_1}
N 460 -1500 500 -1500 {lab=vdd}
C {lab_pin.sym} 500 -1500 0 1 {name=l16 lab=vdd}
T {2/0.25: one cascode a quarter, as each of MPc_in; L=0.25 keeps |Vgs| (and the mirror's ~0.1 V over Vdsat at ss_cold)} 520 -1540 0 0 0.2 0.2 {}
T {as the old 80/0.5 did; W=2 keeps each drain on the output near 1 fF (16 fF budget an output); [0:2] drain on iout0, [3] on y0_0, [4:5] on y0_1} 520 -1520 0 0 0.2 0.2 {}
T {steering pairs: y0_b to iout0 while sel0_b = 1, else to the dump at vss; gates rail to rail} 400 -1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1360 0 0 {name=MPo_0_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1360 0 0 {name=l17 lab=go0_0}
C {lab_pin.sym} 460 -1390 0 1 {name=l18 lab=y0_0}
C {lab_pin.sym} 460 -1330 0 1 {name=l19 lab=iout0}
N 460 -1360 500 -1360 {lab=vdd}
C {lab_pin.sym} 500 -1360 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1360 0 0 {name=MPd_0_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -1360 0 0 {name=l21 lab=gd0_0}
C {lab_pin.sym} 900 -1390 0 1 {name=l22 lab=y0_0}
C {lab_pin.sym} 900 -1330 0 1 {name=l23 lab=vss}
N 900 -1360 940 -1360 {lab=vdd}
C {lab_pin.sym} 940 -1360 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1360 0 0 {name=MPo_0_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -1360 0 0 {name=l25 lab=go0_1}
C {lab_pin.sym} 1340 -1390 0 1 {name=l26 lab=y0_1}
C {lab_pin.sym} 1340 -1330 0 1 {name=l27 lab=iout0}
N 1340 -1360 1380 -1360 {lab=vdd}
C {lab_pin.sym} 1380 -1360 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1360 0 0 {name=MPd_0_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -1360 0 0 {name=l29 lab=gd0_1}
C {lab_pin.sym} 1780 -1390 0 1 {name=l30 lab=y0_1}
C {lab_pin.sym} 1780 -1330 0 1 {name=l31 lab=vss}
N 1780 -1360 1820 -1360 {lab=vdd}
C {lab_pin.sym} 1820 -1360 0 1 {name=l32 lab=vdd}
T {2/0.15: 2.5 uA; holds y0_0 one Vsg above vss} 520 -1320 0 0 0.2 0.2 {}
T {or its Vsd above iout0, the higher: W=2 keeps} 520 -1305 0 0 0.2 0.2 {}
T {the cascode >= 0.1 V over Vdsat at ss_cold;} 520 -1290 0 0 0.2 0.2 {}
T {its drain on iout0 about 1 fF} 520 -1275 0 0 0.2 0.2 {}
T {2/0.15: as MPo_0_0, to vss; holds y0_0 at one Vsg,} 960 -1320 0 0 0.2 0.2 {}
T {near the output switch's level, so the cascode stays saturated} 960 -1305 0 0 0.2 0.2 {}
T {4/0.15: two quarters (5 uA)} 1400 -1320 0 0 0.2 0.2 {}
T {at bit 0's density} 1400 -1305 0 0 0.2 0.2 {}
T {4/0.15: as MPd_0_0, 5 uA} 1840 -1320 0 0 0.2 0.2 {}
T {gate drivers on vdd, bits 1 and 0: go = not sel, gd = not (not sel); both pull down fast and up slowly, so the switch turning on closes first (make before break)} 400 -1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1180 0 0 {name=MPsb_0[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1180 0 0 {name=l33 lab=sel0_1,sel0_0}
C {lab_pin.sym} 460 -1210 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 460 -1150 0 1 {name=l35 lab=sb0_1,sb0_0}
N 460 -1180 500 -1180 {lab=vdd}
C {lab_pin.sym} 500 -1180 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 -1080 0 0 {name=MNsb_0[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1080 0 0 {name=l37 lab=sel0_1,sel0_0}
C {lab_pin.sym} 460 -1110 0 1 {name=l38 lab=sb0_1,sb0_0}
C {lab_pin.sym} 460 -1050 0 1 {name=l39 lab=vss}
N 460 -1080 500 -1080 {lab=vss}
C {lab_pin.sym} 500 -1080 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1180 0 0 {name=MPgo_0[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -1180 0 0 {name=l41 lab=sel0_1,sel0_0}
C {lab_pin.sym} 900 -1210 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 900 -1150 0 1 {name=l43 lab=go0_1,go0_0}
N 900 -1180 940 -1180 {lab=vdd}
C {lab_pin.sym} 940 -1180 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1080 0 0 {name=MNgo_0[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -1080 0 0 {name=l45 lab=sel0_1,sel0_0}
C {lab_pin.sym} 900 -1110 0 1 {name=l46 lab=go0_1,go0_0}
C {lab_pin.sym} 900 -1050 0 1 {name=l47 lab=vss}
N 900 -1080 940 -1080 {lab=vss}
C {lab_pin.sym} 940 -1080 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1180 0 0 {name=MPgd_0[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -1180 0 0 {name=l49 lab=sb0_1,sb0_0}
C {lab_pin.sym} 1340 -1210 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1340 -1150 0 1 {name=l51 lab=gd0_1,gd0_0}
N 1340 -1180 1380 -1180 {lab=vdd}
C {lab_pin.sym} 1380 -1180 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -1080 0 0 {name=MNgd_0[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -1080 0 0 {name=l53 lab=sb0_1,sb0_0}
C {lab_pin.sym} 1340 -1110 0 1 {name=l54 lab=gd0_1,gd0_0}
C {lab_pin.sym} 1340 -1050 0 1 {name=l55 lab=vss}
N 1340 -1080 1380 -1080 {lab=vss}
C {lab_pin.sym} 1380 -1080 0 1 {name=l56 lab=vss}
T {0.42/0.15: minimum inverter,} 520 -1200 0 0 0.2 0.2 {}
T {sel's complement} 520 -1185 0 0 0.2 0.2 {}
T {0.42/2: weak pull-up, the output} 960 -1200 0 0 0.2 0.2 {}
T {switch lets go slowly} 960 -1185 0 0 0.2 0.2 {}
T {0.42/2: weak pull-up, the dump} 1400 -1200 0 0 0.2 0.2 {}
T {switch lets go slowly} 1400 -1185 0 0 0.2 0.2 {}
T {0.42/0.15: minimum} 520 -1100 0 0 0.2 0.2 {}
T {0.42/0.15: strong pull-down, the output} 960 -1100 0 0 0.2 0.2 {}
T {switch closes one stage after sel rises} 960 -1085 0 0 0.2 0.2 {}
T {0.42/0.15: strong pull-down, the dump} 1400 -1100 0 0 0.2 0.2 {}
T {switch closes two fast stages after sel falls} 1400 -1085 0 0 0.2 0.2 {}
T {output 1: quarters 0-2 always to iout1, quarter 3 on sel1_0, quarters 4-5 on sel1_1} 2400 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -1620 0 0 {name=MPm_1[0:5] W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1620 0 0 {name=l57 lab=gp}
C {lab_pin.sym} 2460 -1650 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2460 -1590 0 1 {name=l59 lab=x1[0:5]}
N 2460 -1620 2500 -1620 {lab=vdd}
C {lab_pin.sym} 2500 -1620 0 1 {name=l60 lab=vdd}
T {7.5/5: as MPm_0, gate on the filtered line gp} 2520 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -1500 0 0 {name=MPc_1[0:5] W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1500 0 0 {name=l61 lab=vcp}
C {lab_pin.sym} 2460 -1530 0 1 {name=l62 lab=x1[0:5]}
C {lab_pin.sym} 2460 -1470 0 1 {name=l63 lab=iout1,iout1,iout1,y1_0,y1_1,y1_1}
N 2460 -1500 2500 -1500 {lab=vdd}
C {lab_pin.sym} 2500 -1500 0 1 {name=l64 lab=vdd}
T {2/0.25: as MPc_0; [0:2] drain on iout1, [3] on y1_0, [4:5] on y1_1} 2520 -1540 0 0 0.2 0.2 {}
T {steering pairs: y1_b to iout1 while sel1_b = 1, else to the dump at vss; gates rail to rail} 2400 -1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -1360 0 0 {name=MPo_1_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1360 0 0 {name=l65 lab=go1_0}
C {lab_pin.sym} 2460 -1390 0 1 {name=l66 lab=y1_0}
C {lab_pin.sym} 2460 -1330 0 1 {name=l67 lab=iout1}
N 2460 -1360 2500 -1360 {lab=vdd}
C {lab_pin.sym} 2500 -1360 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -1360 0 0 {name=MPd_1_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 -1360 0 0 {name=l69 lab=gd1_0}
C {lab_pin.sym} 2900 -1390 0 1 {name=l70 lab=y1_0}
C {lab_pin.sym} 2900 -1330 0 1 {name=l71 lab=vss}
N 2900 -1360 2940 -1360 {lab=vdd}
C {lab_pin.sym} 2940 -1360 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -1360 0 0 {name=MPo_1_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -1360 0 0 {name=l73 lab=go1_1}
C {lab_pin.sym} 3340 -1390 0 1 {name=l74 lab=y1_1}
C {lab_pin.sym} 3340 -1330 0 1 {name=l75 lab=iout1}
N 3340 -1360 3380 -1360 {lab=vdd}
C {lab_pin.sym} 3380 -1360 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -1360 0 0 {name=MPd_1_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3740 -1360 0 0 {name=l77 lab=gd1_1}
C {lab_pin.sym} 3780 -1390 0 1 {name=l78 lab=y1_1}
C {lab_pin.sym} 3780 -1330 0 1 {name=l79 lab=vss}
N 3780 -1360 3820 -1360 {lab=vdd}
C {lab_pin.sym} 3820 -1360 0 1 {name=l80 lab=vdd}
T {2/0.15: as MPo_0_0} 2520 -1320 0 0 0.2 0.2 {}
T {2/0.15: as MPd_0_0} 2960 -1320 0 0 0.2 0.2 {}
T {4/0.15: as MPo_0_1} 3400 -1320 0 0 0.2 0.2 {}
T {4/0.15: as MPd_0_1} 3840 -1320 0 0 0.2 0.2 {}
T {gate drivers on vdd, bits 1 and 0: go = not sel, gd = not (not sel); both pull down fast and up slowly, so the switch turning on closes first (make before break)} 2400 -1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -1180 0 0 {name=MPsb_1[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1180 0 0 {name=l81 lab=sel1_1,sel1_0}
C {lab_pin.sym} 2460 -1210 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2460 -1150 0 1 {name=l83 lab=sb1_1,sb1_0}
N 2460 -1180 2500 -1180 {lab=vdd}
C {lab_pin.sym} 2500 -1180 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2440 -1080 0 0 {name=MNsb_1[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -1080 0 0 {name=l85 lab=sel1_1,sel1_0}
C {lab_pin.sym} 2460 -1110 0 1 {name=l86 lab=sb1_1,sb1_0}
C {lab_pin.sym} 2460 -1050 0 1 {name=l87 lab=vss}
N 2460 -1080 2500 -1080 {lab=vss}
C {lab_pin.sym} 2500 -1080 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -1180 0 0 {name=MPgo_1[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 -1180 0 0 {name=l89 lab=sel1_1,sel1_0}
C {lab_pin.sym} 2900 -1210 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 2900 -1150 0 1 {name=l91 lab=go1_1,go1_0}
N 2900 -1180 2940 -1180 {lab=vdd}
C {lab_pin.sym} 2940 -1180 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -1080 0 0 {name=MNgo_1[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2860 -1080 0 0 {name=l93 lab=sel1_1,sel1_0}
C {lab_pin.sym} 2900 -1110 0 1 {name=l94 lab=go1_1,go1_0}
C {lab_pin.sym} 2900 -1050 0 1 {name=l95 lab=vss}
N 2900 -1080 2940 -1080 {lab=vss}
C {lab_pin.sym} 2940 -1080 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -1180 0 0 {name=MPgd_1[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -1180 0 0 {name=l97 lab=sb1_1,sb1_0}
C {lab_pin.sym} 3340 -1210 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3340 -1150 0 1 {name=l99 lab=gd1_1,gd1_0}
N 3340 -1180 3380 -1180 {lab=vdd}
C {lab_pin.sym} 3380 -1180 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -1080 0 0 {name=MNgd_1[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 -1080 0 0 {name=l101 lab=sb1_1,sb1_0}
C {lab_pin.sym} 3340 -1110 0 1 {name=l102 lab=gd1_1,gd1_0}
C {lab_pin.sym} 3340 -1050 0 1 {name=l103 lab=vss}
N 3340 -1080 3380 -1080 {lab=vss}
C {lab_pin.sym} 3380 -1080 0 1 {name=l104 lab=vss}
T {as output 0's drivers} 2520 -1200 0 0 0.2 0.2 {}
T {output 2: quarters 0-2 always to iout2, quarter 3 on sel2_0, quarters 4-5 on sel2_1} 4400 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -1620 0 0 {name=MPm_2[0:5] W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -1620 0 0 {name=l105 lab=gp}
C {lab_pin.sym} 4460 -1650 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 4460 -1590 0 1 {name=l107 lab=x2[0:5]}
N 4460 -1620 4500 -1620 {lab=vdd}
C {lab_pin.sym} 4500 -1620 0 1 {name=l108 lab=vdd}
T {7.5/5: as MPm_0, gate on the filtered line gp} 4520 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -1500 0 0 {name=MPc_2[0:5] W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -1500 0 0 {name=l109 lab=vcp}
C {lab_pin.sym} 4460 -1530 0 1 {name=l110 lab=x2[0:5]}
C {lab_pin.sym} 4460 -1470 0 1 {name=l111 lab=iout2,iout2,iout2,y2_0,y2_1,y2_1}
N 4460 -1500 4500 -1500 {lab=vdd}
C {lab_pin.sym} 4500 -1500 0 1 {name=l112 lab=vdd}
T {2/0.25: as MPc_0; [0:2] drain on iout2, [3] on y2_0, [4:5] on y2_1} 4520 -1540 0 0 0.2 0.2 {}
T {steering pairs: y2_b to iout2 while sel2_b = 1, else to the dump at vss; gates rail to rail} 4400 -1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -1360 0 0 {name=MPo_2_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -1360 0 0 {name=l113 lab=go2_0}
C {lab_pin.sym} 4460 -1390 0 1 {name=l114 lab=y2_0}
C {lab_pin.sym} 4460 -1330 0 1 {name=l115 lab=iout2}
N 4460 -1360 4500 -1360 {lab=vdd}
C {lab_pin.sym} 4500 -1360 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -1360 0 0 {name=MPd_2_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 -1360 0 0 {name=l117 lab=gd2_0}
C {lab_pin.sym} 4900 -1390 0 1 {name=l118 lab=y2_0}
C {lab_pin.sym} 4900 -1330 0 1 {name=l119 lab=vss}
N 4900 -1360 4940 -1360 {lab=vdd}
C {lab_pin.sym} 4940 -1360 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -1360 0 0 {name=MPo_2_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -1360 0 0 {name=l121 lab=go2_1}
C {lab_pin.sym} 5340 -1390 0 1 {name=l122 lab=y2_1}
C {lab_pin.sym} 5340 -1330 0 1 {name=l123 lab=iout2}
N 5340 -1360 5380 -1360 {lab=vdd}
C {lab_pin.sym} 5380 -1360 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5760 -1360 0 0 {name=MPd_2_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5740 -1360 0 0 {name=l125 lab=gd2_1}
C {lab_pin.sym} 5780 -1390 0 1 {name=l126 lab=y2_1}
C {lab_pin.sym} 5780 -1330 0 1 {name=l127 lab=vss}
N 5780 -1360 5820 -1360 {lab=vdd}
C {lab_pin.sym} 5820 -1360 0 1 {name=l128 lab=vdd}
T {2/0.15: as MPo_0_0} 4520 -1320 0 0 0.2 0.2 {}
T {2/0.15: as MPd_0_0} 4960 -1320 0 0 0.2 0.2 {}
T {4/0.15: as MPo_0_1} 5400 -1320 0 0 0.2 0.2 {}
T {4/0.15: as MPd_0_1} 5840 -1320 0 0 0.2 0.2 {}
T {gate drivers on vdd, bits 1 and 0: go = not sel, gd = not (not sel); both pull down fast and up slowly, so the switch turning on closes first (make before break)} 4400 -1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -1180 0 0 {name=MPsb_2[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -1180 0 0 {name=l129 lab=sel2_1,sel2_0}
C {lab_pin.sym} 4460 -1210 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 4460 -1150 0 1 {name=l131 lab=sb2_1,sb2_0}
N 4460 -1180 4500 -1180 {lab=vdd}
C {lab_pin.sym} 4500 -1180 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -1080 0 0 {name=MNsb_2[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -1080 0 0 {name=l133 lab=sel2_1,sel2_0}
C {lab_pin.sym} 4460 -1110 0 1 {name=l134 lab=sb2_1,sb2_0}
C {lab_pin.sym} 4460 -1050 0 1 {name=l135 lab=vss}
N 4460 -1080 4500 -1080 {lab=vss}
C {lab_pin.sym} 4500 -1080 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4880 -1180 0 0 {name=MPgo_2[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 -1180 0 0 {name=l137 lab=sel2_1,sel2_0}
C {lab_pin.sym} 4900 -1210 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 4900 -1150 0 1 {name=l139 lab=go2_1,go2_0}
N 4900 -1180 4940 -1180 {lab=vdd}
C {lab_pin.sym} 4940 -1180 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4880 -1080 0 0 {name=MNgo_2[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 -1080 0 0 {name=l141 lab=sel2_1,sel2_0}
C {lab_pin.sym} 4900 -1110 0 1 {name=l142 lab=go2_1,go2_0}
C {lab_pin.sym} 4900 -1050 0 1 {name=l143 lab=vss}
N 4900 -1080 4940 -1080 {lab=vss}
C {lab_pin.sym} 4940 -1080 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5320 -1180 0 0 {name=MPgd_2[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -1180 0 0 {name=l145 lab=sb2_1,sb2_0}
C {lab_pin.sym} 5340 -1210 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 5340 -1150 0 1 {name=l147 lab=gd2_1,gd2_0}
N 5340 -1180 5380 -1180 {lab=vdd}
C {lab_pin.sym} 5380 -1180 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5320 -1080 0 0 {name=MNgd_2[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -1080 0 0 {name=l149 lab=sb2_1,sb2_0}
C {lab_pin.sym} 5340 -1110 0 1 {name=l150 lab=gd2_1,gd2_0}
C {lab_pin.sym} 5340 -1050 0 1 {name=l151 lab=vss}
N 5340 -1080 5380 -1080 {lab=vss}
C {lab_pin.sym} 5380 -1080 0 1 {name=l152 lab=vss}
T {as output 0's drivers} 4520 -1200 0 0 0.2 0.2 {}
T {output 3: quarters 0-2 always to iout3, quarter 3 on sel3_0, quarters 4-5 on sel3_1} 6400 -1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6440 -1620 0 0 {name=MPm_3[0:5] W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -1620 0 0 {name=l153 lab=gp}
C {lab_pin.sym} 6460 -1650 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 6460 -1590 0 1 {name=l155 lab=x3[0:5]}
N 6460 -1620 6500 -1620 {lab=vdd}
C {lab_pin.sym} 6500 -1620 0 1 {name=l156 lab=vdd}
T {7.5/5: as MPm_0, gate on the filtered line gp} 6520 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6440 -1500 0 0 {name=MPc_3[0:5] W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -1500 0 0 {name=l157 lab=vcp}
C {lab_pin.sym} 6460 -1530 0 1 {name=l158 lab=x3[0:5]}
C {lab_pin.sym} 6460 -1470 0 1 {name=l159 lab=iout3,iout3,iout3,y3_0,y3_1,y3_1}
N 6460 -1500 6500 -1500 {lab=vdd}
C {lab_pin.sym} 6500 -1500 0 1 {name=l160 lab=vdd}
T {2/0.25: as MPc_0; [0:2] drain on iout3, [3] on y3_0, [4:5] on y3_1} 6520 -1540 0 0 0.2 0.2 {}
T {steering pairs: y3_b to iout3 while sel3_b = 1, else to the dump at vss; gates rail to rail} 6400 -1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6440 -1360 0 0 {name=MPo_3_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -1360 0 0 {name=l161 lab=go3_0}
C {lab_pin.sym} 6460 -1390 0 1 {name=l162 lab=y3_0}
C {lab_pin.sym} 6460 -1330 0 1 {name=l163 lab=iout3}
N 6460 -1360 6500 -1360 {lab=vdd}
C {lab_pin.sym} 6500 -1360 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6880 -1360 0 0 {name=MPd_3_0 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6860 -1360 0 0 {name=l165 lab=gd3_0}
C {lab_pin.sym} 6900 -1390 0 1 {name=l166 lab=y3_0}
C {lab_pin.sym} 6900 -1330 0 1 {name=l167 lab=vss}
N 6900 -1360 6940 -1360 {lab=vdd}
C {lab_pin.sym} 6940 -1360 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7320 -1360 0 0 {name=MPo_3_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7300 -1360 0 0 {name=l169 lab=go3_1}
C {lab_pin.sym} 7340 -1390 0 1 {name=l170 lab=y3_1}
C {lab_pin.sym} 7340 -1330 0 1 {name=l171 lab=iout3}
N 7340 -1360 7380 -1360 {lab=vdd}
C {lab_pin.sym} 7380 -1360 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7760 -1360 0 0 {name=MPd_3_1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7740 -1360 0 0 {name=l173 lab=gd3_1}
C {lab_pin.sym} 7780 -1390 0 1 {name=l174 lab=y3_1}
C {lab_pin.sym} 7780 -1330 0 1 {name=l175 lab=vss}
N 7780 -1360 7820 -1360 {lab=vdd}
C {lab_pin.sym} 7820 -1360 0 1 {name=l176 lab=vdd}
T {2/0.15: as MPo_0_0} 6520 -1320 0 0 0.2 0.2 {}
T {2/0.15: as MPd_0_0} 6960 -1320 0 0 0.2 0.2 {}
T {4/0.15: as MPo_0_1} 7400 -1320 0 0 0.2 0.2 {}
T {4/0.15: as MPd_0_1} 7840 -1320 0 0 0.2 0.2 {}
T {gate drivers on vdd, bits 1 and 0: go = not sel, gd = not (not sel); both pull down fast and up slowly, so the switch turning on closes first (make before break)} 6400 -1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6440 -1180 0 0 {name=MPsb_3[1:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -1180 0 0 {name=l177 lab=sel3_1,sel3_0}
C {lab_pin.sym} 6460 -1210 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 6460 -1150 0 1 {name=l179 lab=sb3_1,sb3_0}
N 6460 -1180 6500 -1180 {lab=vdd}
C {lab_pin.sym} 6500 -1180 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6440 -1080 0 0 {name=MNsb_3[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -1080 0 0 {name=l181 lab=sel3_1,sel3_0}
C {lab_pin.sym} 6460 -1110 0 1 {name=l182 lab=sb3_1,sb3_0}
C {lab_pin.sym} 6460 -1050 0 1 {name=l183 lab=vss}
N 6460 -1080 6500 -1080 {lab=vss}
C {lab_pin.sym} 6500 -1080 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6880 -1180 0 0 {name=MPgo_3[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6860 -1180 0 0 {name=l185 lab=sel3_1,sel3_0}
C {lab_pin.sym} 6900 -1210 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 6900 -1150 0 1 {name=l187 lab=go3_1,go3_0}
N 6900 -1180 6940 -1180 {lab=vdd}
C {lab_pin.sym} 6940 -1180 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6880 -1080 0 0 {name=MNgo_3[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6860 -1080 0 0 {name=l189 lab=sel3_1,sel3_0}
C {lab_pin.sym} 6900 -1110 0 1 {name=l190 lab=go3_1,go3_0}
C {lab_pin.sym} 6900 -1050 0 1 {name=l191 lab=vss}
N 6900 -1080 6940 -1080 {lab=vss}
C {lab_pin.sym} 6940 -1080 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7320 -1180 0 0 {name=MPgd_3[1:0] W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7300 -1180 0 0 {name=l193 lab=sb3_1,sb3_0}
C {lab_pin.sym} 7340 -1210 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 7340 -1150 0 1 {name=l195 lab=gd3_1,gd3_0}
N 7340 -1180 7380 -1180 {lab=vdd}
C {lab_pin.sym} 7380 -1180 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7320 -1080 0 0 {name=MNgd_3[1:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7300 -1080 0 0 {name=l197 lab=sb3_1,sb3_0}
C {lab_pin.sym} 7340 -1110 0 1 {name=l198 lab=gd3_1,gd3_0}
C {lab_pin.sym} 7340 -1050 0 1 {name=l199 lab=vss}
N 7340 -1080 7380 -1080 {lab=vss}
C {lab_pin.sym} 7380 -1080 0 1 {name=l200 lab=vss}
T {as output 0's drivers} 6520 -1200 0 0 0.2 0.2 {}
T {filter chain iref to gp, gates at ena while awake, bodies on iref (an isolated p-well, deep n-well at vdd)} -40 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNr_in W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l201 lab=ena}
C {lab_pin.sym} 20 -590 0 1 {name=l202 lab=iref}
C {lab_pin.sym} 20 -530 0 1 {name=l203 lab=r[1]}
N 20 -560 60 -560 {lab=iref}
C {lab_pin.sym} 60 -560 0 1 {name=l204 lab=iref}
T {0.42/16: one of 24 in series; its body on iref sets Vt 0.51 V at tt:} 80 -622 0 0 0.2 0.2 {}
T {0.25 MOhm each, 6.0 MOhm the chain (7.2 with bodies on vss); on gp's} 80 -609 0 0 0.2 0.2 {}
T {20/10 and 24 quarter gates the pole sits near 4 kHz at tt (4.4 before)} 80 -596 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -560 0 0 {name=MNr[2:23] W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -560 0 0 {name=l205 lab=ena}
C {lab_pin.sym} 460 -590 0 1 {name=l206 lab=r[1:22]}
C {lab_pin.sym} 460 -530 0 1 {name=l207 lab=r[2:23]}
N 460 -560 500 -560 {lab=iref}
C {lab_pin.sym} 500 -560 0 1 {name=l208 lab=iref}
T {0.42/16: the chain's middle; L near 16 keeps each device inside the model's range at ss} 520 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -560 0 0 {name=MNr_gp W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -560 0 0 {name=l209 lab=ena}
C {lab_pin.sym} 900 -590 0 1 {name=l210 lab=r[23]}
C {lab_pin.sym} 900 -530 0 1 {name=l211 lab=gp}
N 900 -560 940 -560 {lab=iref}
C {lab_pin.sym} 940 -560 0 1 {name=l212 lab=iref}
T {0.42/16: last of the chain; few long devices keep gp's leakage error (I x R x N / 2) small} 960 -580 0 0 0.2 0.2 {}
T {bypass: every fourth chain node and gp to the diode while fast = 1; the three between follow within 0.3 us} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MNb4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l213 lab=fast}
C {lab_pin.sym} 20 -410 0 1 {name=l214 lab=r[4]}
C {lab_pin.sym} 20 -350 0 1 {name=l215 lab=iref}
N 20 -380 60 -380 {lab=vss}
C {lab_pin.sym} 60 -380 0 1 {name=l216 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 80 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -380 0 0 {name=MNb8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l217 lab=fast}
C {lab_pin.sym} 460 -410 0 1 {name=l218 lab=r[8]}
C {lab_pin.sym} 460 -350 0 1 {name=l219 lab=iref}
N 460 -380 500 -380 {lab=vss}
C {lab_pin.sym} 500 -380 0 1 {name=l220 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 520 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -380 0 0 {name=MNb12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -380 0 0 {name=l221 lab=fast}
C {lab_pin.sym} 900 -410 0 1 {name=l222 lab=r[12]}
C {lab_pin.sym} 900 -350 0 1 {name=l223 lab=iref}
N 900 -380 940 -380 {lab=vss}
C {lab_pin.sym} 940 -380 0 1 {name=l224 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -380 0 0 {name=MNb16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -380 0 0 {name=l225 lab=fast}
C {lab_pin.sym} 1340 -410 0 1 {name=l226 lab=r[16]}
C {lab_pin.sym} 1340 -350 0 1 {name=l227 lab=iref}
N 1340 -380 1380 -380 {lab=vss}
C {lab_pin.sym} 1380 -380 0 1 {name=l228 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 1400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -380 0 0 {name=MNb20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -380 0 0 {name=l229 lab=fast}
C {lab_pin.sym} 1780 -410 0 1 {name=l230 lab=r[20]}
C {lab_pin.sym} 1780 -350 0 1 {name=l231 lab=iref}
N 1780 -380 1820 -380 {lab=vss}
C {lab_pin.sym} 1820 -380 0 1 {name=l232 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 1840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -280 0 0 {name=MNbd W=0.42 L=0.15 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -280 0 0 {name=l233 lab=fast}
C {lab_pin.sym} 2220 -310 0 1 {name=l234 lab=iref}
C {lab_pin.sym} 2220 -250 0 1 {name=l235 lab=iref}
N 2220 -280 2260 -280 {lab=vss}
C {lab_pin.sym} 2260 -280 0 1 {name=l236 lab=vss}
T {0.42/0.15 x 18: the bypass column's dummies between the switches, both contacts on iref (capacitance only)} 2280 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -380 0 0 {name=MNb_gp W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -380 0 0 {name=l237 lab=fast}
C {lab_pin.sym} 2220 -410 0 1 {name=l238 lab=gp}
C {lab_pin.sym} 2220 -350 0 1 {name=l239 lab=iref}
N 2220 -380 2260 -380 {lab=vss}
C {lab_pin.sym} 2260 -380 0 1 {name=l240 lab=vss}
T {0.42/0.15: gp to the diode, so the line slews at the diode's speed} 2280 -400 0 0 0.2 0.2 {}
T {filter capacitor} 2600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -380 0 0 {name=MPcap W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -380 0 0 {name=l241 lab=gp}
C {lab_pin.sym} 2660 -410 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 2660 -350 0 1 {name=l243 lab=vdd}
N 2660 -380 2700 -380 {lab=vdd}
C {lab_pin.sym} 2700 -380 0 1 {name=l244 lab=vdd}
T {20/10: about 1.7 pF gate capacitance to vdd beside the 24 x 37.5 um2 quarter gates; to vdd so supply ripple rides on gp} 2720 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -240 0 0 {name=MPcv W=12 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -240 0 0 {name=lq101 lab=vcp}
C {lab_pin.sym} 2660 -270 0 1 {name=lq102 lab=vdd}
C {lab_pin.sym} 2660 -210 0 1 {name=lq103 lab=vdd}
N 2660 -240 2700 -240 {lab=vdd}
C {lab_pin.sym} 2700 -240 0 1 {name=lq104 lab=vdd}
T {12/10: about 1 pF from vcp to vdd; a steered quarter's drain node swings about 0.5 V when its pair switches, and its cascode's gate-drain capacitance kicks vcp, which moved the unchanged outputs by 3.2 % at ss_cold on the drawn mirror (1.3 % with this capacitor; the wake barely moves)} 2720 -260 0 0 0.2 0.2 {}
T {sleep} -40 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPs_vpm W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l245 lab=ena}
C {lab_pin.sym} 20 -230 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l247 lab=iref}
N 20 -200 60 -200 {lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l248 lab=vdd}
T {1/0.5: diode gate to vdd in sleep, pA leak} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MPs_gp W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -200 0 0 {name=l249 lab=ena}
C {lab_pin.sym} 460 -230 0 1 {name=l250 lab=vdd}
C {lab_pin.sym} 460 -170 0 1 {name=l251 lab=gp}
N 460 -200 500 -200 {lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l252 lab=vdd}
T {0.42/1: gp to vdd in sleep; the NMOS bypass cannot pull gp above vdd - Vt} 520 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MPs_vcp W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -200 0 0 {name=l253 lab=ena}
C {lab_pin.sym} 900 -230 0 1 {name=l254 lab=vdd}
C {lab_pin.sym} 900 -170 0 1 {name=l255 lab=vcp}
N 900 -200 940 -200 {lab=vdd}
C {lab_pin.sym} 940 -200 0 1 {name=l256 lab=vdd}
T {1/0.5: vcp to vdd in sleep, pA leak} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNs_0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l257 lab=enb}
C {lab_pin.sym} 20 -110 0 1 {name=l258 lab=iout0}
C {lab_pin.sym} 20 -50 0 1 {name=l259 lab=vss}
N 20 -80 60 -80 {lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l260 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 80 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -80 0 0 {name=MNs_1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l261 lab=enb}
C {lab_pin.sym} 460 -110 0 1 {name=l262 lab=iout1}
C {lab_pin.sym} 460 -50 0 1 {name=l263 lab=vss}
N 460 -80 500 -80 {lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l264 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -80 0 0 {name=MNs_2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -80 0 0 {name=l265 lab=enb}
C {lab_pin.sym} 900 -110 0 1 {name=l266 lab=iout2}
C {lab_pin.sym} 900 -50 0 1 {name=l267 lab=vss}
N 900 -80 940 -80 {lab=vss}
C {lab_pin.sym} 940 -80 0 1 {name=l268 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 960 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -80 0 0 {name=MNs_3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 0 {name=l269 lab=enb}
C {lab_pin.sym} 1340 -110 0 1 {name=l270 lab=iout3}
C {lab_pin.sym} 1340 -50 0 1 {name=l271 lab=vss}
N 1340 -80 1380 -80 {lab=vss}
C {lab_pin.sym} 1380 -80 0 1 {name=l272 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 1400 -100 0 0 0.2 0.2 {}
T {probed fingers: one finger of the diode, its cascode, and one always-on quarter of output 0 with its cascode, each named alone so the probes bench can read its operating point (the rest of each array beside it)} -1400 -1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -860 0 0 {name=MPm_in W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -860 0 0 {name=lq1 lab=iref}
C {lab_pin.sym} -1180 -890 0 1 {name=lq2 lab=vdd}
C {lab_pin.sym} -1180 -830 0 1 {name=lq3 lab=x_in}
N -1180 -860 -1140 -860 {lab=vdd}
C {lab_pin.sym} -1140 -860 0 1 {name=lq4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -760 0 0 {name=MPc_in W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -760 0 0 {name=lq5 lab=vcp}
C {lab_pin.sym} -1180 -790 0 1 {name=lq6 lab=x_in}
C {lab_pin.sym} -1180 -730 0 1 {name=lq7 lab=iref}
N -1180 -760 -1140 -760 {lab=vdd}
C {lab_pin.sym} -1140 -760 0 1 {name=lq8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -1620 0 0 {name=MPm_0 W=7.5 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -1620 0 0 {name=lq9 lab=gp}
C {lab_pin.sym} -1180 -1650 0 1 {name=lq10 lab=vdd}
C {lab_pin.sym} -1180 -1590 0 1 {name=lq11 lab=x0[0]}
N -1180 -1620 -1140 -1620 {lab=vdd}
C {lab_pin.sym} -1140 -1620 0 1 {name=lq12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -1500 0 0 {name=MPc_0 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1220 -1500 0 0 {name=lq13 lab=vcp}
C {lab_pin.sym} -1180 -1530 0 1 {name=lq14 lab=x0[0]}
C {lab_pin.sym} -1180 -1470 0 1 {name=lq15 lab=iout0}
N -1180 -1500 -1140 -1500 {lab=vdd}
C {lab_pin.sym} -1140 -1500 0 1 {name=lq16 lab=vdd}
