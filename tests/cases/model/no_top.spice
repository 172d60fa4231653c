.subckt bowti_enbuf vdd vss en ena enb
.ends
