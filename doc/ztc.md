# ZTC characterisation

Bench `ztc` sweeps the two ZTC-candidate geometries as diodes at -40, 27 and 85 C and finds the
gate voltage where the -40 C and 85 C curves cross: the unit geometries of MNz (nfet_01v8 30/1)
and MPz (pfet_01v8 41/1). It also sweeps the Widlar branch as sized (MNw 326/2 over MR, two in
series of two 1.2/4 units, MR gated from the MNg array, four in series of four 0.57/0.5 units, at
9.4 uA, drain at 0.45 V), prints its current with the gate at V_ZTC,n, and prints vg's steepest
temperature slope from the leaf bowti_ztc itself (row vg_slope, R17). The tables below come from
`signoff sim signoff/bowti.toml ztc --corner C --schematic` at the three configured corners (the
ZTC points are device sweeps, so the leaves' layouts do not enter them). The skewed corners come
from `make crossings` (doc/crossings.md).

| corner | V_ZTC,n | I_ZTC,n | V_ZTC,p (abs) | I_ZTC,p |
|---|---|---|---|---|
| tt | 0.907 V | 409 uA | 1.955 V | 1154 uA |
| ss, -40 C, 1.62 V | 0.922 V | 402 uA | 1.970 V | 1142 uA |
| ff, 85 C, 1.98 V | 0.893 V | 415 uA | 1.940 V | 1166 uA |
| sf, 27 C, 1.8 V | 0.882 V | 416 uA | 2.013 V | 1173 uA |
| fs, 27 C, 1.8 V | 0.932 V | 402 uA | 1.900 V | 1139 uA |

Earlier hand runs of 2 um wide diodes (tt, all five processes for L = 2 um) gave the same picture:
the NMOS ZTC voltage falls with L (0.96 V at L = 0.5 um, 0.93 V at 2 um, 0.87 V at 8 um), so a
longer device sits above its own ZTC point at a given gate voltage, and the PMOS ZTC |Vgs| stays
between 1.82 and 2.34 V for every L from 0.15 to 8 um and every process.

## Go/no-go (R9)

MPz's ZTC |Vgs| at ss, -40 C is 1.97 V, above the 1.62 V supply, so no device fits below it. The
go/no-go fails. Following the plan's fallback, MPz is a ratio mirror of MPb (41/1 at 10 uA,
|Vgs| about 1.0 V at tt), well below its ZTC drive, and the residual is carried by the crossing
instead. The figure stays printed by the ztc bench as a record; the project row that gated it
(ztc_p_headroom) was replaced by vg_slope, a row on what the design uses (doc/design_review.rst,
R17).

## What the crossing uses instead

MNz also runs far below its ZTC current (10 uA against 409 uA), in weak inversion, because a
strong-inversion MNz made the loop nearly scale-free (doc/failures.md). The crossing's slope is
set by balancing MNz's falling v1 against the Widlar branch (MNw in weak inversion, the triode MR
gated from the MNg array, which sits just below its own ZTC point: vg falls at most 0.08 to
0.15 mV/K across the three corners), and the correction device MNc (104/8) tilts
what is left. MNw's current at v1 = V_ZTC,n is therefore not a design point; the bench prints it to show how
strongly MR limits the branch there:

| corner | Iw at V_ZTC,n, -40 / 27 / 85 C |
|---|---|
| tt | 4.25 / 4.08 / 4.00 uA |
| ss, 1.62 V | 4.58 / 4.37 / 4.27 uA |
| ff, 1.98 V | 3.94 / 3.80 / 3.74 uA |

vg's steepest temperature slope, -40 to 85 C, from the same runs (row vg_slope, -0.183 to
-0.051 mV/K); the drawn bowti_ztc gives the same to 0.001 mV/K (`signoff run
signoff/bowti_ztc.toml`):

| corner | vg slope |
|---|---|
| tt | -0.117 mV/K |
| ss, 1.62 V, -40 C | -0.082 mV/K |
| ff, 1.98 V, 85 C | -0.147 mV/K |

