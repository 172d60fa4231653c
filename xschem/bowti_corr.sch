v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Below-ZTC correction stage and the iref sink} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=v1}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=vg}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=vcp}
C {iopin.sym} -400 -530 0 0 {name=p6 lab=iref}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=ena}
C {ipin.sym} -400 -470 0 0 {name=p8 lab=enb}
T {own branch} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MPcd W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 lab=vpc}
C {lab_pin.sym} 20 -650 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=vpc}
N 20 -620 60 -620 {lab=vdd}
C {lab_pin.sym} 60 -620 0 1 {name=l4 lab=vdd}
T {40/1: 10 uA, wide for low |Vgs| over the cascode} 80 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNcc W=60 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 20 -530 0 1 {name=l6 lab=vpc}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=xc}
N 20 -500 60 -500 {lab=vss}
C {lab_pin.sym} 60 -500 0 1 {name=l8 lab=vss}
T {60/0.5: wide cascode from vg, holds MNc's drain near 0.26 V} 80 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MNc W=104 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l9 lab=v1}
C {lab_pin.sym} 20 -410 0 1 {name=l10 lab=xc}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=vss}
N 20 -380 60 -380 {lab=vss}
C {lab_pin.sym} 60 -380 0 1 {name=l12 lab=vss}
T {104/8: 10 uA at v1, L=8 tilts the slope against MNz's} 80 -400 0 0 0.2 0.2 {}
T {fold to the low-Vdsat sink} 440 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -620 0 0 {name=MPcm W=40 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -620 0 0 {name=l13 lab=vpc}
C {lab_pin.sym} 500 -650 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 500 -590 0 1 {name=l15 lab=xm}
N 500 -620 540 -620 {lab=vdd}
C {lab_pin.sym} 540 -620 0 1 {name=l16 lab=vdd}
T {40/1: 1:1 copy of MPcd} 560 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -520 0 0 {name=MPcmc W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -520 0 0 {name=l17 lab=vcp}
C {lab_pin.sym} 500 -550 0 1 {name=l18 lab=xm}
C {lab_pin.sym} 500 -490 0 1 {name=l19 lab=vnd}
N 500 -520 540 -520 {lab=vdd}
C {lab_pin.sym} 540 -520 0 1 {name=l20 lab=vdd}
T {20/0.5: cascode} 560 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=MNd W=60 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -400 0 0 {name=l21 lab=vnd}
C {lab_pin.sym} 500 -430 0 1 {name=l22 lab=xd}
C {lab_pin.sym} 500 -370 0 1 {name=l23 lab=vss}
N 500 -400 540 -400 {lab=vss}
C {lab_pin.sym} 540 -400 0 1 {name=l24 lab=vss}
T {60/4: sink diode, 1:1 with MNo; W/L 15 for Vdsat about 0.06 V at ss -40 C, its drain held at MNo's by MNdc; a quarter of 120/8's gate area, so vnd settles inside the loop's own settling} 560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=MNo W=60 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -160 0 0 {name=l25 lab=vnd}
C {lab_pin.sym} 500 -190 0 1 {name=l26 lab=xo}
C {lab_pin.sym} 500 -130 0 1 {name=l27 lab=vss}
N 500 -160 540 -160 {lab=vss}
C {lab_pin.sym} 540 -160 0 1 {name=l28 lab=vss}
T {60/4: iref sink, W/L 15 so it saturates at xo about 0.13 V; L=4 is enough under its cascode} 560 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -280 0 0 {name=MNoc W=100 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -280 0 0 {name=l45 lab=vgo}
C {lab_pin.sym} 500 -310 0 1 {name=l46 lab=iref}
C {lab_pin.sym} 500 -250 0 1 {name=l47 lab=xo}
N 500 -280 540 -280 {lab=vss}
C {lab_pin.sym} 540 -280 0 1 {name=l48 lab=vss}
T {100/0.5: cascode from vgo, weak inversion for the least Vdsat; holds iref's current against the supply (2.0 %/V at ss 1.62 V -40 C; without it 7.9 %/V); 50 um2, so vgo and xo settle within the loop's settling (200/1 let a start from every net at vdd open the bypass 1.2 % off)} 560 -300 0 0 0.2 0.2 {}
T {sleep} 1000 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -620 0 0 {name=MPsw W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -620 0 0 {name=l29 lab=ena}
C {lab_pin.sym} 1060 -650 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1060 -590 0 1 {name=l31 lab=vpc}
N 1060 -620 1100 -620 {lab=vdd}
C {lab_pin.sym} 1100 -620 0 1 {name=l32 lab=vdd}
T {1/0.15: vpc to vdd in sleep} 1120 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -500 0 0 {name=MNsw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -500 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1060 -530 0 1 {name=l34 lab=vnd}
C {lab_pin.sym} 1060 -470 0 1 {name=l35 lab=vss}
N 1060 -500 1100 -500 {lab=vss}
C {lab_pin.sym} 1100 -500 0 1 {name=l36 lab=vss}
T {1/0.15: vnd to vss in sleep} 1120 -520 0 0 0.2 0.2 {}
T {diode's cascode and its gate level vgo} 440 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -20 0 0 {name=MNdc W=100 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -20 0 0 {name=l49 lab=vgo}
C {lab_pin.sym} 500 -50 0 1 {name=l50 lab=vnd}
C {lab_pin.sym} 500 10 0 1 {name=l51 lab=xd}
N 500 -20 540 -20 {lab=vss}
C {lab_pin.sym} 540 -20 0 1 {name=l52 lab=vss}
T {100/0.5: copy of MNoc at the same current, so MNd's drain sits at MNo's (xd = xo) and the 1:1 copy holds near MNo's saturation edge} 560 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPcb W=10 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l53 lab=vpc}
C {lab_pin.sym} 20 -190 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l55 lab=vgo}
N 20 -160 60 -160 {lab=vdd}
C {lab_pin.sym} 60 -160 0 1 {name=l56 lab=vdd}
T {10/1: quarter copy of MPcd, about 2.7 uA for vgo} 80 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNb W=1.1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l57 lab=vgo}
C {lab_pin.sym} 20 -70 0 1 {name=l58 lab=vgo}
C {lab_pin.sym} 20 -10 0 1 {name=l59 lab=vss}
N 20 -40 60 -40 {lab=vss}
C {lab_pin.sym} 60 -40 0 1 {name=l60 lab=vss}
T {1.1/1: diode; sets vgo so that MNo and MNoc keep near-equal margins over their Vdsat (0.074 and 0.080 V at ss 1.62 V -40 C, where iref leaves the pair 0.26 V: two devices cannot both keep 0.1 V there)} 80 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=MNsw2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -400 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 1060 -430 0 1 {name=l62 lab=vgo}
C {lab_pin.sym} 1060 -370 0 1 {name=l63 lab=vss}
N 1060 -400 1100 -400 {lab=vss}
C {lab_pin.sym} 1100 -400 0 1 {name=l64 lab=vss}
T {1/0.15: vgo to vss in sleep} 1120 -420 0 0 0.2 0.2 {}
