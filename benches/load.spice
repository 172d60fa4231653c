* BOWTI bench load: the next stage's input, one per output

.subckt load in vdd vss
* diode and its copy
xdio in in vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xcpy vdd in vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* 2 pF: 2 fF/um2 on (W+0.15)(L+0.15) um2
xcap in vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 m=1
.ends load
