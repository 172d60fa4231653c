v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output mirror: iref diode and four cascoded PMOS copies, sleep clamps} -400 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=vcp}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=ena}
C {ipin.sym} -400 -530 0 0 {name=p6 lab=enb}
C {opin.sym} -400 -500 0 0 {name=p7 lab=iout0}
C {opin.sym} -400 -470 0 0 {name=p8 lab=iout1}
C {opin.sym} -400 -440 0 0 {name=p9 lab=iout2}
C {opin.sym} -400 -410 0 0 {name=p10 lab=iout3}
T {input} -40 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -660 0 0 {name=MPm_in W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -660 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -690 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=x_in}
N 20 -660 60 -660 {lab=vdd}
C {lab_pin.sym} 60 -660 0 1 {name=l4 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 80 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MPc_in W=14 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 20 -590 0 1 {name=l6 lab=x_in}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=iref}
N 20 -560 60 -560 {lab=vdd}
C {lab_pin.sym} 60 -560 0 1 {name=l8 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 80 -580 0 0 0.2 0.2 {}
T {vpm = iref: mirror gate taken from the cascode drain} -40 -490 0 0 0.2 0.2 {}
T {out 0} 400 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -660 0 0 {name=MPm_0 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -660 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 460 -690 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 -630 0 1 {name=l11 lab=x0}
N 460 -660 500 -660 {lab=vdd}
C {lab_pin.sym} 500 -660 0 1 {name=l12 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 520 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -560 0 0 {name=MPc_0 W=14 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -560 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 460 -590 0 1 {name=l14 lab=x0}
C {lab_pin.sym} 460 -530 0 1 {name=l15 lab=iout0}
N 460 -560 500 -560 {lab=vdd}
C {lab_pin.sym} 500 -560 0 1 {name=l16 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 520 -580 0 0 0.2 0.2 {}
T {out 1} 840 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -660 0 0 {name=MPm_1 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -660 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 900 -690 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 900 -630 0 1 {name=l19 lab=x1}
N 900 -660 940 -660 {lab=vdd}
C {lab_pin.sym} 940 -660 0 1 {name=l20 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 960 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -560 0 0 {name=MPc_1 W=14 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -560 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 900 -590 0 1 {name=l22 lab=x1}
C {lab_pin.sym} 900 -530 0 1 {name=l23 lab=iout1}
N 900 -560 940 -560 {lab=vdd}
C {lab_pin.sym} 940 -560 0 1 {name=l24 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 960 -580 0 0 0.2 0.2 {}
T {out 2} 1280 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -660 0 0 {name=MPm_2 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -660 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 1340 -690 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1340 -630 0 1 {name=l27 lab=x2}
N 1340 -660 1380 -660 {lab=vdd}
C {lab_pin.sym} 1380 -660 0 1 {name=l28 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 1400 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -560 0 0 {name=MPc_2 W=14 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -560 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} 1340 -590 0 1 {name=l30 lab=x2}
C {lab_pin.sym} 1340 -530 0 1 {name=l31 lab=iout2}
N 1340 -560 1380 -560 {lab=vdd}
C {lab_pin.sym} 1380 -560 0 1 {name=l32 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 1400 -580 0 0 0.2 0.2 {}
T {out 3} 1720 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -660 0 0 {name=MPm_3 W=30 L=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -660 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 1780 -690 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1780 -630 0 1 {name=l35 lab=x3}
N 1780 -660 1820 -660 {lab=vdd}
C {lab_pin.sym} 1820 -660 0 1 {name=l36 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 1840 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -560 0 0 {name=MPc_3 W=14 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -560 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 1780 -590 0 1 {name=l38 lab=x3}
C {lab_pin.sym} 1780 -530 0 1 {name=l39 lab=iout3}
N 1780 -560 1820 -560 {lab=vdd}
C {lab_pin.sym} 1820 -560 0 1 {name=l40 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 1840 -580 0 0 0.2 0.2 {}
T {sleep} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MPs_vpm W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -340 0 0 {name=l41 lab=ena}
C {lab_pin.sym} 20 -370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 -310 0 1 {name=l43 lab=iref}
N 20 -340 60 -340 {lab=vdd}
C {lab_pin.sym} 60 -340 0 1 {name=l44 lab=vdd}
T {1/0.5: vpm to vdd in sleep, pA leak} 80 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MPs_vcp W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l45 lab=ena}
C {lab_pin.sym} 20 -270 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 -210 0 1 {name=l47 lab=vcp}
N 20 -240 60 -240 {lab=vdd}
C {lab_pin.sym} 60 -240 0 1 {name=l48 lab=vdd}
T {1/0.5: vcp to vdd in sleep, pA leak} 80 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -340 0 0 {name=MNs_0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -340 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 460 -370 0 1 {name=l50 lab=iout0}
C {lab_pin.sym} 460 -310 0 1 {name=l51 lab=vss}
N 460 -340 500 -340 {lab=vss}
C {lab_pin.sym} 500 -340 0 1 {name=l52 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -340 0 0 {name=MNs_1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -340 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 900 -370 0 1 {name=l54 lab=iout1}
C {lab_pin.sym} 900 -310 0 1 {name=l55 lab=vss}
N 900 -340 940 -340 {lab=vss}
C {lab_pin.sym} 940 -340 0 1 {name=l56 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -340 0 0 {name=MNs_2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -340 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 1340 -370 0 1 {name=l58 lab=iout2}
C {lab_pin.sym} 1340 -310 0 1 {name=l59 lab=vss}
N 1340 -340 1380 -340 {lab=vss}
C {lab_pin.sym} 1380 -340 0 1 {name=l60 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 1400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -340 0 0 {name=MNs_3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -340 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 1780 -370 0 1 {name=l62 lab=iout3}
C {lab_pin.sym} 1780 -310 0 1 {name=l63 lab=vss}
N 1780 -340 1820 -340 {lab=vss}
C {lab_pin.sym} 1820 -340 0 1 {name=l64 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 1840 -360 0 0 0.2 0.2 {}
T {wire loads} -40 -160 0 0 0.3 0.3 {}
C {capa.sym} 0 -80 0 0 {name=Cw_vpm m=1 value=150f}
C {lab_pin.sym} 0 -110 0 1 {name=l65 lab=iref}
C {lab_pin.sym} 0 -50 0 1 {name=l66 lab=vss}
T {gate line over 5 mirrors} 20 -87 0 0 0.2 0.2 {}
C {capa.sym} 300 -80 0 0 {name=Cw_vcp m=1 value=60f}
C {lab_pin.sym} 300 -110 0 1 {name=l67 lab=vcp}
C {lab_pin.sym} 300 -50 0 1 {name=l68 lab=vss}
T {gate line over 5 cascodes} 320 -87 0 0 0.2 0.2 {}
C {capa.sym} 600 -80 0 0 {name=Cw_x_in m=1 value=5f}
C {lab_pin.sym} 600 -110 0 1 {name=l69 lab=x_in}
C {lab_pin.sym} 600 -50 0 1 {name=l70 lab=vss}
T {stub mirror to cascode} 620 -87 0 0 0.2 0.2 {}
C {capa.sym} 900 -80 0 0 {name=Cw_x0 m=1 value=5f}
C {lab_pin.sym} 900 -110 0 1 {name=l71 lab=x0}
C {lab_pin.sym} 900 -50 0 1 {name=l72 lab=vss}
T {stub mirror to cascode} 920 -87 0 0 0.2 0.2 {}
C {capa.sym} 1200 -80 0 0 {name=Cw_x1 m=1 value=5f}
C {lab_pin.sym} 1200 -110 0 1 {name=l73 lab=x1}
C {lab_pin.sym} 1200 -50 0 1 {name=l74 lab=vss}
T {stub mirror to cascode} 1220 -87 0 0 0.2 0.2 {}
C {capa.sym} 1500 -80 0 0 {name=Cw_x2 m=1 value=5f}
C {lab_pin.sym} 1500 -110 0 1 {name=l75 lab=x2}
C {lab_pin.sym} 1500 -50 0 1 {name=l76 lab=vss}
T {stub mirror to cascode} 1520 -87 0 0 0.2 0.2 {}
C {capa.sym} 1800 -80 0 0 {name=Cw_x3 m=1 value=5f}
C {lab_pin.sym} 1800 -110 0 1 {name=l77 lab=x3}
C {lab_pin.sym} 1800 -50 0 1 {name=l78 lab=vss}
T {stub mirror to cascode} 1820 -87 0 0 0.2 0.2 {}
