# Crossings

The skewed corners (R8) and fast process at low supply are run outside CI with `make crossings`,
which runs `signoff run crossings/bowti_crossings.toml` on the schematic netlists. The
configuration has its own rows, with the specification's limits for output current, drift and
start-up, and the project's rows for the injector and the ZTC points. The last run gave:

| corner | iout (uA) | drift (ppm/C) | start-up | injector after start (uA) | V_ZTC,n | V_ZTC,p (abs) |
|---|---|---|---|---|---|---|
| sf, 1.8 V, 27 C | 8.47 | 256 | 1 | 4e-7 | 0.882 V | 2.013 V |
| fs, 1.8 V, 27 C | 11.06 | 433 | 1 | 7e-8 | 0.932 V | 1.900 V |
| ff, 1.62 V, 85 C | 8.81 | 124 | 1 | 8e-6 | 0.893 V | 1.940 V |

The drift sweep runs from -40 to 85 C at each corner's process and supply. Every row is met
except the PMOS ZTC headroom, which misses at every corner, as at tt (doc/ztc.md): that run ends
SIGNOFF FAIL on that row alone. Because MNz, MNw, MR, MNg and MNc are all NMOS, skew moves the
crossing's two curves together and the output spread across the five processes stays within
8.5 to 11.2 uA.
