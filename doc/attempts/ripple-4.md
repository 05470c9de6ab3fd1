# ripple_shift, attempt 4: the deep n-wells on dn, held at vbat through the start-up (2026-12-25)

Landed. Both deep n-wells of the redrawn core (the stack's and the one under the en and db
p-wells) and their n-well rings are on a node dn instead of vbat. qr_igen drives dn:

| device | size | role |
|---|---|---|
| MDN | W2 L2 PMOS, vbat to dn, gate on ub | on while the injectors are on (ub low), from early in the ramp through the generator's start, so dn follows vbat while the p-wells' nodes come up |
| MD | W0.5 L20 PMOS diode, vbat to dn | afterwards carries only the wells' leakage, gigaohms to ripple; cut off when the supply falls, so a downward step leaves dn up |

No capacitor is added: the deep n-wells' own capacitance to the substrate (1.34 pF in the
extraction) and the p-well junctions hold dn, and the extraction couples dn to vbat by 8 fF.
The start-up's PMOS block draws MD and MDN beside MCK, and dn runs from there over the right
bus to the en well's ring and down the left bus under the PMOS array to the stack's. The
stack's port on its deep n-well is dn (qr_scm), and the layout script writes dnwell dn in its
well file, so the junction include (benches/pw2dn.inc) hangs the missing capacitance on dn.

## The time step

The first runs of the bench at 20 points a period read a shift of -0.95 mV at 1 MHz and tt.
The same tt run by hand, 1 MHz only, from the same extracted netlist:

| points a period | reltol | shift at 1 MHz (mV) |
|---|---|---|
| 20 | 1e-4 | -0.95 |
| 40 | 1e-4 | -0.04 |
| 50 | 1e-4 | +0.33 |
| 60 | 1e-4 | -0.02 |
| 100 | 1e-4 | +0.08 |
| 20 | 1e-5 | +0.07 |
| 35 | 1e-5 | +0.04 |
| 50 | 1e-5 | +0.005 |
| 60 | 1e-5 | +0.03 |

The bench runs at 50 points a period and reltol 1e-5 (benches/ripple_run.ctl), where the runs
agree to about 0.05 mV. Holding the buffer's supply clean left the shift of the 20-point run
unchanged and holding the core's supply clean removed it, so it came from the core, but not
from the ripple: it was integration error in the generator's current.

## Runs

`signoff sim signoff/quotaref.toml ripple -j 3` (the five corners, 21:00 UTC) and `... startup
step brownout --corner tt -j 4` on the working tree that became this commit, 2026-12-25.

## Result

| corner | shift at 200 kHz (mV) | shift at 1 MHz (mV) | ripple at 200 kHz (mV pp) | ripple at 1 MHz (mV pp) |
|---|---|---|---|---|
| tt | +0.013 | +0.005 | 0.012 | 0.005 |
| ss_cold | +0.036 | +0.026 | 0.010 | 0.005 |
| ff_hot | +0.035 | +0.053 | 0.013 | 0.006 |
| sf_cold | +0.016 | +0.006 | 0.012 | 0.007 |
| fs_cold | +0.022 | +0.038 | 0.010 | 0.005 |

Both ripple rows are met at every corner, the shift at most 0.053 mV against 1 mV, from 4.7..9.4
mV with the deep n-wells on vbat (attempt 3). At tt the rows dn_margin_* give dn at least 0.88 V
over every p-well once a step or a brown-out begins, and the p-wells lead dn by at most 0.07 V
during the first 5 us of the 10 us ramp, while the supply is under about 1.3 V and neither MDN
nor MD conducts. The step rows: the 3.6 to 2.5 V step peaks at 0.82 % at tt (1.22..1.32 % with
the deep n-wells on vbat in the CI run of commit 1f31b62).

In simulation dn settles 32 mV under vbat, because the extracted netlist holds no junction
leakage, only capacitance; on silicon MD carries the deep n-wells' leakage and dn sits lower by
its VSG at that current. The margin after the start-up hardly depends on it: at tt and 2.5 V,
MDN holds dn at vbat until the injectors are released (336 us), after the stack's p-wells peak
(x2 at 68 mV under dn, 204 us), and the highest p-well (x3) then sits 1.40 V under vbat, so MD
may drop dn by nearly that much before a junction turns on (a hand run of the startup deck at
tt, 2.5 V, with these measures added).
