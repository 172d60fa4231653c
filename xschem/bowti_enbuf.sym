v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in sim_pinnumber=3}
B 5 77.5 -12.5 82.5 -7.5 {name=ena dir=out sim_pinnumber=4}
B 5 77.5 7.5 82.5 12.5 {name=enb dir=out sim_pinnumber=5}
L 4 -80 -10 -60 -10 {}
T {en} -55 -16 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {ena} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {enb} 55 4 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {vdd} 5 -28 0 0 0.2 0.2 {}
L 4 0 30 0 50 {}
T {vss} 5 16 0 0 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 20 -70 0 0 0.25 0.25 {}
