* BOWTI probes: injector current and each stack's headroom after power-up, by schematic device names

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice

* --- options ---
.option method=gear

* --- parameters ---
.param tramp=1u

* --- sources ---
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* en follows the supply
Ven en_drv 0 PWL(0 0 {tramp} {vdd})
Ren en_drv en 2k

* --- device under test ---
Xdut vdd 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ out0 out1 out2 out3 bowti

* output sense and loads
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

* --- saved ---
.save i(vs0) i(vs1) i(vs2) i(vs3) @m.xdut.xcas.xminj.msky130_fd_pr__nfet_01v8[id]
* drain-source voltage and saturation voltage of the tightest device of each stack
.save @m.xdut.xout.xmpm_0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xout.xmpm_0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xout.xmpc_0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xout.xmpc_0.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xout.xmpm_in.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xout.xmpm_in.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xout.xmpc_in.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xout.xmpc_in.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcor.xmno.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcor.xmno.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcor.xmnoc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcor.xmnoc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcor.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcor.xmnc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcor.xmncc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcor.xmncc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xwid.xmnw.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xwid.xmnw.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xwid.xmnwc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xwid.xmnwc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xwid.xmpz2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xwid.xmpz2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xztc.xmpg2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xztc.xmpg2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcas.xmnsk.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcas.xmnsk.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 10n 40u 0 20n
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let iinj = @m.xdut.xcas.xminj.msky130_fd_pr__nfet_01v8[id]
* headroom: |vds| - |vdsat|
let hr_mpm0 = abs(@m.xdut.xout.xmpm_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xout.xmpm_0.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mpc0 = abs(@m.xdut.xout.xmpc_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xout.xmpc_0.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mpmin = abs(@m.xdut.xout.xmpm_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xout.xmpm_in.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mpcin = abs(@m.xdut.xout.xmpc_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xout.xmpc_in.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mno = abs(@m.xdut.xcor.xmno.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcor.xmno.msky130_fd_pr__nfet_01v8[vdsat])
let hr_mnoc = abs(@m.xdut.xcor.xmnoc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcor.xmnoc.msky130_fd_pr__nfet_01v8[vdsat])
let hr_mnc = abs(@m.xdut.xcor.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcor.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
let hr_mncc = abs(@m.xdut.xcor.xmncc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcor.xmncc.msky130_fd_pr__nfet_01v8[vdsat])
let hr_mnw = abs(@m.xdut.xwid.xmnw.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xwid.xmnw.msky130_fd_pr__nfet_01v8[vdsat])
let hr_mnwc = abs(@m.xdut.xwid.xmnwc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xwid.xmnwc.msky130_fd_pr__nfet_01v8[vdsat])
let hr_mpz = abs(@m.xdut.xwid.xmpz2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xwid.xmpz2.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mpg = abs(@m.xdut.xztc.xmpg2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xztc.xmpg2.msky130_fd_pr__pfet_01v8[vdsat])
let hr_mnsk = abs(@m.xdut.xcas.xmnsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcas.xmnsk.msky130_fd_pr__nfet_01v8[vdsat])
set wr_singlescale
set wr_vecnames
wrdata probes.txt i0 i1 i2 i3 iinj hr_mpm0 hr_mpc0 hr_mpmin hr_mpcin hr_mno hr_mnoc hr_mnc hr_mncc hr_mnw hr_mnwc hr_mpz hr_mpg hr_mnsk
.endc
.end
