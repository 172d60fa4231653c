.subckt bowti vdd vss en iout0 iout1 iout2 iout3
Xbuf vdd vss en ena enb bowti_enbuf
.ends
