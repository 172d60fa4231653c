v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Settle: holds the filter's bypass closed (fast = 1) until the output current has sat inside a window around the diode's for a settling delay and a restart delay has run since the wake, and while hold = 1 and a short delay after it falls} -400 -1160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -1080 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -1050 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1020 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -990 0 0 {name=p4 lab=gp}
C {ipin.sym} -400 -960 0 0 {name=p5 lab=ena}
C {ipin.sym} -400 -930 0 0 {name=p6 lab=enb}
C {opin.sym} -400 -900 0 0 {name=p7 lab=fast}
C {ipin.sym} -400 -870 0 0 {name=p8 lab=hold}
C {ipin.sym} -400 -840 0 0 {name=p9 lab=vcp}
T {window: 1 uA copies of the diode (iref) and of the outputs (gp)} -40 -1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1060 0 0 {name=MPd W=3 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -1060 0 0 {name=l1 lab=ird}
C {lab_pin.sym} 20 -1090 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -1030 0 1 {name=l3 lab=nd}
N 20 -1060 60 -1060 {lab=vdd}
C {lab_pin.sym} 60 -1060 0 1 {name=l4 lab=vdd}
T {3/5: 1/10 of the diode's current, lagged; same L as the mirror for the same Vt} 80 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -960 0 0 {name=MNd W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -960 0 0 {name=l5 lab=nd}
C {lab_pin.sym} 20 -990 0 1 {name=l6 lab=nd}
C {lab_pin.sym} 20 -930 0 1 {name=l7 lab=vss}
N 20 -960 60 -960 {lab=vss}
C {lab_pin.sym} 60 -960 0 1 {name=l8 lab=vss}
T {3/6: reference sink diode, long for matching} 80 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -1060 0 0 {name=MPh W=3 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1060 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 460 -1090 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 -1030 0 1 {name=l11 lab=hi}
N 460 -1060 500 -1060 {lab=vdd}
C {lab_pin.sym} 500 -1060 0 1 {name=l12 lab=vdd}
T {3/5: 1/10 copy of an output device} 520 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -960 0 0 {name=MNh W=3.38 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -960 0 0 {name=l13 lab=nd}
C {lab_pin.sym} 460 -990 0 1 {name=l14 lab=hi}
C {lab_pin.sym} 460 -930 0 1 {name=l15 lab=vss}
N 460 -960 500 -960 {lab=vss}
C {lab_pin.sym} 500 -960 0 1 {name=l16 lab=vss}
T {3.38/6: 1.125 x MNd, hi rises above +12.5 %} 520 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -860 0 0 {name=MNhx W=0.42 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -860 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 460 -890 0 1 {name=l18 lab=hi}
C {lab_pin.sym} 460 -830 0 1 {name=l19 lab=hx}
N 460 -860 500 -860 {lab=vss}
C {lab_pin.sym} 500 -860 0 1 {name=l20 lab=vss}
T {0.42/12: adds about 0.07 x while settled, exit near +19.5 % (hysteresis)} 520 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -760 0 0 {name=MNhs W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -760 0 0 {name=l21 lab=fastb}
C {lab_pin.sym} 460 -790 0 1 {name=l22 lab=hx}
C {lab_pin.sym} 460 -730 0 1 {name=l23 lab=vss}
N 460 -760 500 -760 {lab=vss}
C {lab_pin.sym} 500 -760 0 1 {name=l24 lab=vss}
T {0.42/0.5: switch of the hysteresis leg} 520 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1060 0 0 {name=MPl W=3 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -1060 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 900 -1090 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 900 -1030 0 1 {name=l27 lab=lo}
N 900 -1060 940 -1060 {lab=vdd}
C {lab_pin.sym} 940 -1060 0 1 {name=l28 lab=vdd}
T {3/5: 1/10 copy of an output device} 960 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -960 0 0 {name=MNl W=2.41 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -960 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 900 -990 0 1 {name=l30 lab=lo}
C {lab_pin.sym} 900 -930 0 1 {name=l31 lab=vss}
N 900 -960 940 -960 {lab=vss}
C {lab_pin.sym} 940 -960 0 1 {name=l32 lab=vss}
T {2.41/6: 0.805 x MNd, lo falls below -19.5 % once settled} 960 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -860 0 0 {name=MNlx W=0.42 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -860 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 900 -890 0 1 {name=l34 lab=lo}
C {lab_pin.sym} 900 -830 0 1 {name=l35 lab=lx}
N 900 -860 940 -860 {lab=vss}
C {lab_pin.sym} 940 -860 0 1 {name=l36 lab=vss}
T {0.42/12: adds about 0.07 x while fast = 1, entry at -12.5 % (hysteresis)} 960 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -760 0 0 {name=MNls W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -760 0 0 {name=l37 lab=fast}
C {lab_pin.sym} 900 -790 0 1 {name=l38 lab=lx}
C {lab_pin.sym} 900 -730 0 1 {name=l39 lab=vss}
N 900 -760 940 -760 {lab=vss}
C {lab_pin.sym} 940 -760 0 1 {name=l40 lab=vss}
T {0.42/0.5: switch of the hysteresis leg} 960 -780 0 0 0.2 0.2 {}
T {sleep: window nodes at their out-of-window rail, no current} 1280 -1140 0 0 0.3 0.3 {}
T {lag on the reference copy: a loop still moving keeps the window open} 1720 -1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -1060 0 0 {name=MNlag W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -1060 0 0 {name=l41 lab=ena}
C {lab_pin.sym} 1780 -1090 0 1 {name=l42 lab=iref}
C {lab_pin.sym} 1780 -1030 0 1 {name=l43 lab=ird}
N 1780 -1060 1820 -1060 {lab=vss}
C {lab_pin.sym} 1820 -1060 0 1 {name=l44 lab=vss}
T {0.42/16: about 0.6 MOhm; with MPlag and MPd's gate a lag near 0.15 us, shorter than the loop's 0.23 us settling} 1840 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -960 0 0 {name=MPlag W=3 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -960 0 0 {name=l45 lab=ird}
C {lab_pin.sym} 1780 -990 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1780 -930 0 1 {name=l47 lab=vdd}
N 1780 -960 1820 -960 {lab=vdd}
C {lab_pin.sym} 1820 -960 0 1 {name=l48 lab=vdd}
T {3/5: gate capacitance to vdd for the lag, as MPd's own} 1840 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -860 0 0 {name=MPrz W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -860 0 0 {name=l49 lab=ena}
C {lab_pin.sym} 1780 -890 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1780 -830 0 1 {name=l51 lab=ird}
N 1780 -860 1820 -860 {lab=vdd}
C {lab_pin.sym} 1820 -860 0 1 {name=l52 lab=vdd}
T {0.42/0.5: ird to vdd in sleep, where MNlag is off} 1840 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -1060 0 0 {name=MNdz W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -1060 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1340 -1090 0 1 {name=l54 lab=nd}
C {lab_pin.sym} 1340 -1030 0 1 {name=l55 lab=vss}
N 1340 -1060 1380 -1060 {lab=vss}
C {lab_pin.sym} 1380 -1060 0 1 {name=l56 lab=vss}
T {0.42/0.5: nd to vss in sleep, stops every copy's sink} 1400 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -960 0 0 {name=MNhz W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -960 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 1340 -990 0 1 {name=l58 lab=hi}
C {lab_pin.sym} 1340 -930 0 1 {name=l59 lab=vss}
N 1340 -960 1380 -960 {lab=vss}
C {lab_pin.sym} 1380 -960 0 1 {name=l60 lab=vss}
T {0.42/0.5: hi to vss in sleep} 1400 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -860 0 0 {name=MPlz W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -860 0 0 {name=l61 lab=ena}
C {lab_pin.sym} 1340 -890 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1340 -830 0 1 {name=l63 lab=lo}
N 1340 -860 1380 -860 {lab=vdd}
C {lab_pin.sym} 1380 -860 0 1 {name=l64 lab=vdd}
T {0.42/0.5: lo to vdd in sleep} 1400 -880 0 0 0.2 0.2 {}
T {in-window decision: inw = not (hi or not lo or enb)} -40 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -580 0 0 {name=MPil W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -580 0 0 {name=l65 lab=lo}
C {lab_pin.sym} 20 -610 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 -550 0 1 {name=l67 lab=lob}
N 20 -580 60 -580 {lab=vdd}
C {lab_pin.sym} 60 -580 0 1 {name=l68 lab=vdd}
T {0.42/0.5: inverter, minimum} 80 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MNil W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l69 lab=lo}
C {lab_pin.sym} 20 -510 0 1 {name=l70 lab=lob}
C {lab_pin.sym} 20 -450 0 1 {name=l71 lab=vss}
N 20 -480 60 -480 {lab=vss}
C {lab_pin.sym} 60 -480 0 1 {name=l72 lab=vss}
T {0.42/0.5: inverter, minimum} 80 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -580 0 0 {name=MPn1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -580 0 0 {name=l73 lab=hi}
C {lab_pin.sym} 460 -610 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 460 -550 0 1 {name=l75 lab=n1}
N 460 -580 500 -580 {lab=vdd}
C {lab_pin.sym} 500 -580 0 1 {name=l76 lab=vdd}
T {0.84/0.5: NOR3 series PMOS, doubled for the stack} 520 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -480 0 0 {name=MPn2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l77 lab=lob}
C {lab_pin.sym} 460 -510 0 1 {name=l78 lab=n1}
C {lab_pin.sym} 460 -450 0 1 {name=l79 lab=n2}
N 460 -480 500 -480 {lab=vdd}
C {lab_pin.sym} 500 -480 0 1 {name=l80 lab=vdd}
T {0.84/0.5: NOR3 series PMOS} 520 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -380 0 0 {name=MPn3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -380 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 460 -410 0 1 {name=l82 lab=n2}
C {lab_pin.sym} 460 -350 0 1 {name=l83 lab=inw}
N 460 -380 500 -380 {lab=vdd}
C {lab_pin.sym} 500 -380 0 1 {name=l84 lab=vdd}
T {0.84/0.5: NOR3 series PMOS} 520 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -580 0 0 {name=MNn1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -580 0 0 {name=l85 lab=hi}
C {lab_pin.sym} 900 -610 0 1 {name=l86 lab=inw}
C {lab_pin.sym} 900 -550 0 1 {name=l87 lab=vss}
N 900 -580 940 -580 {lab=vss}
C {lab_pin.sym} 940 -580 0 1 {name=l88 lab=vss}
T {0.42/0.5: NOR3 pull-down} 960 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -480 0 0 {name=MNn2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -480 0 0 {name=l89 lab=lob}
C {lab_pin.sym} 900 -510 0 1 {name=l90 lab=inw}
C {lab_pin.sym} 900 -450 0 1 {name=l91 lab=vss}
N 900 -480 940 -480 {lab=vss}
C {lab_pin.sym} 940 -480 0 1 {name=l92 lab=vss}
T {0.42/0.5: NOR3 pull-down} 960 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -380 0 0 {name=MNn3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -380 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 900 -410 0 1 {name=l94 lab=inw}
C {lab_pin.sym} 900 -350 0 1 {name=l95 lab=vss}
N 900 -380 940 -380 {lab=vss}
C {lab_pin.sym} 940 -380 0 1 {name=l96 lab=vss}
T {0.42/0.5: NOR3 pull-down} 960 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -580 0 0 {name=MPiw W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -580 0 0 {name=l97 lab=inw}
C {lab_pin.sym} 1340 -610 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1340 -550 0 1 {name=l99 lab=outw}
N 1340 -580 1380 -580 {lab=vdd}
C {lab_pin.sym} 1380 -580 0 1 {name=l100 lab=vdd}
T {0.42/0.5: inverter, outw = 1 outside the window} 1400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -480 0 0 {name=MNiw W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -480 0 0 {name=l101 lab=inw}
C {lab_pin.sym} 1340 -510 0 1 {name=l102 lab=outw}
C {lab_pin.sym} 1340 -450 0 1 {name=l103 lab=vss}
N 1340 -480 1380 -480 {lab=vss}
C {lab_pin.sym} 1380 -480 0 1 {name=l104 lab=vss}
T {0.42/0.5: inverter, minimum} 1400 -500 0 0 0.2 0.2 {}
T {settling delay: charged while inside, cleared at once outside} -40 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPt W=2.5 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l105 lab=iref}
C {lab_pin.sym} 20 -230 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l107 lab=tp}
N 20 -200 60 -200 {lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l108 lab=vdd}
T {2.5/10: about 1/12 of the diode's current from iref, so gp carries no extra load; 2.5 wide (1.5 before) keeps t_open under 2.5 us on the drawn macro, whose wiring slows the window and fast} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPts W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l109 lab=outw}
C {lab_pin.sym} 20 -130 0 1 {name=l110 lab=tp}
C {lab_pin.sym} 20 -70 0 1 {name=l111 lab=tim}
N 20 -100 60 -100 {lab=vdd}
C {lab_pin.sym} 60 -100 0 1 {name=l112 lab=vdd}
T {0.42/0.5: passes the timer current while inside the window} 80 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MNtd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -200 0 0 {name=l113 lab=outw}
C {lab_pin.sym} 460 -230 0 1 {name=l114 lab=tim}
C {lab_pin.sym} 460 -170 0 1 {name=l115 lab=vss}
N 460 -200 500 -200 {lab=vss}
C {lab_pin.sym} 500 -200 0 1 {name=l116 lab=vss}
T {1/0.15: clears the delay capacitor at once outside the window} 520 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=MPct W=8 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -200 0 0 {name=l117 lab=tim}
C {lab_pin.sym} 900 -230 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 900 -170 0 1 {name=l119 lab=vss}
N 900 -200 940 -200 {lab=vss}
C {lab_pin.sym} 940 -200 0 1 {name=l120 lab=vss}
T {8/8: the delay's capacitor, gate over an n-well held at vss (accumulation, about 0.55 pF, no extra device kind)} 960 -220 0 0 0.2 0.2 {}
T {Schmitt trigger on the delay} 1280 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -200 0 0 {name=MPs1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -200 0 0 {name=l121 lab=tim}
C {lab_pin.sym} 1340 -230 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1340 -170 0 1 {name=l123 lab=sp}
N 1340 -200 1380 -200 {lab=vdd}
C {lab_pin.sym} 1380 -200 0 1 {name=l124 lab=vdd}
T {0.42/0.5: Schmitt stack} 1400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=MPs2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 0 {name=l125 lab=tim}
C {lab_pin.sym} 1340 -130 0 1 {name=l126 lab=sp}
C {lab_pin.sym} 1340 -70 0 1 {name=l127 lab=sch}
N 1340 -100 1380 -100 {lab=vdd}
C {lab_pin.sym} 1380 -100 0 1 {name=l128 lab=vdd}
T {0.42/0.5: Schmitt stack} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=MPsf W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l129 lab=sch}
C {lab_pin.sym} 1340 -30 0 1 {name=l130 lab=sp}
C {lab_pin.sym} 1340 30 0 1 {name=l131 lab=vss}
N 1340 0 1380 0 {lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l132 lab=vdd}
T {0.42/0.5: Schmitt feedback, hysteresis for a slow ramp} 1400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=MNs1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -200 0 0 {name=l133 lab=tim}
C {lab_pin.sym} 1780 -230 0 1 {name=l134 lab=sn}
C {lab_pin.sym} 1780 -170 0 1 {name=l135 lab=vss}
N 1780 -200 1820 -200 {lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l136 lab=vss}
T {0.42/0.5: Schmitt stack} 1840 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -100 0 0 {name=MNs2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -100 0 0 {name=l137 lab=tim}
C {lab_pin.sym} 1780 -130 0 1 {name=l138 lab=sch}
C {lab_pin.sym} 1780 -70 0 1 {name=l139 lab=sn}
N 1780 -100 1820 -100 {lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l140 lab=vss}
T {0.42/0.5: Schmitt stack} 1840 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MNsf W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 0 0 0 {name=l141 lab=sch}
C {lab_pin.sym} 1780 -30 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1780 30 0 1 {name=l143 lab=sn}
N 1780 0 1820 0 {lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l144 lab=vss}
T {0.42/0.5: Schmitt feedback} 1840 -20 0 0 0.2 0.2 {}
T {fast driver: rises at once, falls slowly to inject little charge into the chain} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MPsi W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l145 lab=sch}
C {lab_pin.sym} 20 150 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 20 210 0 1 {name=l147 lab=schb}
N 20 180 60 180 {lab=vdd}
C {lab_pin.sym} 60 180 0 1 {name=l148 lab=vdd}
T {0.42/0.5: inverter, schb = 1 once the delay ran out} 80 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNsi W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l149 lab=sch}
C {lab_pin.sym} 20 250 0 1 {name=l150 lab=schb}
C {lab_pin.sym} 20 310 0 1 {name=l151 lab=vss}
N 20 280 60 280 {lab=vss}
C {lab_pin.sym} 60 280 0 1 {name=l152 lab=vss}
T {0.42/0.5: inverter, minimum} 80 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 180 0 0 {name=MPf W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 180 0 0 {name=l153 lab=schb}
C {lab_pin.sym} 460 150 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 460 210 0 1 {name=l155 lab=fast}
N 460 180 500 180 {lab=vdd}
C {lab_pin.sym} 500 180 0 1 {name=l156 lab=vdd}
T {0.84/0.5: closes the bypass quickly (drives 24 switch gates)} 520 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 280 0 0 {name=MNf W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l157 lab=schb}
C {lab_pin.sym} 460 250 0 1 {name=l158 lab=fast}
C {lab_pin.sym} 460 310 0 1 {name=l159 lab=fm}
N 460 280 500 280 {lab=vss}
C {lab_pin.sym} 500 280 0 1 {name=l160 lab=vss}
T {0.42/0.5: pull-down switch, on once the long delay ran out} 520 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 380 0 0 {name=MNfl W=0.42 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 380 0 0 {name=l161 lab=nd}
C {lab_pin.sym} 460 350 0 1 {name=l162 lab=fl}
C {lab_pin.sym} 460 410 0 1 {name=l163 lab=vss}
N 460 380 500 380 {lab=vss}
C {lab_pin.sym} 500 380 0 1 {name=l164 lab=vss}
T {0.42/6: current-starved pull-down (copy of MNd), fast falls in about 0.2 us: the switches give most of their charge back to the diode} 520 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 180 0 0 {name=MPfi W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 180 0 0 {name=l165 lab=fast}
C {lab_pin.sym} 900 150 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 900 210 0 1 {name=l167 lab=fastb}
N 900 180 940 180 {lab=vdd}
C {lab_pin.sym} 940 180 0 1 {name=l168 lab=vdd}
T {0.42/0.5: inverter for the hysteresis legs} 960 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 280 0 0 {name=MNfi W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 280 0 0 {name=l169 lab=fast}
C {lab_pin.sym} 900 250 0 1 {name=l170 lab=fastb}
C {lab_pin.sym} 900 310 0 1 {name=l171 lab=vss}
N 900 280 940 280 {lab=vss}
C {lab_pin.sym} 940 280 0 1 {name=l172 lab=vss}
T {0.42/0.5: inverter, minimum} 960 260 0 0 0.2 0.2 {}
T {hold: fast = 1 while hold = 1 (MPfh, within a few ns), then a short delay (about 0.3 us) before the bypass opens; the long timer is left alone, so after a hold only the short delay runs} -40 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MPth W=1.5 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l201 lab=iref}
C {lab_pin.sym} 20 550 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 20 610 0 1 {name=l203 lab=tq}
N 20 580 60 580 {lab=vdd}
C {lab_pin.sym} 60 580 0 1 {name=l204 lab=vdd}
T {1.5/10: 0.6 times MPt's current (about 0.4 uA at tt), from iref like it, so both delays track iref alike} 80 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MPtsh W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l205 lab=hold}
C {lab_pin.sym} 20 650 0 1 {name=l206 lab=tq}
C {lab_pin.sym} 20 710 0 1 {name=l207 lab=tsh}
N 20 680 60 680 {lab=vdd}
C {lab_pin.sym} 60 680 0 1 {name=l208 lab=vdd}
T {0.42/0.5: passes the short timer current while hold = 0} 80 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 580 0 0 {name=MNthd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 580 0 0 {name=l209 lab=hold}
C {lab_pin.sym} 460 550 0 1 {name=l210 lab=tsh}
C {lab_pin.sym} 460 610 0 1 {name=l211 lab=vss}
N 460 580 500 580 {lab=vss}
C {lab_pin.sym} 500 580 0 1 {name=l212 lab=vss}
T {1/0.15: clears the short delay at once while hold = 1 (fast rises within ns)} 520 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 680 0 0 {name=MNthz W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 680 0 0 {name=l213 lab=edb}
C {lab_pin.sym} 460 650 0 1 {name=l214 lab=tsh}
C {lab_pin.sym} 460 710 0 1 {name=l215 lab=vss}
N 460 680 500 680 {lab=vss}
C {lab_pin.sym} 500 680 0 1 {name=l216 lab=vss}
T {0.42/0.5: tsh to vss in sleep and until the restart delay ran out (edb = 1), where MPth is off or must not yet count} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 580 0 0 {name=MPcs W=4.5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 580 0 0 {name=l217 lab=tsh}
C {lab_pin.sym} 900 550 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 900 610 0 1 {name=l219 lab=vss}
N 900 580 940 580 {lab=vss}
C {lab_pin.sym} 940 580 0 1 {name=l220 lab=vss}
T {4.5/4: the short delay's capacitor, gate over an n-well at vss (about 0.15 pF): about 0.22 us to the inverter's threshold at 0.4 uA, then the slow fall of fast, 0.33 us in all at tt (at least 0.2 us at the fastest corner, at most 0.6)} 960 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 580 0 0 {name=MPq1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 580 0 0 {name=l221 lab=tsh}
C {lab_pin.sym} 1340 550 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1340 610 0 1 {name=l223 lab=tshb}
N 1340 580 1380 580 {lab=vdd}
C {lab_pin.sym} 1380 580 0 1 {name=l224 lab=vdd}
T {0.42/0.5: inverter, threshold near 0.75 V on the ramp (about 3 V/us, through in ns: no Schmitt needed), minimum} 1400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 680 0 0 {name=MNq1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 680 0 0 {name=l225 lab=tsh}
C {lab_pin.sym} 1340 650 0 1 {name=l226 lab=tshb}
C {lab_pin.sym} 1340 710 0 1 {name=l227 lab=vss}
N 1340 680 1380 680 {lab=vss}
C {lab_pin.sym} 1380 680 0 1 {name=l228 lab=vss}
T {0.42/0.5: inverter, minimum} 1400 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 580 0 0 {name=MPq2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 580 0 0 {name=l229 lab=tshb}
C {lab_pin.sym} 1780 550 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1780 610 0 1 {name=l231 lab=hd}
N 1780 580 1820 580 {lab=vdd}
C {lab_pin.sym} 1820 580 0 1 {name=l232 lab=vdd}
T {0.42/0.5: inverter, hd = 1 once the short delay ran out} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 680 0 0 {name=MNq2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 680 0 0 {name=l233 lab=tshb}
C {lab_pin.sym} 1780 650 0 1 {name=l234 lab=hd}
C {lab_pin.sym} 1780 710 0 1 {name=l235 lab=vss}
N 1780 680 1820 680 {lab=vss}
C {lab_pin.sym} 1820 680 0 1 {name=l236 lab=vss}
T {0.42/0.5: inverter, minimum} 1840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MPfh W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l237 lab=hd}
C {lab_pin.sym} 20 790 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 20 850 0 1 {name=l239 lab=fast}
N 20 820 60 820 {lab=vdd}
C {lab_pin.sym} 60 820 0 1 {name=l240 lab=vdd}
T {0.84/0.5: closes the bypass while hold = 1 or the short delay runs, as MPf} 80 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 820 0 0 {name=MNfh W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 820 0 0 {name=l241 lab=hd}
C {lab_pin.sym} 460 790 0 1 {name=l242 lab=fm}
C {lab_pin.sym} 460 850 0 1 {name=l243 lab=fl}
N 460 820 500 820 {lab=vss}
C {lab_pin.sym} 500 820 0 1 {name=l244 lab=vss}
T {0.42/0.5: pull-down switch in series with MNf, on once the short delay ran out} 520 800 0 0 0.2 0.2 {}
T {restart delay: after every wake, however short the sleep before it, the short delay (and so the bypass) waits until the loop has restarted and settled; timed on a copy of the loop's own current from the wake edge, not from the window's entry, which comes early when gp was left near its level} -40 940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1020 0 0 {name=MPte W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1020 0 0 {name=l245 lab=vcp}
C {lab_pin.sym} 20 990 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 20 1050 0 1 {name=l247 lab=te}
N 20 1020 60 1020 {lab=vdd}
C {lab_pin.sym} 60 1020 0 1 {name=l248 lab=vdd}
T {0.42/20: a copy of the Sooch diode MPs (vcp, the loop's current) about 1/40 of its 5 uA: charges te after the wake; vcp stays at vdd until the loop runs, and every corner's loop current is alike, so the delay's spread across corners is set by MNce and the inverter} 80 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1020 0 0 {name=MNtez W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 0 {name=l249 lab=enb}
C {lab_pin.sym} 460 990 0 1 {name=l250 lab=te}
C {lab_pin.sym} 460 1050 0 1 {name=l251 lab=vss}
N 460 1020 500 1020 {lab=vss}
C {lab_pin.sym} 500 1020 0 1 {name=l252 lab=vss}
T {2/0.15: empties te within a few ns of enb rising, so a sleep that gets through the deglitch at all restarts the whole delay (the loop's own sleep switches are 1/0.15)} 520 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1020 0 0 {name=MPce W=8 L=3.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1020 0 0 {name=l253 lab=te}
C {lab_pin.sym} 900 990 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 900 1050 0 1 {name=l255 lab=vss}
N 900 1020 940 1020 {lab=vss}
C {lab_pin.sym} 940 1020 0 1 {name=l256 lab=vss}
T {8/3.1: the delay's fixed capacitance, as MPct (gate over an n-well at vss, about 0.2 pF); with MNce it sets the delay: on the drawn macro the bypass opens 2.2 to 2.8 us after a short low at every crossing of supply and temperature, and t_open stays under 2.5 us at tt, ss_cold and ff_hot} 960 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1020 0 0 {name=MPe1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1020 0 0 {name=l257 lab=te}
C {lab_pin.sym} 1340 990 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 1340 1050 0 1 {name=l259 lab=edb}
N 1340 1020 1380 1020 {lab=vdd}
C {lab_pin.sym} 1380 1020 0 1 {name=l260 lab=vdd}
T {0.42/0.5: inverter on te, its PMOS a nineteenth of the NMOS, so its threshold sits near the NMOS threshold and rises only about 0.04 V from 1.62 to 1.98 V: the delay no longer ends earlier at low supply} 1400 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1020 0 0 {name=MNe1 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 1020 0 0 {name=l261 lab=te}
C {lab_pin.sym} 1780 990 0 1 {name=l262 lab=edb}
C {lab_pin.sym} 1780 1050 0 1 {name=l263 lab=vss}
N 1780 1020 1820 1020 {lab=vss}
C {lab_pin.sym} 1820 1020 0 1 {name=l264 lab=vss}
T {8/0.5: inverter, edb = 1 while te is below its threshold; wide so the threshold follows the NMOS, not the supply} 1840 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1020 0 0 {name=MNce W=8 L=9.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1020 0 0 {name=l265 lab=te}
C {lab_pin.sym} 2220 990 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 2220 1050 0 1 {name=l267 lab=vss}
N 2220 1020 2260 1020 {lab=vss}
C {lab_pin.sym} 2260 1020 0 1 {name=l268 lab=vss}
T {8/9.4: the delay's inversion capacitor (gate over the substrate, about 0.65 pF once inverted): it takes charge only once te passes the NMOS threshold, so the delay is longest at fast process and 85 C, where the loop restarts slowest, and shortest at slow NMOS and -40 C, where the loop restarts fastest} 2280 1000 0 0 0.2 0.2 {}
