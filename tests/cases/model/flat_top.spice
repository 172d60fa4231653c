.subckt bowti vdd vss en iout0 iout1 iout2 iout3
X0 vdd en ena vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt bowti_enbuf vdd vss en ena enb
.ends
