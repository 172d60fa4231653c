v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer: en's falling edge deglitched (x, Schmitt y), then two inverters, y to enb to ena} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {opin.sym} -400 -590 0 0 {name=p4 lab=ena}
C {opin.sym} -400 -560 0 0 {name=p5 lab=enb}
T {deglitch: x = not en, rising slowly (sleep) and falling fast (wake)} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MPd W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -650 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -590 0 1 {name=l3 lab=x}
N 20 -620 60 -620 {lab=vdd}
C {lab_pin.sym} 60 -620 0 1 {name=l4 lab=vdd}
T {0.42/8: weak pull-up: with MCd, x reaches the Schmitt's upper threshold 28 ns after en falls at ff_hot (fall delay >= 20 ns), 58 ns at ss_cold (asleep within 100 ns); a 10 ns low pulse lifts x to about 0.6 V at ff_hot, half that threshold} 80 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -520 0 0 {name=MNd W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -520 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -550 0 1 {name=l6 lab=x}
C {lab_pin.sym} 20 -490 0 1 {name=l7 lab=vss}
N 20 -520 60 -520 {lab=vss}
C {lab_pin.sym} 60 -520 0 1 {name=l8 lab=vss}
T {1/0.35: strong pull-down: empties x in a fraction of a ns, so the wake edge is not delayed; L for low leak against MPd in sleep} 80 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MCd W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -420 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 -450 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=vss}
N 20 -420 60 -420 {lab=vss}
C {lab_pin.sym} 60 -420 0 1 {name=l12 lab=vss}
T {2/2 NMOS capacitor, about 35 fF on x above its threshold: with MPd, sets the fall delay} 80 -440 0 0 0.2 0.2 {}
T {Schmitt trigger: y = not x, thresholds 1.05 V rising and 0.62 V falling at tt} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPs1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l13 lab=x}
C {lab_pin.sym} 20 -310 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=p}
N 20 -280 60 -280 {lab=vdd}
C {lab_pin.sym} 60 -280 0 1 {name=l16 lab=vdd}
T {2/0.35 (and MPs2): raise y fast at the wake edge into MP1 and MN1 (wake row)} 80 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPs2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l17 lab=x}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=p}
C {lab_pin.sym} 20 -150 0 1 {name=l19 lab=y}
N 20 -180 60 -180 {lab=vdd}
C {lab_pin.sym} 60 -180 0 1 {name=l20 lab=vdd}
T {2/0.35: as MPs1, in series} 80 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MNs2 W=0.84 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l21 lab=x}
C {lab_pin.sym} 20 -110 0 1 {name=l22 lab=y}
C {lab_pin.sym} 20 -50 0 1 {name=l23 lab=n}
N 20 -80 60 -80 {lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l24 lab=vss}
T {0.84/0.35 (and MNs1): pull y low at sleep, where time does not count; against MNf they set the upper threshold} 80 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MNs1 W=0.84 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l25 lab=x}
C {lab_pin.sym} 20 -10 0 1 {name=l26 lab=n}
C {lab_pin.sym} 20 50 0 1 {name=l27 lab=vss}
N 20 20 60 20 {lab=vss}
C {lab_pin.sym} 60 20 0 1 {name=l28 lab=vss}
T {0.84/0.35: as MNs2, in series} 80 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNf W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l29 lab=y}
C {lab_pin.sym} 20 90 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l31 lab=n}
N 20 120 60 120 {lab=vss}
C {lab_pin.sym} 60 120 0 1 {name=l32 lab=vss}
T {0.42/0.35: feedback from y high lifts the upper threshold (0.95 V ss_cold, 1.05 tt, 1.15 ff_hot)} 80 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPf W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=y}
C {lab_pin.sym} 20 190 0 1 {name=l34 lab=p}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
N 20 220 60 220 {lab=vdd}
C {lab_pin.sym} 60 220 0 1 {name=l36 lab=vdd}
T {0.42/0.35: feedback from y low drops the lower threshold (0.49 V ss_cold, 0.62 tt, 0.75 ff_hot)} 80 200 0 0 0.2 0.2 {}
T {enb = not y} -40 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MP1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=l37 lab=y}
C {lab_pin.sym} 20 330 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 20 390 0 1 {name=l39 lab=enb}
N 20 360 60 360 {lab=vdd}
C {lab_pin.sym} 60 360 0 1 {name=l40 lab=vdd}
T {3/0.35: 100 fF in 1.5 ns at ss, L for low leak} 80 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MN1 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 460 0 0 {name=l41 lab=y}
C {lab_pin.sym} 20 430 0 1 {name=l42 lab=enb}
C {lab_pin.sym} 20 490 0 1 {name=l43 lab=vss}
N 20 460 60 460 {lab=vss}
C {lab_pin.sym} 60 460 0 1 {name=l44 lab=vss}
T {1/0.35: 100 fF in 1 ns at ss, L for low leak} 80 440 0 0 0.2 0.2 {}
T {ena = not enb} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=ena}
N 20 600 60 600 {lab=vdd}
C {lab_pin.sym} 60 600 0 1 {name=l48 lab=vdd}
T {3/0.35: ena carries the filter chain's gates (about 1.4 pF): wake edge to ena 5.9 ns at ss_cold through the whole buffer (leaf row, 9 ns); L for low leak} 80 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN2 W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 20 670 0 1 {name=l50 lab=ena}
C {lab_pin.sym} 20 730 0 1 {name=l51 lab=vss}
N 20 700 60 700 {lab=vss}
C {lab_pin.sym} 60 700 0 1 {name=l52 lab=vss}
T {1/0.35: pulls ena low at sleep, where time does not count; L for low leak} 80 680 0 0 0.2 0.2 {}
