v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased loop: MOS Widlar branch (vbp) and the NMOS diode branch (v1)} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=v1w}
C {opin.sym} -400 -590 0 0 {name=p4 lab=v1}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=vcp}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=vg}
C {ipin.sym} -400 -470 0 0 {name=p8 lab=ena}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=enb}
T {v1w is MNw's gate alone: joined to v1 at the top, apart in the stab bench to break the loop} -400 -400 0 0 0.2 0.2 {}
T {vbp diode} -40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MPb W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -690 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vbp}
N 20 -660 60 -660 {lab=vdd}
C {lab_pin.sym} 60 -660 0 1 {name=l4 lab=vdd}
T {10/1: 2.4 uA, wide for low |Vgs| over MNw} 80 -680 0 0 0.2 0.2 {}
T {Widlar device} -40 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MNwc W=100 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -540 0 0 {name=l41 lab=vg}
C {lab_pin.sym} 20 -570 0 1 {name=l42 lab=vbp}
C {lab_pin.sym} 20 -510 0 1 {name=l43 lab=xw}
N 20 -540 60 -540 {lab=vss}
C {lab_pin.sym} 60 -540 0 1 {name=l44 lab=vss}
T {100/0.5: cascode from vg, the loop multiplies MNw's DIBL} 80 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MNw W=326 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l5 lab=v1w}
C {lab_pin.sym} 20 -470 0 1 {name=l6 lab=xw}
C {lab_pin.sym} 20 -410 0 1 {name=l7 lab=sw}
N 20 -440 60 -440 {lab=vss}
C {lab_pin.sym} 60 -440 0 1 {name=l8 lab=vss}
T {326/2: weak inversion at 2.4 uA, keeps T0 low} 80 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MR W=1.38 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 20 -350 0 1 {name=l10 lab=sw}
C {lab_pin.sym} 20 -290 0 1 {name=l11 lab=vss}
N 20 -320 60 -320 {lab=vss}
C {lab_pin.sym} 60 -320 0 1 {name=l12 lab=vss}
T {1.38/4: triode, 0.12 V drop, slope sets the crossing's TC} 80 -340 0 0 0.2 0.2 {}
T {diode branch} 440 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -660 0 0 {name=MPz W=41 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -660 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 500 -690 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 500 -630 0 1 {name=l15 lab=xz}
N 500 -660 540 -660 {lab=vdd}
C {lab_pin.sym} 540 -660 0 1 {name=l16 lab=vdd}
T {41/1: 10 uA, 4.1 x MPb sets the crossing} 560 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -560 0 0 {name=MPzc W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -560 0 0 {name=l17 lab=vcp}
C {lab_pin.sym} 500 -590 0 1 {name=l18 lab=xz}
C {lab_pin.sym} 500 -530 0 1 {name=l19 lab=v1}
N 500 -560 540 -560 {lab=vdd}
C {lab_pin.sym} 540 -560 0 1 {name=l20 lab=vdd}
T {20/0.5: cascode, the loop multiplies MPz's lambda} 560 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -440 0 0 {name=MNz W=30 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -440 0 0 {name=l21 lab=v1}
C {lab_pin.sym} 500 -470 0 1 {name=l22 lab=v1}
C {lab_pin.sym} 500 -410 0 1 {name=l23 lab=vss}
N 500 -440 540 -440 {lab=vss}
C {lab_pin.sym} 540 -440 0 1 {name=l24 lab=vss}
T {30/1: 10 uA, weak inversion below its ZTC, low dv1/dlnI for T0} 560 -460 0 0 0.2 0.2 {}
T {sleep} 880 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -660 0 0 {name=MPsw W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -660 0 0 {name=l25 lab=ena}
C {lab_pin.sym} 940 -690 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 940 -630 0 1 {name=l27 lab=vbp}
N 940 -660 980 -660 {lab=vdd}
C {lab_pin.sym} 980 -660 0 1 {name=l28 lab=vdd}
T {1/0.15: vbp to vdd in sleep, small to load vbp little} 1000 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -540 0 0 {name=MNsw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -540 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 940 -570 0 1 {name=l30 lab=v1}
C {lab_pin.sym} 940 -510 0 1 {name=l31 lab=vss}
N 940 -540 980 -540 {lab=vss}
C {lab_pin.sym} 980 -540 0 1 {name=l32 lab=vss}
T {1/0.15: v1 to vss in sleep, small to load v1 little} 1000 -560 0 0 0.2 0.2 {}
