v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbp dir=in sim_pinnumber=3}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcp dir=in sim_pinnumber=4}
B 5 97.5 -32.5 102.5 -27.5 {name=vg dir=out sim_pinnumber=5}
B 5 -102.5 27.5 -97.5 32.5 {name=enb dir=in sim_pinnumber=6}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -30 100 -30 {}
L 4 -100 30 -80 30 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
T {vss} 5 36 0 0 0.2 0.2 {}
T {vbp} -75 -36 0 0 0.2 0.2 {}
T {vcp} -75 -16 0 0 0.2 0.2 {}
T {vg} 75 -36 0 1 0.2 0.2 {}
T {enb} -75 24 0 0 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} 20 -70 0 0 0.25 0.25 {}
