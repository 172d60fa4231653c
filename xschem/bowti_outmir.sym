v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 190 80 190 {}
L 4 -80 -70 -80 190 {}
L 4 80 -70 80 190 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=inout sim_pinnumber=3}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcp dir=in sim_pinnumber=4}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ena dir=in sim_pinnumber=5}
B 5 -102.5 7.5 -97.5 12.5 {name=enb dir=in sim_pinnumber=6}
B 5 -102.5 27.5 -97.5 32.5 {name=fast dir=in sim_pinnumber=7}
B 5 -102.5 47.5 -97.5 52.5 {name=gp dir=inout sim_pinnumber=8}
B 5 97.5 -32.5 102.5 -27.5 {name=iout0 dir=out sim_pinnumber=9}
B 5 97.5 -12.5 102.5 -7.5 {name=iout1 dir=out sim_pinnumber=10}
B 5 97.5 7.5 102.5 12.5 {name=iout2 dir=out sim_pinnumber=11}
B 5 97.5 27.5 102.5 32.5 {name=iout3 dir=out sim_pinnumber=12}
B 5 97.5 47.5 102.5 52.5 {name=sel0_0 dir=in sim_pinnumber=13}
B 5 97.5 67.5 102.5 72.5 {name=sel0_1 dir=in sim_pinnumber=14}
B 5 97.5 87.5 102.5 92.5 {name=sel1_0 dir=in sim_pinnumber=15}
B 5 97.5 107.5 102.5 112.5 {name=sel1_1 dir=in sim_pinnumber=16}
B 5 97.5 127.5 102.5 132.5 {name=sel2_0 dir=in sim_pinnumber=17}
B 5 97.5 147.5 102.5 152.5 {name=sel2_1 dir=in sim_pinnumber=18}
B 5 97.5 167.5 102.5 172.5 {name=sel3_0 dir=in sim_pinnumber=19}
B 5 97.5 187.5 102.5 192.5 {name=sel3_1 dir=in sim_pinnumber=20}
L 4 -100 -50 -80 -50 {}
T {iref} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vcp} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {ena} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {enb} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {fast} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {gp} -75 44 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {iout0} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {iout1} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {iout2} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {iout3} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {sel0_0} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {sel0_1} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {sel1_0} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {sel1_1} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
T {sel2_0} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
T {sel2_1} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
T {sel3_0} 75 164 0 1 0.2 0.2 {}
L 4 80 190 100 190 {}
T {sel3_1} 75 184 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} 5 -68 0 0 0.2 0.2 {}
L 4 0 190 0 210 {}
T {vss} 5 176 0 0 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.25 0.25 {}
T {@name} 40 -110 0 0 0.25 0.25 {}
