v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -520 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 -480 0 0 {name=p3 lab=iref}
C {ipin.sym} -360 -440 0 0 {name=p4 lab=vcp}
C {ipin.sym} -360 -400 0 0 {name=p5 lab=ena}
C {ipin.sym} -360 -360 0 0 {name=p6 lab=enb}
C {opin.sym} -360 -320 0 0 {name=p7 lab=iout0}
C {opin.sym} -360 -280 0 0 {name=p8 lab=iout1}
C {opin.sym} -360 -240 0 0 {name=p9 lab=iout2}
C {opin.sym} -360 -200 0 0 {name=p10 lab=iout3}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MPm_in
W=30
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -560 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -590 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=x_in}
N 20 -560 100 -560 {lab=vdd}
C {lab_pin.sym} 100 -560 0 1 {name=l4 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 150 -567 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPc_in
W=14
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -380 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 20 -410 0 1 {name=l6 lab=x_in}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=iref}
N 20 -380 100 -380 {lab=vdd}
C {lab_pin.sym} 100 -380 0 1 {name=l8 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 150 -387 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=MPm_0
W=30
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -560 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 480 -590 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 480 -530 0 1 {name=l11 lab=x0}
N 480 -560 560 -560 {lab=vdd}
C {lab_pin.sym} 560 -560 0 1 {name=l12 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 610 -567 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -380 0 0 {name=MPc_0
W=14
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -380 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 480 -410 0 1 {name=l14 lab=x0}
C {lab_pin.sym} 480 -350 0 1 {name=l15 lab=iout0}
N 480 -380 560 -380 {lab=vdd}
C {lab_pin.sym} 560 -380 0 1 {name=l16 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 610 -387 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -560 0 0 {name=MPm_1
W=30
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -560 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 940 -590 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 940 -530 0 1 {name=l19 lab=x1}
N 940 -560 1020 -560 {lab=vdd}
C {lab_pin.sym} 1020 -560 0 1 {name=l20 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 1070 -567 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -380 0 0 {name=MPc_1
W=14
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -380 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 940 -410 0 1 {name=l22 lab=x1}
C {lab_pin.sym} 940 -350 0 1 {name=l23 lab=iout1}
N 940 -380 1020 -380 {lab=vdd}
C {lab_pin.sym} 1020 -380 0 1 {name=l24 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 1070 -387 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -560 0 0 {name=MPm_2
W=30
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1360 -560 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 1400 -590 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1400 -530 0 1 {name=l27 lab=x2}
N 1400 -560 1480 -560 {lab=vdd}
C {lab_pin.sym} 1480 -560 0 1 {name=l28 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 1530 -567 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -380 0 0 {name=MPc_2
W=14
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1360 -380 0 0 {name=l29 lab=vcp}
C {lab_pin.sym} 1400 -410 0 1 {name=l30 lab=x2}
C {lab_pin.sym} 1400 -350 0 1 {name=l31 lab=iout2}
N 1400 -380 1480 -380 {lab=vdd}
C {lab_pin.sym} 1480 -380 0 1 {name=l32 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 1530 -387 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -560 0 0 {name=MPm_3
W=30
L=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -560 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 1860 -590 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1860 -530 0 1 {name=l35 lab=x3}
N 1860 -560 1940 -560 {lab=vdd}
C {lab_pin.sym} 1940 -560 0 1 {name=l36 lab=vdd}
T {30/5: 150 um2 matching, Vov 0.2, 10 uA} 1990 -567 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -380 0 0 {name=MPc_3
W=14
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -380 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 1860 -410 0 1 {name=l38 lab=x3}
C {lab_pin.sym} 1860 -350 0 1 {name=l39 lab=iout3}
N 1860 -380 1940 -380 {lab=vdd}
C {lab_pin.sym} 1940 -380 0 1 {name=l40 lab=vdd}
T {14/1: cascode Vov 0.1, 10 uA} 1990 -387 0 0 0.2 0.2 {}
T {vpm = iref: mirror gate taken from the cascode drain} -20 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPs_vpm
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -180 0 0 {name=l41 lab=ena}
C {lab_pin.sym} 20 -210 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l43 lab=iref}
N 20 -180 100 -180 {lab=vdd}
C {lab_pin.sym} 100 -180 0 1 {name=l44 lab=vdd}
T {1/0.5: vpm to vdd in sleep, pA leak} 150 -187 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -180 0 0 {name=MPs_vcp
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -180 0 0 {name=l45 lab=ena}
C {lab_pin.sym} 480 -210 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 480 -150 0 1 {name=l47 lab=vcp}
N 480 -180 560 -180 {lab=vdd}
C {lab_pin.sym} 560 -180 0 1 {name=l48 lab=vdd}
T {1/0.5: vcp to vdd in sleep, pA leak} 610 -187 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 0 {name=MNs_0
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -20 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 480 -50 0 1 {name=l50 lab=iout0}
C {lab_pin.sym} 480 10 0 1 {name=l51 lab=vss}
N 480 -20 560 -20 {lab=vss}
C {lab_pin.sym} 560 -20 0 1 {name=l52 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 610 -27 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -20 0 0 {name=MNs_1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -20 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 940 -50 0 1 {name=l54 lab=iout1}
C {lab_pin.sym} 940 10 0 1 {name=l55 lab=vss}
N 940 -20 1020 -20 {lab=vss}
C {lab_pin.sym} 1020 -20 0 1 {name=l56 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 1070 -27 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -20 0 0 {name=MNs_2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1360 -20 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 1400 -50 0 1 {name=l58 lab=iout2}
C {lab_pin.sym} 1400 10 0 1 {name=l59 lab=vss}
N 1400 -20 1480 -20 {lab=vss}
C {lab_pin.sym} 1480 -20 0 1 {name=l60 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 1530 -27 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -20 0 0 {name=MNs_3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -20 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 1860 -50 0 1 {name=l62 lab=iout3}
C {lab_pin.sym} 1860 10 0 1 {name=l63 lab=vss}
N 1860 -20 1940 -20 {lab=vss}
C {lab_pin.sym} 1940 -20 0 1 {name=l64 lab=vss}
T {0.42/1: next diode gate to vss in sleep} 1990 -27 0 0 0.2 0.2 {}
C {capa.sym} -100 200 0 0 {name=Cw_vpm
m=1
value=150f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -100 170 0 1 {name=l65 lab=iref}
C {lab_pin.sym} -100 230 0 1 {name=l66 lab=vss}
T {gate line over 5 mirrors} -80 193 0 0 0.2 0.2 {}
C {capa.sym} 200 200 0 0 {name=Cw_vcp
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 170 0 1 {name=l67 lab=vcp}
C {lab_pin.sym} 200 230 0 1 {name=l68 lab=vss}
T {gate line over 5 cascodes} 220 193 0 0 0.2 0.2 {}
C {capa.sym} 500 200 0 0 {name=Cw_x_in
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 500 170 0 1 {name=l69 lab=x_in}
C {lab_pin.sym} 500 230 0 1 {name=l70 lab=vss}
T {stub mirror to cascode} 520 193 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=Cw_x0
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 800 170 0 1 {name=l71 lab=x0}
C {lab_pin.sym} 800 230 0 1 {name=l72 lab=vss}
T {stub mirror to cascode} 820 193 0 0 0.2 0.2 {}
C {capa.sym} 1100 200 0 0 {name=Cw_x1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1100 170 0 1 {name=l73 lab=x1}
C {lab_pin.sym} 1100 230 0 1 {name=l74 lab=vss}
T {stub mirror to cascode} 1120 193 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=Cw_x2
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1400 170 0 1 {name=l75 lab=x2}
C {lab_pin.sym} 1400 230 0 1 {name=l76 lab=vss}
T {stub mirror to cascode} 1420 193 0 0 0.2 0.2 {}
C {capa.sym} 1700 200 0 0 {name=Cw_x3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1700 170 0 1 {name=l77 lab=x3}
C {lab_pin.sym} 1700 230 0 1 {name=l78 lab=vss}
T {stub mirror to cascode} 1720 193 0 0 0.2 0.2 {}
