v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ZTC level: NMOS diode MNg at its own ZTC density on a cascoded loop copy, gives vg} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=vcp}
C {opin.sym} -400 -560 0 0 {name=p5 lab=vg}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=enb}
T {loop copy} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MPg W=41 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -650 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=xg}
N 20 -620 60 -620 {lab=vdd}
C {lab_pin.sym} 60 -620 0 1 {name=l4 lab=vdd}
T {41/1: 10 uA copy of MPb} 80 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=MPgc W=20 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -520 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 20 -550 0 1 {name=l6 lab=xg}
C {lab_pin.sym} 20 -490 0 1 {name=l7 lab=vg}
N 20 -520 60 -520 {lab=vdd}
C {lab_pin.sym} 60 -520 0 1 {name=l8 lab=vdd}
T {20/0.5: cascode, holds MPg's drain against vdd} 80 -540 0 0 0.2 0.2 {}
T {ZTC diode} -40 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MNg W=0.65 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -380 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 20 -410 0 1 {name=l10 lab=vg}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=vss}
N 20 -380 60 -380 {lab=vss}
C {lab_pin.sym} 60 -380 0 1 {name=l12 lab=vss}
T {0.65/0.5: near its ZTC at 10 uA (vg -0.17 mV/K); short L for a higher Vt than MR} 80 -400 0 0 0.2 0.2 {}
T {sleep} 440 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -620 0 0 {name=MNsw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -620 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 500 -650 0 1 {name=l14 lab=vg}
C {lab_pin.sym} 500 -590 0 1 {name=l15 lab=vss}
N 500 -620 540 -620 {lab=vss}
C {lab_pin.sym} 540 -620 0 1 {name=l16 lab=vss}
T {1/0.15: vg to vss in sleep, small to load vg little} 560 -640 0 0 0.2 0.2 {}
