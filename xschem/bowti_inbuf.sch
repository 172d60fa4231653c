v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input buffers: hold and the eight code bits, each through two inverters onto vdd (same polarity, rail to rail)} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=hold}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=code0_0}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=code0_1}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=code1_0}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=code1_1}
C {ipin.sym} -400 -470 0 0 {name=p8 lab=code2_0}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=code2_1}
C {ipin.sym} -400 -410 0 0 {name=p10 lab=code3_0}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=code3_1}
C {opin.sym} -400 -350 0 0 {name=p12 lab=holdi}
C {opin.sym} -400 -320 0 0 {name=p13 lab=sel0_0}
C {opin.sym} -400 -290 0 0 {name=p14 lab=sel0_1}
C {opin.sym} -400 -260 0 0 {name=p15 lab=sel1_0}
C {opin.sym} -400 -230 0 0 {name=p16 lab=sel1_1}
C {opin.sym} -400 -200 0 0 {name=p17 lab=sel2_0}
C {opin.sym} -400 -170 0 0 {name=p18 lab=sel2_1}
C {opin.sym} -400 -140 0 0 {name=p19 lab=sel3_0}
C {opin.sym} -400 -110 0 0 {name=p20 lab=sel3_1}
T {Each input comes from the control logic on vccd (1.62 to 1.98 V), whose high level may lie 0.36 V below vdd.} -400 0 0 0 0.25 0.25 {}
T {The first inverter's PMOS is long so that with 0.36 V of gate drive it leaks about 0.06 nA at ff_hot (1 nA allowed).} -400 30 0 0 0.25 0.25 {}
T {The second inverter restores a full vdd swing into the load: about 5 fF of gate and 20 fF of wire.} -400 60 0 0 0.25 0.25 {}
T {holdi = hold, buffered on vdd} 1600 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -620 0 0 {name=MPa_hold W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -620 0 0 {name=l1 lab=hold}
C {lab_pin.sym} 1620 -650 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1620 -590 0 1 {name=l3 lab=hold_b}
N 1620 -620 1660 -620 {lab=vdd}
C {lab_pin.sym} 1660 -620 0 1 {name=l4 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA)} 1680 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -620 0 0 {name=MNa_hold W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -620 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 2420 -650 0 1 {name=l6 lab=hold_b}
C {lab_pin.sym} 2420 -590 0 1 {name=l7 lab=vss}
N 2420 -620 2460 -620 {lab=vss}
C {lab_pin.sym} 2460 -620 0 1 {name=l8 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak} 2480 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -620 0 0 {name=MPb_hold W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -620 0 0 {name=l9 lab=hold_b}
C {lab_pin.sym} 3220 -650 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 3220 -590 0 1 {name=l11 lab=holdi}
N 3220 -620 3260 -620 {lab=vdd}
C {lab_pin.sym} 3260 -620 0 1 {name=l12 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak} 3280 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -620 0 0 {name=MNb_hold W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -620 0 0 {name=l13 lab=hold_b}
C {lab_pin.sym} 4020 -650 0 1 {name=l14 lab=holdi}
C {lab_pin.sym} 4020 -590 0 1 {name=l15 lab=vss}
N 4020 -620 4060 -620 {lab=vss}
C {lab_pin.sym} 4060 -620 0 1 {name=l16 lab=vss}
T {0.42/0.35: as MPb; L for low leak} 4080 -640 0 0 0.2 0.2 {}
T {sel0_0 = code0_0, buffered on vdd} 1600 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=MPa_code0_0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -480 0 0 {name=l17 lab=code0_0}
C {lab_pin.sym} 1620 -510 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=l19 lab=code0_0_b}
N 1620 -480 1660 -480 {lab=vdd}
C {lab_pin.sym} 1660 -480 0 1 {name=l20 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -480 0 0 {name=MNa_code0_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -480 0 0 {name=l21 lab=code0_0}
C {lab_pin.sym} 2420 -510 0 1 {name=l22 lab=code0_0_b}
C {lab_pin.sym} 2420 -450 0 1 {name=l23 lab=vss}
N 2420 -480 2460 -480 {lab=vss}
C {lab_pin.sym} 2460 -480 0 1 {name=l24 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -480 0 0 {name=MPb_code0_0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -480 0 0 {name=l25 lab=code0_0_b}
C {lab_pin.sym} 3220 -510 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 3220 -450 0 1 {name=l27 lab=sel0_0}
N 3220 -480 3260 -480 {lab=vdd}
C {lab_pin.sym} 3260 -480 0 1 {name=l28 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -480 0 0 {name=MNb_code0_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -480 0 0 {name=l29 lab=code0_0_b}
C {lab_pin.sym} 4020 -510 0 1 {name=l30 lab=sel0_0}
C {lab_pin.sym} 4020 -450 0 1 {name=l31 lab=vss}
N 4020 -480 4060 -480 {lab=vss}
C {lab_pin.sym} 4060 -480 0 1 {name=l32 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 -500 0 0 0.2 0.2 {}
T {sel0_1 = code0_1, buffered on vdd} 1600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -340 0 0 {name=MPa_code0_1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -340 0 0 {name=l33 lab=code0_1}
C {lab_pin.sym} 1620 -370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 -310 0 1 {name=l35 lab=code0_1_b}
N 1620 -340 1660 -340 {lab=vdd}
C {lab_pin.sym} 1660 -340 0 1 {name=l36 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MNa_code0_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -340 0 0 {name=l37 lab=code0_1}
C {lab_pin.sym} 2420 -370 0 1 {name=l38 lab=code0_1_b}
C {lab_pin.sym} 2420 -310 0 1 {name=l39 lab=vss}
N 2420 -340 2460 -340 {lab=vss}
C {lab_pin.sym} 2460 -340 0 1 {name=l40 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -340 0 0 {name=MPb_code0_1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -340 0 0 {name=l41 lab=code0_1_b}
C {lab_pin.sym} 3220 -370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 3220 -310 0 1 {name=l43 lab=sel0_1}
N 3220 -340 3260 -340 {lab=vdd}
C {lab_pin.sym} 3260 -340 0 1 {name=l44 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -340 0 0 {name=MNb_code0_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -340 0 0 {name=l45 lab=code0_1_b}
C {lab_pin.sym} 4020 -370 0 1 {name=l46 lab=sel0_1}
C {lab_pin.sym} 4020 -310 0 1 {name=l47 lab=vss}
N 4020 -340 4060 -340 {lab=vss}
C {lab_pin.sym} 4060 -340 0 1 {name=l48 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 -360 0 0 0.2 0.2 {}
T {sel1_0 = code1_0, buffered on vdd} 1600 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPa_code1_0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l49 lab=code1_0}
C {lab_pin.sym} 1620 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 lab=code1_0_b}
N 1620 -200 1660 -200 {lab=vdd}
C {lab_pin.sym} 1660 -200 0 1 {name=l52 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MNa_code1_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l53 lab=code1_0}
C {lab_pin.sym} 2420 -230 0 1 {name=l54 lab=code1_0_b}
C {lab_pin.sym} 2420 -170 0 1 {name=l55 lab=vss}
N 2420 -200 2460 -200 {lab=vss}
C {lab_pin.sym} 2460 -200 0 1 {name=l56 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=MPb_code1_0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -200 0 0 {name=l57 lab=code1_0_b}
C {lab_pin.sym} 3220 -230 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 3220 -170 0 1 {name=l59 lab=sel1_0}
N 3220 -200 3260 -200 {lab=vdd}
C {lab_pin.sym} 3260 -200 0 1 {name=l60 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -200 0 0 {name=MNb_code1_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -200 0 0 {name=l61 lab=code1_0_b}
C {lab_pin.sym} 4020 -230 0 1 {name=l62 lab=sel1_0}
C {lab_pin.sym} 4020 -170 0 1 {name=l63 lab=vss}
N 4020 -200 4060 -200 {lab=vss}
C {lab_pin.sym} 4060 -200 0 1 {name=l64 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 -220 0 0 0.2 0.2 {}
T {sel1_1 = code1_1, buffered on vdd} 1600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=MPa_code1_1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -60 0 0 {name=l65 lab=code1_1}
C {lab_pin.sym} 1620 -90 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l67 lab=code1_1_b}
N 1620 -60 1660 -60 {lab=vdd}
C {lab_pin.sym} 1660 -60 0 1 {name=l68 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -60 0 0 {name=MNa_code1_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -60 0 0 {name=l69 lab=code1_1}
C {lab_pin.sym} 2420 -90 0 1 {name=l70 lab=code1_1_b}
C {lab_pin.sym} 2420 -30 0 1 {name=l71 lab=vss}
N 2420 -60 2460 -60 {lab=vss}
C {lab_pin.sym} 2460 -60 0 1 {name=l72 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -60 0 0 {name=MPb_code1_1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -60 0 0 {name=l73 lab=code1_1_b}
C {lab_pin.sym} 3220 -90 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 3220 -30 0 1 {name=l75 lab=sel1_1}
N 3220 -60 3260 -60 {lab=vdd}
C {lab_pin.sym} 3260 -60 0 1 {name=l76 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -60 0 0 {name=MNb_code1_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 -60 0 0 {name=l77 lab=code1_1_b}
C {lab_pin.sym} 4020 -90 0 1 {name=l78 lab=sel1_1}
C {lab_pin.sym} 4020 -30 0 1 {name=l79 lab=vss}
N 4020 -60 4060 -60 {lab=vss}
C {lab_pin.sym} 4060 -60 0 1 {name=l80 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 -80 0 0 0.2 0.2 {}
T {sel2_0 = code2_0, buffered on vdd} 1600 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 80 0 0 {name=MPa_code2_0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 80 0 0 {name=l81 lab=code2_0}
C {lab_pin.sym} 1620 50 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1620 110 0 1 {name=l83 lab=code2_0_b}
N 1620 80 1660 80 {lab=vdd}
C {lab_pin.sym} 1660 80 0 1 {name=l84 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=MNa_code2_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 80 0 0 {name=l85 lab=code2_0}
C {lab_pin.sym} 2420 50 0 1 {name=l86 lab=code2_0_b}
C {lab_pin.sym} 2420 110 0 1 {name=l87 lab=vss}
N 2420 80 2460 80 {lab=vss}
C {lab_pin.sym} 2460 80 0 1 {name=l88 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 80 0 0 {name=MPb_code2_0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 80 0 0 {name=l89 lab=code2_0_b}
C {lab_pin.sym} 3220 50 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3220 110 0 1 {name=l91 lab=sel2_0}
N 3220 80 3260 80 {lab=vdd}
C {lab_pin.sym} 3260 80 0 1 {name=l92 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 80 0 0 {name=MNb_code2_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 80 0 0 {name=l93 lab=code2_0_b}
C {lab_pin.sym} 4020 50 0 1 {name=l94 lab=sel2_0}
C {lab_pin.sym} 4020 110 0 1 {name=l95 lab=vss}
N 4020 80 4060 80 {lab=vss}
C {lab_pin.sym} 4060 80 0 1 {name=l96 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 60 0 0 0.2 0.2 {}
T {sel2_1 = code2_1, buffered on vdd} 1600 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=MPa_code2_1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 220 0 0 {name=l97 lab=code2_1}
C {lab_pin.sym} 1620 190 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1620 250 0 1 {name=l99 lab=code2_1_b}
N 1620 220 1660 220 {lab=vdd}
C {lab_pin.sym} 1660 220 0 1 {name=l100 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 220 0 0 {name=MNa_code2_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 220 0 0 {name=l101 lab=code2_1}
C {lab_pin.sym} 2420 190 0 1 {name=l102 lab=code2_1_b}
C {lab_pin.sym} 2420 250 0 1 {name=l103 lab=vss}
N 2420 220 2460 220 {lab=vss}
C {lab_pin.sym} 2460 220 0 1 {name=l104 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 220 0 0 {name=MPb_code2_1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 220 0 0 {name=l105 lab=code2_1_b}
C {lab_pin.sym} 3220 190 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 3220 250 0 1 {name=l107 lab=sel2_1}
N 3220 220 3260 220 {lab=vdd}
C {lab_pin.sym} 3260 220 0 1 {name=l108 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 220 0 0 {name=MNb_code2_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 220 0 0 {name=l109 lab=code2_1_b}
C {lab_pin.sym} 4020 190 0 1 {name=l110 lab=sel2_1}
C {lab_pin.sym} 4020 250 0 1 {name=l111 lab=vss}
N 4020 220 4060 220 {lab=vss}
C {lab_pin.sym} 4060 220 0 1 {name=l112 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 200 0 0 0.2 0.2 {}
T {sel3_0 = code3_0, buffered on vdd} 1600 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 360 0 0 {name=MPa_code3_0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l113 lab=code3_0}
C {lab_pin.sym} 1620 330 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1620 390 0 1 {name=l115 lab=code3_0_b}
N 1620 360 1660 360 {lab=vdd}
C {lab_pin.sym} 1660 360 0 1 {name=l116 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=MNa_code3_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 360 0 0 {name=l117 lab=code3_0}
C {lab_pin.sym} 2420 330 0 1 {name=l118 lab=code3_0_b}
C {lab_pin.sym} 2420 390 0 1 {name=l119 lab=vss}
N 2420 360 2460 360 {lab=vss}
C {lab_pin.sym} 2460 360 0 1 {name=l120 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 360 0 0 {name=MPb_code3_0 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 360 0 0 {name=l121 lab=code3_0_b}
C {lab_pin.sym} 3220 330 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3220 390 0 1 {name=l123 lab=sel3_0}
N 3220 360 3260 360 {lab=vdd}
C {lab_pin.sym} 3260 360 0 1 {name=l124 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 360 0 0 {name=MNb_code3_0 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 360 0 0 {name=l125 lab=code3_0_b}
C {lab_pin.sym} 4020 330 0 1 {name=l126 lab=sel3_0}
C {lab_pin.sym} 4020 390 0 1 {name=l127 lab=vss}
N 4020 360 4060 360 {lab=vss}
C {lab_pin.sym} 4060 360 0 1 {name=l128 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 340 0 0 0.2 0.2 {}
T {sel3_1 = code3_1, buffered on vdd} 1600 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MPa_code3_1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l129 lab=code3_1}
C {lab_pin.sym} 1620 470 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1620 530 0 1 {name=l131 lab=code3_1_b}
N 1620 500 1660 500 {lab=vdd}
C {lab_pin.sym} 1660 500 0 1 {name=l132 lab=vdd}
T {0.42/1: L for under 1 nA at ff_hot with the input 0.36 V below vdd (|Vgs| 0.36 V: 0.06 nA) (as hold's)} 1680 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MNa_code3_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l133 lab=code3_1}
C {lab_pin.sym} 2420 470 0 1 {name=l134 lab=code3_1_b}
C {lab_pin.sym} 2420 530 0 1 {name=l135 lab=vss}
N 2420 500 2460 500 {lab=vss}
C {lab_pin.sym} 2460 500 0 1 {name=l136 lab=vss}
T {0.42/0.35: a small gate for the logic; against the long MPa it puts the trip point below vdd/2, well under the input's high level; L for low leak (as hold's)} 2480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 500 0 0 {name=MPb_code3_1 W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 500 0 0 {name=l137 lab=code3_1_b}
C {lab_pin.sym} 3220 470 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 3220 530 0 1 {name=l139 lab=sel3_1}
N 3220 500 3260 500 {lab=vdd}
C {lab_pin.sym} 3260 500 0 1 {name=l140 lab=vdd}
T {0.84/0.35: input to output 1.4 ns at ss_cold into 25 fF (10 ns allowed); L for low leak (as hold's)} 3280 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=MNb_code3_1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 500 0 0 {name=l141 lab=code3_1_b}
C {lab_pin.sym} 4020 470 0 1 {name=l142 lab=sel3_1}
C {lab_pin.sym} 4020 530 0 1 {name=l143 lab=vss}
N 4020 500 4060 500 {lab=vss}
C {lab_pin.sym} 4060 500 0 1 {name=l144 lab=vss}
T {0.42/0.35: as MPb; L for low leak (as hold's)} 4080 480 0 0 0.2 0.2 {}
