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
L 4 -80 80 80 80 {}
L 4 -80 -50 -80 80 {}
L 4 80 -50 80 80 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -32.5 -97.5 -27.5 {name=iref dir=in sim_pinnumber=3}
B 5 -102.5 -12.5 -97.5 -7.5 {name=gp dir=in sim_pinnumber=4}
B 5 -102.5 7.5 -97.5 12.5 {name=ena dir=in sim_pinnumber=5}
B 5 -102.5 27.5 -97.5 32.5 {name=enb dir=in sim_pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=fast dir=out sim_pinnumber=7}
B 5 -102.5 47.5 -97.5 52.5 {name=hold dir=in sim_pinnumber=8}
B 5 -102.5 67.5 -97.5 72.5 {name=vcp dir=in sim_pinnumber=9}
L 4 -100 -30 -80 -30 {}
T {iref} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {gp} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {ena} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {enb} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {hold} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {vcp} -75 64 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {fast} 75 -6 0 1 0.2 0.2 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
L 4 0 80 0 90 {}
T {vss} 5 56 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.25 0.25 {}
T {@name} 40 -90 0 0 0.25 0.25 {}
