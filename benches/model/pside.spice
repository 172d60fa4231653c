* BOWTI model block bench: the loop cut at MNw's gate. A current sink stands for the Widlar branch on
* vbp; the PMOS diode MPb, its copies MPz (into MNz), MPg (into the MNg array) and the cascode bias
* give v1, vg, vbp and vcp against that branch current and temperature

* --- includes ---
* the model's command links in the corner's models (header.spice) and the leaves (cells.spice),
* extracted where drawn
.include header.spice
.include cells.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
* MNw held off: the sink carries the branch current instead
Vv1w v1w 0 DC 0
Iw vbp 0 DC 2u

* --- blocks ---
Xwid vdd 0 v1w v1 vbp vcp vg ena enb bowti_widlar
Xztc vdd 0 vbp vcp vg enb bowti_ztc
Xcas vdd 0 v1 vbp vcp ena enb bowti_casbias

.control
set num_threads=1
* 0.8 to 6 uA covers the branch at every corner (2.2 to 2.6 uA running); -40 to 85 C in the drift bench's steps
dc Iw 0.8u 6u 0.05u temp -40 85 5
let v1 = v(v1)
let vg = v(vg)
let vbp = v(vbp)
let vcp = v(vcp)
set wr_singlescale
set wr_vecnames
wrdata pside.txt v1 vg vbp vcp
.endc
.end
