v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sooch cascode bias and start-up injector} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=v1}
C {iopin.sym} -400 -590 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -560 0 0 {name=p5 lab=vcp}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=ena}
C {ipin.sym} -400 -500 0 0 {name=p7 lab=enb}
T {Sooch diode} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MPs W=5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 20 -650 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=vcp}
N 20 -620 60 -620 {lab=vdd}
C {lab_pin.sym} 60 -620 0 1 {name=l4 lab=vdd}
T {5/4: 5.2 uA; vcp about 0.16 V at ss 1.62 V -40 C, all the PMOS cascodes' stacks leave} 80 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MNsk W=40 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l5 lab=nsd}
C {lab_pin.sym} 20 -510 0 1 {name=l6 lab=vcp}
C {lab_pin.sym} 20 -450 0 1 {name=l7 lab=vss}
N 20 -480 60 -480 {lab=vss}
C {lab_pin.sym} 60 -480 0 1 {name=l8 lab=vss}
T {40/2: sink, one device so it keeps 0.13 V over its Vdsat in the 0.17 V vcp leaves at ss 1.62 V -40 C; L=2 for the output resistance that keeps its current put while vcp follows vdd; 80 um2 of gate on nsd, so vcp settles inside the loop's settling} 80 -500 0 0 0.2 0.2 {}
T {sink mirror} 400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -620 0 0 {name=MPssc1 W=21 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -620 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 460 -650 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 -590 0 1 {name=l11 lab=ssc1}
N 460 -620 500 -620 {lab=vdd}
C {lab_pin.sym} 500 -620 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -620 0 0 {name=MPssc2 W=21 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -620 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1420 -650 0 1 {name=l56 lab=ssc1}
C {lab_pin.sym} 1420 -590 0 1 {name=l57 lab=nsd}
N 1420 -620 1460 -620 {lab=vdd}
C {lab_pin.sym} 1460 -620 0 1 {name=l58 lab=vdd}
T {MPssc1, MPssc2 in series} 1380 -700 0 0 0.3 0.3 {}
T {2 x 2 of 21/1: 5 uA copy of MPb, the same array of the same unit} 520 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -480 0 0 {name=MNsd W=40 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 0 {name=l13 lab=nsd}
C {lab_pin.sym} 460 -510 0 1 {name=l14 lab=nsd}
C {lab_pin.sym} 460 -450 0 1 {name=l15 lab=vss}
N 460 -480 500 -480 {lab=vss}
C {lab_pin.sym} 500 -480 0 1 {name=l16 lab=vss}
T {40/2: diode of the sink mirror, the sink's own size for a 1:1 copy} 520 -500 0 0 0.2 0.2 {}
T {start-up injector} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPpu1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 20 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=pu1}
N 20 -300 60 -300 {lab=vdd}
C {lab_pin.sym} 60 -300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPpu2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 20 -230 0 1 {name=l22 lab=pu1}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=pu2}
N 20 -200 60 -200 {lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPpu3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 20 -130 0 1 {name=l26 lab=pu2}
C {lab_pin.sym} 20 -70 0 1 {name=l27 lab=sen}
N 20 -100 60 -100 {lab=vdd}
C {lab_pin.sym} 60 -100 0 1 {name=l28 lab=vdd}
T {3 x 0.42/8: weak pull-up, well under MNsen's 3 uA} 80 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=MNsen W=9 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -300 0 0 {name=l29 lab=v1}
C {lab_pin.sym} 460 -330 0 1 {name=l30 lab=sen}
C {lab_pin.sym} 460 -270 0 1 {name=l31 lab=vss}
N 460 -300 500 -300 {lab=vss}
C {lab_pin.sym} 500 -300 0 1 {name=l32 lab=vss}
T {9/1: 3 uA copy of MNz senses the loop} 520 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -180 0 0 {name=Minj W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l33 lab=sen}
C {lab_pin.sym} 460 -210 0 1 {name=l34 lab=vbp}
C {lab_pin.sym} 460 -150 0 1 {name=l35 lab=vss}
N 460 -180 500 -180 {lab=vss}
C {lab_pin.sym} 500 -180 0 1 {name=l36 lab=vss}
T {2/0.5: pulls vbp while the loop is dead} 520 -200 0 0 0.2 0.2 {}
T {sleep} 880 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -620 0 0 {name=MPsw W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -620 0 0 {name=l37 lab=ena}
C {lab_pin.sym} 940 -650 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 940 -590 0 1 {name=l39 lab=vcp}
N 940 -620 980 -620 {lab=vdd}
C {lab_pin.sym} 980 -620 0 1 {name=l40 lab=vdd}
T {1/0.15: vcp to vdd in sleep} 1000 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -500 0 0 {name=MNsw W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -500 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 940 -530 0 1 {name=l42 lab=nsd}
C {lab_pin.sym} 940 -470 0 1 {name=l43 lab=vss}
N 940 -500 980 -500 {lab=vss}
C {lab_pin.sym} 980 -500 0 1 {name=l44 lab=vss}
T {1/0.15: sink gate to vss in sleep} 1000 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -380 0 0 {name=MNsoff W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -380 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 940 -410 0 1 {name=l46 lab=sen}
C {lab_pin.sym} 940 -350 0 1 {name=l47 lab=vss}
N 940 -380 980 -380 {lab=vss}
C {lab_pin.sym} 980 -380 0 1 {name=l48 lab=vss}
T {0.42/0.5: injector gate to vss in sleep, beats the off pull-up} 1000 -400 0 0 0.2 0.2 {}
