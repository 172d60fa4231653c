* The cells of bench drift
* bowti_enbuf, extracted by Magic
.subckt bowti_enbuf vdd vss en ena enb
.ends
* bowti_ztc, extracted by Magic
.subckt bowti_ztc vdd vss vbp vcp vg enb
.ends
