* BOWTI top: the seven leaves joined. The top is drawn (mag/bowti.tcl): its extraction gives the
* inter-block wires, and each leaf's own wiring comes from the leaf's layout, so no wire estimate
* stands here (LVS refuses ideal elements)

.subckt bowti vdd vss en iout0 iout1 iout2 iout3

* enable buffer
Xbuf vdd vss en ena enb bowti_enbuf

* ZTC level: MNg on a loop copy gives the triode gate level vg
Xztc vdd vss vbp vcp vg enb bowti_ztc

* self-biased loop: the Widlar branch sets vbp, the diode branch v1; MNw's gate (v1w) joins v1 here
Xwid vdd vss v1 v1 vbp vcp vg ena enb bowti_widlar

* cascode bias and start-up injector
Xcas vdd vss v1 vbp vcp ena enb bowti_casbias

* correction stage, sinks iref from the distribution mirror
Xcor vdd vss v1 vg vcp iref ena enb bowti_corr

* distribution mirror
Xout vdd vss iref vcp ena enb fast gp iout0 iout1 iout2 iout3 bowti_outmir

* bypass of the filtered gate line
Xset vdd vss iref gp ena enb fast bowti_settle

.ends bowti
