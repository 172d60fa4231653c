* BOWTI model block bench: the loop cut at MNw's gate, at the crossing; its return ratio T0(f) and
* the open loop's noise at v1 (MNz, the Widlar branch, the copies and MNg's vg all inside)

* --- includes ---
* levels.spice, written by the model: v1_run, the crossing's v1 at the corner's temperature
.include header.spice
.include cells.spice
.include levels.spice

* --- options ---
* sparse: KLU breaks .noise
.option sparse

* --- sources ---
Vdd vdd 0 DC {vdd}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
* MNw's gate, held at the crossing: the loop is cut here; AC 1 for the return ratio v(v1) / v(v1w)
Vv1w v1w 0 DC {v1_run} AC 1

* --- blocks ---
Xwid vdd 0 v1w v1 vbp vcp vg ena enb bowti_widlar
Xztc vdd 0 vbp vcp vg enb bowti_ztc
Xcas vdd 0 v1 vbp vcp ena enb bowti_casbias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let v1 = v(v1)
wrdata noise_loop_op.txt v1
ac dec 10 100 10meg
let t0re = real(v(v1))
let t0im = imag(v(v1))
wrdata noise_loop_t0.txt t0re t0im
noise v(v1) Vv1w dec 10 100 10meg
setplot previous
let vn = onoise_spectrum
wrdata noise_loop.txt vn
.endc
.end
