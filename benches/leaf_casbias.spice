* BOWTI leaf bench: the cascode bias alone, vcp under its load against its value in the running macro

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- options ---
.option method=gear

* --- parameters ---
* v1 and vbp (from the corner, signoff/bowti_leaf.corners.toml): the leaf's inputs at their running
* values in the macro; vcp, the macro's vcp there, is read by the measurement (SIGNOFF_VCP). The leaf sleeps until twake, then wakes as in the
* macro: vcp starts from vdd, where MPsw held it, and is read over the run's last 1 us.
.param twake=1u tedge=1n

* --- sources ---
Vdd vdd 0 DC {vdd}
Vv1 v1 0 DC {v1}
* vbp's source: what it delivers is the current the injector (and nothing else at DC) draws
Vvbp vbp 0 DC {vbp}
Vena ena 0 PWL(0 0 {twake} 0 {twake+tedge} {vdd})
Venb enb 0 PWL(0 {vdd} {twake} {vdd} {twake+tedge} 0)

* --- device under test ---
Xdut vdd 0 v1 vbp vcp ena enb bowti_casbias

* --- next stage: every cascode gate on vcp, at its size, in saturation ---
* each source fed from vdd through a resistor that gives about its running current at tt (about
* 0.6 V across it; the gate's capacitance hardly depends on the current), each drain to ground: the five distribution-mirror cascodes 80/0.5 (outmir) and the loop's
* cascodes 20/0.5 (MPzc in widlar, MPgc in ztc, MPcmc in corr)
Xmpc_in 0 vcp sin vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1
Xmpc_0 0 vcp s0 vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1
Xmpc_1 0 vcp s1 vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1
Xmpc_2 0 vcp s2 vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1
Xmpc_3 0 vcp s3 vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1
Xmpzc 0 vcp sz vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
Xmpgc 0 vcp sg vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
Xmpcmc 0 vcp sc vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1
* and bowti_settle's restart delay source MPte 0.42/20, not a cascode: source on vdd, its drain te
* charged to vdd once the delay has run, so it carries no current
Xmpte vdd vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Rin vdd sin 62k
R0 vdd s0 62k
R1 vdd s1 62k
R2 vdd s2 62k
R3 vdd s3 62k
Rz vdd sz 120k
Rg vdd sg 120k
Rc vdd sc 120k

* --- saved ---
.save v(vcp) i(vvbp)

.control
tran 10n 30u 0 20n
let vcp = v(vcp)
let iinj = -i(vvbp)
set wr_singlescale
set wr_vecnames
wrdata leaf_casbias.txt vcp iinj
.endc
.end
