* BOWTI top: the eight leaves joined. The top is drawn (mag/bowti.tcl): its extraction gives the
* inter-block wires, and each leaf's own wiring comes from the leaf's layout, so no wire estimate
* stands here (LVS refuses ideal elements)
* Pins: code{k}[b] is bit b of output k's code; the output carries (3 + code) quarter-units of its
* receive current's quarter, code 1 the receive current. hold = 1 keeps the filter's bypass closed.

.subckt bowti vdd vss en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ iout0 iout1 iout2 iout3

* enable buffer, with the deglitch on en's falling edge
Xbuf vdd vss en ena enb bowti_enbuf

* input buffers on vdd for hold and the eight code bits
Xin vdd vss hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1] holdi
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 bowti_inbuf

* ZTC level: MNg on a loop copy gives the triode gate level vg
Xztc vdd vss vbp vcp vg enb bowti_ztc

* self-biased loop: the Widlar branch sets vbp, the diode branch v1; MNw's gate (v1w) joins v1 here
Xwid vdd vss v1 v1 vbp vcp vg ena enb bowti_widlar

* cascode bias and start-up injector
Xcas vdd vss v1 vbp vcp ena enb bowti_casbias

* correction stage, sinks iref from the distribution mirror
Xcor vdd vss v1 vg vcp iref ena enb bowti_corr

* distribution mirror: six quarter-units an output, three of them steered by the code
Xout vdd vss iref vcp ena enb fast gp iout0 iout1 iout2 iout3
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 bowti_outmir

* bypass of the filtered gate line, held closed while hold = 1
Xset vdd vss iref gp ena enb fast holdi vcp bowti_settle

.ends bowti
