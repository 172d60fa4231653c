# ZTC characterisation

Bench `ztc` sweeps the two ZTC-candidate geometries as diodes at -40, 27 and 85 C and finds the
gate voltage where the -40 C and 85 C curves cross: MNz (nfet_01v8 30/1) and MPz (pfet_01v8
41/1). It also sweeps the Widlar branch as sized (MNw 326/2 over MR 1.38/4, MR gated from MNg
0.65/0.5 at 10 uA, drain at 0.45 V) and prints its current with the gate at V_ZTC,n. The table below comes from `signoff run signoff/bowti.toml` (bench ztc, at the three
configured corners). The skewed corners come from `make crossings` (doc/crossings.md).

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
instead: the project row ztc_p_headroom stays in signoff/pending with this figure.

## What the crossing uses instead

MNz also runs far below its ZTC current (10 uA against 409 uA), in weak inversion, because a
strong-inversion MNz made the loop nearly scale-free (doc/failures.md). The crossing's slope is
set by balancing MNz's falling v1 against the Widlar branch (MNw in weak inversion, the triode MR
gated from MNg, which sits just below its own ZTC point: vg falls 0.17 mV/K at 10 uA), and the correction device MNc (104/8) tilts
what is left. MNw's current at v1 = V_ZTC,n is therefore not a design point; the bench prints it to show how
strongly MR limits the branch there:

| corner | Iw at V_ZTC,n, -40 / 27 / 85 C |
|---|---|
| tt | 4.43 / 4.22 / 4.11 uA |
| ss, 1.62 V | 4.74 / 4.50 / 4.36 uA |
| ff, 1.98 V | 4.14 / 3.96 / 3.88 uA |
