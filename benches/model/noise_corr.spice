* BOWTI model block bench: the correction stage's own output noise, its inputs held still at the
* crossing's levels (ideal, noiseless sources), iref held at the distribution mirror's diode level

* --- includes ---
* levels.spice, written by the model: v1_run, vg_run, vcp_run, viref_run at the corner's temperature
.include header.spice
.include cells.spice
.include levels.spice

* --- options ---
.option sparse

* --- sources ---
Vdd vdd 0 DC {vdd}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vv1 v1 0 DC {v1_run} AC 1
Vvg vg 0 DC {vg_run}
Vvcp vcp 0 DC {vcp_run}
Vref vref 0 DC {viref_run}
Vsref vref iref DC 0
* current probe: 1 V per A of the sunk current
Hp p 0 Vsref 1

* --- block ---
Xcor vdd 0 v1 vg vcp iref ena enb bowti_corr

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(p) Vv1 dec 10 100 10meg
setplot previous
let in = onoise_spectrum
wrdata noise_corr.txt in
.endc
.end
