# ripple_shift, attempt 3: the redrawn core, deep n-wells on vbat (2026-12-25)

The core redrawn for matching (commit b0ded55: one PMOS array on pg, the pair in halves, M2G at
the centre of the folded M1G strings), with the en p-well compacted from 4894 to 2641 um2. Its
deep n-wells are still tied to vbat: the en island couples 336 fF into en (607 fF before), the
stack's islands 83..159 fF into bot and x1..x3. doc/attempts/ripple-3.patch turns the landed
circuit back into it. The junction include is the landed layout's well file with its dnwell
line on vbat (the islands are the same), and the ripple bench's xpw2dn line then starts on
vbat.

## Runs

`signoff sim signoff/quotaref.toml ripple -j 4 --out build/r1` on a clone of commit b0ded55
with the ripple bench of attempt 4 (50 points a period, reltol 1e-5), 2026-12-25, 20:59 UTC.

## Result

| corner | shift at 200 kHz (mV) | shift at 1 MHz (mV) | ripple at 200 kHz (mV pp) | ripple at 1 MHz (mV pp) |
|---|---|---|---|---|
| tt | +6.96 | +6.21 | 0.144 | 0.044 |
| ss_cold | +8.59 | +7.26 | 0.135 | 0.046 |
| ff_hot | +5.30 | +5.07 | 0.154 | 0.043 |
| sf_cold | +5.30 | +4.67 | 0.133 | 0.045 |
| fs_cold | +9.42 | +8.00 | 0.155 | 0.048 |

The compact en well takes the shift from 7.5..14.5 mV (attempt 1) to 4.7..9.4 mV, still five to
nine times the 1 mV limit at every corner; the ripple meets its row.

## Cause

The p-well junctions still carry the supply into en, bot and the stack's x nodes, where the
exponential devices rectify it. Less well area alone cannot take out a factor of nine: the en
well holds the 18 M1G units and M2G at the least spacing the kit allows. Attempt 4 takes the
deep n-wells off vbat.
