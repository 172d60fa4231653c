v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased loop: MOS Widlar branch (vbp) and the NMOS diode branch (v1)} -400 -960 0 0 0.4 0.4 {}
C {iopin.sym} -400 -850 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -820 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -790 0 0 {name=p3 lab=v1w}
C {opin.sym} -400 -760 0 0 {name=p4 lab=v1}
C {iopin.sym} -400 -730 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=vcp}
C {ipin.sym} -400 -670 0 0 {name=p7 lab=vg}
C {ipin.sym} -400 -640 0 0 {name=p8 lab=ena}
C {ipin.sym} -400 -610 0 0 {name=p9 lab=enb}
T {v1w is MNw's gate alone: joined to v1 at the top, apart in the stab bench to break the loop} -400 -560 0 0 0.2 0.2 {}
T {Arrays: N in series of M in parallel (mult=M) of one unit keep its W/L and its short-channel Vt} -400 -530 0 0 0.2 0.2 {}
T {vbp diode} -40 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=MPb1 W=10 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -860 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -890 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=mpb1}
N 20 -860 60 -860 {lab=vdd}
C {lab_pin.sym} 60 -860 0 1 {name=l4 lab=vdd}
T {2 x 2 of 10/1: 2.5 uA, wide for a low |Vgs| over MNwc and MNw; 4 x the area of one} 80 -880 0 0 0.2 0.2 {}
T {10/1 for the spread it set (8 of 9 %); 3 x 3 loaded vbp so much that the wake took 2.4 us} 80 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 0 0 {name=MPb2 W=10 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -780 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 20 -810 0 1 {name=l6 lab=mpb1}
C {lab_pin.sym} 20 -750 0 1 {name=l7 lab=vbp}
N 20 -780 60 -780 {lab=vdd}
C {lab_pin.sym} 60 -780 0 1 {name=l8 lab=vdd}
T {Widlar device} -40 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -660 0 0 {name=MNwc W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 20 -690 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 20 -630 0 1 {name=l11 lab=xw}
N 20 -660 60 -660 {lab=vss}
C {lab_pin.sym} 60 -660 0 1 {name=l12 lab=vss}
T {20/0.5: cascode from vg, the loop multiplies MNw's DIBL; narrow, so its higher Vgs} 80 -680 0 0 0.2 0.2 {}
T {moves headroom from MNw to it at ss 1.62 V -40 C} 80 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNw W=326 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l13 lab=v1w}
C {lab_pin.sym} 20 -590 0 1 {name=l14 lab=xw}
C {lab_pin.sym} 20 -530 0 1 {name=l15 lab=sw}
N 20 -560 60 -560 {lab=vss}
C {lab_pin.sym} 60 -560 0 1 {name=l16 lab=vss}
T {326/2: weak inversion at 2.5 uA, keeps T0 low} 80 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=MR1 W=1.2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 20 -490 0 1 {name=l18 lab=sw}
C {lab_pin.sym} 20 -430 0 1 {name=l19 lab=mr1}
N 20 -460 60 -460 {lab=vss}
C {lab_pin.sym} 60 -460 0 1 {name=l20 lab=vss}
T {2 x 2 of 1.2/4: triode, 0.12 V drop, slope sets the crossing's TC; 4 x the area of} 80 -480 0 0 0.2 0.2 {}
T {one unit for the spread; its W centres the loop at 10 uA} 80 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MR2 W=1.2 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 20 -410 0 1 {name=l22 lab=mr1}
C {lab_pin.sym} 20 -350 0 1 {name=l23 lab=vss}
N 20 -380 60 -380 {lab=vss}
C {lab_pin.sym} 60 -380 0 1 {name=l24 lab=vss}
T {diode branch} 540 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -860 0 0 {name=MPz1 W=41 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -860 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 600 -890 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 600 -830 0 1 {name=l27 lab=mpz1}
N 600 -860 640 -860 {lab=vdd}
C {lab_pin.sym} 640 -860 0 1 {name=l28 lab=vdd}
T {2 x 2 of 41/1: 10 uA, 4.1 x MPb sets the crossing; the same array of the same unit as MPb} 660 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -780 0 0 {name=MPz2 W=41 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -780 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 600 -810 0 1 {name=l30 lab=mpz1}
C {lab_pin.sym} 600 -750 0 1 {name=l31 lab=xz}
N 600 -780 640 -780 {lab=vdd}
C {lab_pin.sym} 640 -780 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 -700 0 0 {name=MPzc W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -700 0 0 {name=l33 lab=vcp}
C {lab_pin.sym} 600 -730 0 1 {name=l34 lab=xz}
C {lab_pin.sym} 600 -670 0 1 {name=l35 lab=v1}
N 600 -700 640 -700 {lab=vdd}
C {lab_pin.sym} 640 -700 0 1 {name=l36 lab=vdd}
T {20/0.5: cascode, the loop multiplies MPz's lambda} 660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -600 0 0 {name=MNz1 W=30 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -600 0 0 {name=l37 lab=v1}
C {lab_pin.sym} 600 -630 0 1 {name=l38 lab=v1}
C {lab_pin.sym} 600 -570 0 1 {name=l39 lab=mnz1}
N 600 -600 640 -600 {lab=vss}
C {lab_pin.sym} 640 -600 0 1 {name=l40 lab=vss}
T {2 x 2 of 30/1: 10 uA, weak inversion below its ZTC, low dv1/dlnI for T0;} 660 -620 0 0 0.2 0.2 {}
T {4 x the area of one unit for the spread} 660 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -520 0 0 {name=MNz2 W=30 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -520 0 0 {name=l41 lab=v1}
C {lab_pin.sym} 600 -550 0 1 {name=l42 lab=mnz1}
C {lab_pin.sym} 600 -490 0 1 {name=l43 lab=vss}
N 600 -520 640 -520 {lab=vss}
C {lab_pin.sym} 640 -520 0 1 {name=l44 lab=vss}
T {sleep} 1200 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -860 0 0 {name=MPsw W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -860 0 0 {name=l45 lab=ena}
C {lab_pin.sym} 1260 -890 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1260 -830 0 1 {name=l47 lab=vbp}
N 1260 -860 1300 -860 {lab=vdd}
C {lab_pin.sym} 1300 -860 0 1 {name=l48 lab=vdd}
T {1/0.15: vbp to vdd in sleep, small to load vbp little} 1320 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -740 0 0 {name=MNsw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -740 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1260 -770 0 1 {name=l50 lab=v1}
C {lab_pin.sym} 1260 -710 0 1 {name=l51 lab=vss}
N 1260 -740 1300 -740 {lab=vss}
C {lab_pin.sym} 1300 -740 0 1 {name=l52 lab=vss}
T {1/0.15: v1 to vss in sleep, small to load v1 little} 1320 -760 0 0 0.2 0.2 {}
