v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer: two inverters, en to enb to ena} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {opin.sym} -400 -590 0 0 {name=p4 lab=ena}
C {opin.sym} -400 -560 0 0 {name=p5 lab=enb}
T {enb = not en} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MP1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -650 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=enb}
N 20 -620 60 -620 {lab=vdd}
C {lab_pin.sym} 60 -620 0 1 {name=l4 lab=vdd}
T {3/0.35: 100 fF in 1.5 ns at ss, L for low leak} 80 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MN1 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -520 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -550 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 -490 0 1 {name=l7 lab=vss}
N 20 -520 60 -520 {lab=vss}
C {lab_pin.sym} 60 -520 0 1 {name=l8 lab=vss}
T {1/0.35: 100 fF in 1 ns at ss, L for low leak} 80 -540 0 0 0.2 0.2 {}
T {ena = not enb} 440 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -620 0 0 {name=MP2 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -620 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 500 -650 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 -590 0 1 {name=l11 lab=ena}
N 500 -620 540 -620 {lab=vdd}
C {lab_pin.sym} 540 -620 0 1 {name=l12 lab=vdd}
T {3/0.35: ena carries the filter chain's gates (about 1.4 pF): 4.7 ns at ss_cold (leaf row, 9 ns); L for low leak} 560 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -520 0 0 {name=MN2 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -520 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 500 -550 0 1 {name=l14 lab=ena}
C {lab_pin.sym} 500 -490 0 1 {name=l15 lab=vss}
N 500 -520 540 -520 {lab=vss}
C {lab_pin.sym} 540 -520 0 1 {name=l16 lab=vss}
T {1/0.35: pulls ena low at sleep, where time does not count; L for low leak} 560 -540 0 0 0.2 0.2 {}
