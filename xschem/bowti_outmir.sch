v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Distribution mirror: iref diode, filtered gate line gp with its bypass, four cascoded PMOS outputs, sleep clamps} -400 -960 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=MPm_in W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -860 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -890 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=x_in}
N 20 -860 60 -860 {lab=vdd}
C {lab_pin.sym} 60 -860 0 1 {name=l4 lab=vdd}
T {30/5: 150 um2 each for the 3 % branch match at 3 sigma; Vov about 0.2 V at 10 uA} 80 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MPc_in W=80 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -760 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 20 -790 0 1 {name=l6 lab=x_in}
C {lab_pin.sym} 20 -730 0 1 {name=l7 lab=iref}
N 20 -760 60 -760 {lab=vdd}
C {lab_pin.sym} 60 -760 0 1 {name=l8 lab=vdd}
T {80/0.5: wide cascode, small |Vgs|: the mirror device keeps >= 100 mV at ss 1.62 V with vcp high enough for the Sooch sink} 80 -780 0 0 0.2 0.2 {}
T {output 0} 400 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -860 0 0 {name=MPm_0 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -860 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 460 -890 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 -830 0 1 {name=l11 lab=x0}
N 460 -860 500 -860 {lab=vdd}
C {lab_pin.sym} 500 -860 0 1 {name=l12 lab=vdd}
T {30/5: copy of MPm_in, gate on the filtered line gp} 520 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -760 0 0 {name=MPc_0 W=80 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -760 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 460 -790 0 1 {name=l14 lab=x0}
C {lab_pin.sym} 460 -730 0 1 {name=l15 lab=iout0}
N 460 -760 500 -760 {lab=vdd}
C {lab_pin.sym} 500 -760 0 1 {name=l16 lab=vdd}
T {80/0.5: as MPc_in, same Vds on both mirror devices} 520 -780 0 0 0.2 0.2 {}
T {output 1} 840 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -860 0 0 {name=MPm_1 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -860 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 900 -890 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 -830 0 1 {name=l19 lab=x1}
N 900 -860 940 -860 {lab=vdd}
C {lab_pin.sym} 940 -860 0 1 {name=l20 lab=vdd}
T {30/5: copy of MPm_in, gate on the filtered line gp} 960 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -760 0 0 {name=MPc_1 W=80 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -760 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 900 -790 0 1 {name=l22 lab=x1}
C {lab_pin.sym} 900 -730 0 1 {name=l23 lab=iout1}
N 900 -760 940 -760 {lab=vdd}
C {lab_pin.sym} 940 -760 0 1 {name=l24 lab=vdd}
T {80/0.5: as MPc_in, same Vds on both mirror devices} 960 -780 0 0 0.2 0.2 {}
T {output 2} 1280 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -860 0 0 {name=MPm_2 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -860 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 1340 -890 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1340 -830 0 1 {name=l27 lab=x2}
N 1340 -860 1380 -860 {lab=vdd}
C {lab_pin.sym} 1380 -860 0 1 {name=l28 lab=vdd}
T {30/5: copy of MPm_in, gate on the filtered line gp} 1400 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -760 0 0 {name=MPc_2 W=80 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -760 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} 1340 -790 0 1 {name=l30 lab=x2}
C {lab_pin.sym} 1340 -730 0 1 {name=l31 lab=iout2}
N 1340 -760 1380 -760 {lab=vdd}
C {lab_pin.sym} 1380 -760 0 1 {name=l32 lab=vdd}
T {80/0.5: as MPc_in, same Vds on both mirror devices} 1400 -780 0 0 0.2 0.2 {}
T {output 3} 1720 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -860 0 0 {name=MPm_3 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -860 0 0 {name=l33 lab=gp}
C {lab_pin.sym} 1780 -890 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1780 -830 0 1 {name=l35 lab=x3}
N 1780 -860 1820 -860 {lab=vdd}
C {lab_pin.sym} 1820 -860 0 1 {name=l36 lab=vdd}
T {30/5: copy of MPm_in, gate on the filtered line gp} 1840 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -760 0 0 {name=MPc_3 W=80 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -760 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 1780 -790 0 1 {name=l38 lab=x3}
C {lab_pin.sym} 1780 -730 0 1 {name=l39 lab=iout3}
N 1780 -760 1820 -760 {lab=vdd}
C {lab_pin.sym} 1820 -760 0 1 {name=l40 lab=vdd}
T {80/0.5: as MPc_in, same Vds on both mirror devices} 1840 -780 0 0 0.2 0.2 {}
T {filter chain iref to gp, gates at ena while awake} -40 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNr_in W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l41 lab=ena}
C {lab_pin.sym} 20 -590 0 1 {name=l42 lab=iref}
C {lab_pin.sym} 20 -530 0 1 {name=l43 lab=r[1]}
N 20 -560 60 -560 {lab=vss}
C {lab_pin.sym} 60 -560 0 1 {name=l44 lab=vss}
T {0.42/16: one of 24 in series, about 0.6 MOhm each at tt; 24 x 0.6 MOhm with the gate load on gp puts the pole near 1 kHz} 80 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -560 0 0 {name=MNr[2:23] W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -560 0 0 {name=l45 lab=ena}
C {lab_pin.sym} 460 -590 0 1 {name=l46 lab=r[1:22]}
C {lab_pin.sym} 460 -530 0 1 {name=l47 lab=r[2:23]}
N 460 -560 500 -560 {lab=vss}
C {lab_pin.sym} 500 -560 0 1 {name=l48 lab=vss}
T {0.42/16: the chain's middle; L near 16 keeps each device inside the model's range at ss} 520 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -560 0 0 {name=MNr_gp W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -560 0 0 {name=l49 lab=ena}
C {lab_pin.sym} 900 -590 0 1 {name=l50 lab=r[23]}
C {lab_pin.sym} 900 -530 0 1 {name=l51 lab=gp}
N 900 -560 940 -560 {lab=vss}
C {lab_pin.sym} 940 -560 0 1 {name=l52 lab=vss}
T {0.42/16: last of the chain; few long devices keep gp's leakage error (I x R x N / 2) small} 960 -580 0 0 0.2 0.2 {}
T {bypass: every fourth chain node and gp to the diode while fast = 1; the three between follow within 0.3 us} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MNb4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l53 lab=fast}
C {lab_pin.sym} 20 -410 0 1 {name=l54 lab=r[4]}
C {lab_pin.sym} 20 -350 0 1 {name=l55 lab=iref}
N 20 -380 60 -380 {lab=vss}
C {lab_pin.sym} 60 -380 0 1 {name=l56 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 80 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -380 0 0 {name=MNb8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l57 lab=fast}
C {lab_pin.sym} 460 -410 0 1 {name=l58 lab=r[8]}
C {lab_pin.sym} 460 -350 0 1 {name=l59 lab=iref}
N 460 -380 500 -380 {lab=vss}
C {lab_pin.sym} 500 -380 0 1 {name=l60 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 520 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -380 0 0 {name=MNb12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -380 0 0 {name=l61 lab=fast}
C {lab_pin.sym} 900 -410 0 1 {name=l62 lab=r[12]}
C {lab_pin.sym} 900 -350 0 1 {name=l63 lab=iref}
N 900 -380 940 -380 {lab=vss}
C {lab_pin.sym} 940 -380 0 1 {name=l64 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -380 0 0 {name=MNb16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -380 0 0 {name=l65 lab=fast}
C {lab_pin.sym} 1340 -410 0 1 {name=l66 lab=r[16]}
C {lab_pin.sym} 1340 -350 0 1 {name=l67 lab=iref}
N 1340 -380 1380 -380 {lab=vss}
C {lab_pin.sym} 1380 -380 0 1 {name=l68 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 1400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -380 0 0 {name=MNb20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -380 0 0 {name=l69 lab=fast}
C {lab_pin.sym} 1780 -410 0 1 {name=l70 lab=r[20]}
C {lab_pin.sym} 1780 -350 0 1 {name=l71 lab=iref}
N 1780 -380 1820 -380 {lab=vss}
C {lab_pin.sym} 1820 -380 0 1 {name=l72 lab=vss}
T {0.42/0.15: every fourth node only; each switch opened injects its charge into the chain} 1840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -280 0 0 {name=MNbd W=0.42 L=0.15 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -280 0 0 {name=l73 lab=fast}
C {lab_pin.sym} 2220 -310 0 1 {name=l74 lab=iref}
C {lab_pin.sym} 2220 -250 0 1 {name=l75 lab=iref}
N 2220 -280 2260 -280 {lab=vss}
C {lab_pin.sym} 2260 -280 0 1 {name=l76 lab=vss}
T {0.42/0.15 x 18: the bypass column's dummies between the switches, both contacts on iref (capacitance only)} 2280 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -380 0 0 {name=MNb_gp W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -380 0 0 {name=l77 lab=fast}
C {lab_pin.sym} 2220 -410 0 1 {name=l78 lab=gp}
C {lab_pin.sym} 2220 -350 0 1 {name=l79 lab=iref}
N 2220 -380 2260 -380 {lab=vss}
C {lab_pin.sym} 2260 -380 0 1 {name=l80 lab=vss}
T {0.42/0.15: gp to the diode, so the line slews at the diode's speed} 2280 -400 0 0 0.2 0.2 {}
T {filter capacitor} 2600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -380 0 0 {name=MPcap W=20 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -380 0 0 {name=l81 lab=gp}
C {lab_pin.sym} 2660 -410 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2660 -350 0 1 {name=l83 lab=vdd}
N 2660 -380 2700 -380 {lab=vdd}
C {lab_pin.sym} 2700 -380 0 1 {name=l84 lab=vdd}
T {20/10: about 1.7 pF gate capacitance to vdd beside the 4 x 150 um2 output gates; to vdd so supply ripple rides on gp} 2720 -400 0 0 0.2 0.2 {}
T {sleep} -40 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPs_vpm W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l85 lab=ena}
C {lab_pin.sym} 20 -230 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l87 lab=iref}
N 20 -200 60 -200 {lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l88 lab=vdd}
T {1/0.5: diode gate to vdd in sleep, pA leak} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=MPs_gp W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -200 0 0 {name=l89 lab=ena}
C {lab_pin.sym} 460 -230 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 460 -170 0 1 {name=l91 lab=gp}
N 460 -200 500 -200 {lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l92 lab=vdd}
T {0.42/1: gp to vdd in sleep; the NMOS bypass cannot pull gp above vdd - Vt} 520 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MPs_vcp W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -200 0 0 {name=l93 lab=ena}
C {lab_pin.sym} 900 -230 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 900 -170 0 1 {name=l95 lab=vcp}
N 900 -200 940 -200 {lab=vdd}
C {lab_pin.sym} 940 -200 0 1 {name=l96 lab=vdd}
T {1/0.5: vcp to vdd in sleep, pA leak} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNs_0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 20 -110 0 1 {name=l98 lab=iout0}
C {lab_pin.sym} 20 -50 0 1 {name=l99 lab=vss}
N 20 -80 60 -80 {lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l100 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 80 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -80 0 0 {name=MNs_1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 460 -110 0 1 {name=l102 lab=iout1}
C {lab_pin.sym} 460 -50 0 1 {name=l103 lab=vss}
N 460 -80 500 -80 {lab=vss}
C {lab_pin.sym} 500 -80 0 1 {name=l104 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 520 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -80 0 0 {name=MNs_2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -80 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 900 -110 0 1 {name=l106 lab=iout2}
C {lab_pin.sym} 900 -50 0 1 {name=l107 lab=vss}
N 900 -80 940 -80 {lab=vss}
C {lab_pin.sym} 940 -80 0 1 {name=l108 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 960 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -80 0 0 {name=MNs_3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 1340 -110 0 1 {name=l110 lab=iout3}
C {lab_pin.sym} 1340 -50 0 1 {name=l111 lab=vss}
N 1340 -80 1380 -80 {lab=vss}
C {lab_pin.sym} 1380 -80 0 1 {name=l112 lab=vss}
T {0.42/1: next stage's diode gate to vss in sleep} 1400 -100 0 0 0.2 0.2 {}
