* BOWTI model block bench: the correction stage at the loop's levels against temperature. MNc
* (gate v1) under its cascode, the fold and the sink; the current it sinks from iref, held at the
* distribution mirror's diode level, against a small step of v1 around the crossing

* --- includes ---
* levels.spice, written by the model: the loop's levels against temperature as functions of it,
* v1_t, vg_t, vcp_t (the crossing, from the pside and branch benches) and viref_t (the distribution
* mirror's diode level, from the outmir bench)
.include header.spice
.include cells.spice
.include levels.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vv1 v1 v1c DC 0
Bv1c v1c 0 V = v1_t(temper)
Bvg vg 0 V = vg_t(temper)
Bvcp vcp 0 V = vcp_t(temper)
* the diode's level, sensed: the current into the stage is iref
Bref vref 0 V = viref_t(temper)
Vsref vref iref DC 0

* --- block ---
Xcor vdd 0 v1 vg vcp iref ena enb bowti_corr

.control
set num_threads=1
* v1 from 30 mV below to 30 mV above the crossing, in 2 mV steps: the current, its slope and its
* reach under mismatch (the loop moves v1 by about 4 mV a sigma at ss_cold)
dc Vv1 -30m 30m 2m temp -40 85 5
let iref = i(vsref)
set wr_singlescale
set wr_vecnames
wrdata corr.txt iref
.endc
.end
