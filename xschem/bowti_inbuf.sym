v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 -70 110 70 110 {}
L 4 -70 -110 -70 110 {}
L 4 70 -110 70 110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -92.5 -92.5 -87.5 -87.5 {name=hold dir=in sim_pinnumber=3}
B 5 -92.5 -72.5 -87.5 -67.5 {name=code0_0 dir=in sim_pinnumber=4}
B 5 -92.5 -52.5 -87.5 -47.5 {name=code0_1 dir=in sim_pinnumber=5}
B 5 -92.5 -32.5 -87.5 -27.5 {name=code1_0 dir=in sim_pinnumber=6}
B 5 -92.5 -12.5 -87.5 -7.5 {name=code1_1 dir=in sim_pinnumber=7}
B 5 -92.5 7.5 -87.5 12.5 {name=code2_0 dir=in sim_pinnumber=8}
B 5 -92.5 27.5 -87.5 32.5 {name=code2_1 dir=in sim_pinnumber=9}
B 5 -92.5 47.5 -87.5 52.5 {name=code3_0 dir=in sim_pinnumber=10}
B 5 -92.5 67.5 -87.5 72.5 {name=code3_1 dir=in sim_pinnumber=11}
B 5 87.5 -92.5 92.5 -87.5 {name=holdi dir=out sim_pinnumber=12}
B 5 87.5 -72.5 92.5 -67.5 {name=sel0_0 dir=out sim_pinnumber=13}
B 5 87.5 -52.5 92.5 -47.5 {name=sel0_1 dir=out sim_pinnumber=14}
B 5 87.5 -32.5 92.5 -27.5 {name=sel1_0 dir=out sim_pinnumber=15}
B 5 87.5 -12.5 92.5 -7.5 {name=sel1_1 dir=out sim_pinnumber=16}
B 5 87.5 7.5 92.5 12.5 {name=sel2_0 dir=out sim_pinnumber=17}
B 5 87.5 27.5 92.5 32.5 {name=sel2_1 dir=out sim_pinnumber=18}
B 5 87.5 47.5 92.5 52.5 {name=sel3_0 dir=out sim_pinnumber=19}
B 5 87.5 67.5 92.5 72.5 {name=sel3_1 dir=out sim_pinnumber=20}
L 4 -90 -90 -70 -90 {}
T {hold} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
T {code0_0} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
T {code0_1} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
T {code1_0} -65 -36 0 0 0.2 0.2 {}
L 4 -90 -10 -70 -10 {}
T {code1_1} -65 -16 0 0 0.2 0.2 {}
L 4 -90 10 -70 10 {}
T {code2_0} -65 4 0 0 0.2 0.2 {}
L 4 -90 30 -70 30 {}
T {code2_1} -65 24 0 0 0.2 0.2 {}
L 4 -90 50 -70 50 {}
T {code3_0} -65 44 0 0 0.2 0.2 {}
L 4 -90 70 -70 70 {}
T {code3_1} -65 64 0 0 0.2 0.2 {}
L 4 70 -90 90 -90 {}
T {holdi} 65 -96 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
T {sel0_0} 65 -76 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
T {sel0_1} 65 -56 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
T {sel1_0} 65 -36 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
T {sel1_1} 65 -16 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
T {sel2_0} 65 4 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
T {sel2_1} 65 24 0 1 0.2 0.2 {}
L 4 70 50 90 50 {}
T {sel3_0} 65 44 0 1 0.2 0.2 {}
L 4 70 70 90 70 {}
T {sel3_1} 65 64 0 1 0.2 0.2 {}
L 4 0 -130 0 -110 {}
T {vdd} 5 -108 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
T {vss} 5 96 0 0 0.2 0.2 {}
T {@symname} -70 -150 0 0 0.25 0.25 {}
T {@name} 30 -150 0 0 0.25 0.25 {}
