v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZTC level: NMOS diode MNg at its own ZTC density on a cascoded loop copy, gives vg} -400 -960 0 0 0.4 0.4 {}
C {iopin.sym} -400 -850 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -820 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -790 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -760 0 0 {name=p4 lab=vcp}
C {opin.sym} -400 -730 0 0 {name=p5 lab=vg}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=enb}
T {Arrays: N in series of M in parallel (mult=M) of one unit keep its W/L and its short-channel Vt} -400 -620 0 0 0.2 0.2 {}
T {loop copy} -40 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -860 0 0 {name=MPg1 W=41 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -860 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -890 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=mpg1}
N 20 -860 60 -860 {lab=vdd}
C {lab_pin.sym} 60 -860 0 1 {name=l4 lab=vdd}
T {2 x 2 of 41/1: 10 uA copy of MPb, the same array of the same unit} 80 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -780 0 0 {name=MPg2 W=41 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -780 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 20 -810 0 1 {name=l6 lab=mpg1}
C {lab_pin.sym} 20 -750 0 1 {name=l7 lab=xg}
N 20 -780 60 -780 {lab=vdd}
C {lab_pin.sym} 60 -780 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MPgc W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -700 0 0 {name=l9 lab=vcp}
C {lab_pin.sym} 20 -730 0 1 {name=l10 lab=xg}
C {lab_pin.sym} 20 -670 0 1 {name=l11 lab=vg}
N 20 -700 60 -700 {lab=vdd}
C {lab_pin.sym} 60 -700 0 1 {name=l12 lab=vdd}
T {20/0.5: cascode, holds MPg's drain against vdd} 80 -720 0 0 0.2 0.2 {}
T {ZTC diode} -40 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MNg1 W=0.57 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 20 -590 0 1 {name=l14 lab=vg}
C {lab_pin.sym} 20 -530 0 1 {name=l15 lab=mng1}
N 20 -560 60 -560 {lab=vss}
C {lab_pin.sym} 60 -560 0 1 {name=l16 lab=vss}
T {4 x 4 of 0.57/0.5: W/L of one unit, just below its ZTC density at 10 uA; W = 0.57 sets} 80 -580 0 0 0.2 0.2 {}
T {the drift's tilt; 16 x the area of one unit for flicker noise and mismatch; each unit keeps} 80 -560 0 0 0.2 0.2 {}
T {the short-channel Vt that sets vg above MR's} 80 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MNg2 W=0.57 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 20 -510 0 1 {name=l18 lab=mng1}
C {lab_pin.sym} 20 -450 0 1 {name=l19 lab=mng2}
N 20 -480 60 -480 {lab=vss}
C {lab_pin.sym} 60 -480 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNg3 W=0.57 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 20 -430 0 1 {name=l22 lab=mng2}
C {lab_pin.sym} 20 -370 0 1 {name=l23 lab=mng3}
N 20 -400 60 -400 {lab=vss}
C {lab_pin.sym} 60 -400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MNg4 W=0.57 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -320 0 0 {name=l25 lab=vg}
C {lab_pin.sym} 20 -350 0 1 {name=l26 lab=mng3}
C {lab_pin.sym} 20 -290 0 1 {name=l27 lab=vss}
N 20 -320 60 -320 {lab=vss}
C {lab_pin.sym} 60 -320 0 1 {name=l28 lab=vss}
T {sleep} 640 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -860 0 0 {name=MNsw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -860 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 700 -890 0 1 {name=l30 lab=vg}
C {lab_pin.sym} 700 -830 0 1 {name=l31 lab=vss}
N 700 -860 740 -860 {lab=vss}
C {lab_pin.sym} 740 -860 0 1 {name=l32 lab=vss}
T {1/0.15: vg to vss in sleep, small to load vg little} 760 -880 0 0 0.2 0.2 {}
