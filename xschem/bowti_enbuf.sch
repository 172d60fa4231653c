v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 -120 0 0 {name=p3 lab=en}
C {opin.sym} -360 -80 0 0 {name=p4 lab=ena}
C {opin.sym} -360 -40 0 0 {name=p5 lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1
W=3
L=0.35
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
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=enb}
N 20 -160 100 -160 {lab=vdd}
C {lab_pin.sym} 100 -160 0 1 {name=l4 lab=vdd}
T {3/0.35: 100 fF in 1.5 ns at ss, L for low leak} 150 -167 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=1
L=0.35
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
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
N 20 0 100 0 {lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=vss}
T {1/0.35: 100 fF in 1 ns at ss, L for low leak} 150 -7 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=MP2
W=3
L=0.35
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
C {lab_pin.sym} 540 -160 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 580 -190 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 580 -130 0 1 {name=l11 lab=ena}
N 580 -160 660 -160 {lab=vdd}
C {lab_pin.sym} 660 -160 0 1 {name=l12 lab=vdd}
T {3/0.35: 100 fF in 1.5 ns at ss, L for low leak} 710 -167 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN2
W=1
L=0.35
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
C {lab_pin.sym} 540 0 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 580 -30 0 1 {name=l14 lab=ena}
C {lab_pin.sym} 580 30 0 1 {name=l15 lab=vss}
N 580 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l16 lab=vss}
T {1/0.35: 100 fF in 1 ns at ss, L for low leak} 710 -7 0 0 0.2 0.2 {}
