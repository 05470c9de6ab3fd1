# igen_sigma, attempt 1: branch units of 320 um2 (2026-12-25)

Figure: sigma(I0)/I0 of the generator with its mirror load, I0 read through the ib leg, 30
samples at tt (`signoff sim CONFIG igen_start --corner tt --samples 30`). Landed: 7.3 % (mean
10.29 nA, sigma 0.749 nA, doc/runs/igen_law.txt), against the 7 % budget of the generator.

## Circuit tried
Every PMOS on pg doubled in width at the same length, so that every ratio stays a count of
units: the generator's branch units MPA1..MPA3, MPB and MPC and the mirror's legs four W4 L20
in series (320 um2 a unit, i_f about 3 at 10 nA, was W2), and the start-up copy MSN1..MSN8 W1
L20 (was W0.5), which keeps it at I0/8. doc/attempts/igen_sigma-1.patch holds the change to
xschem/qr_igen.sch, tools/gen_cells.py and the regenerated xschem/qr_mirror.sch.

## Runs
Schematic core and buffer, scratch configuration (signoff/quotaref.toml with qr_core's layout
left out, so that signoff simulates its schematic), on a clone of commit c7e9fce:
`signoff sim CONFIG igen_start --corner tt --samples 30 -j 3`, `... igen_start -j 5` (the five
corners) and `... startup --corner tt`.

## Result
- sigma(I0)/I0 6.86 % (mean 10.37 nA, sigma 0.711 nA): inside the 7 % budget.
- igen_startup missed: 1.005 ms at ss_cold and 2.5 V, 1.000 ms at sf_cold and 2.5 V (at most
  1 ms); tt 0.92 ms, ff_hot 0.82 ms, fs_cold 0.96 ms.
- startup at tt: 0.73..0.82 ms, peak at most 0.55 %, both temperature ends.

## Cause
The doubled gate area on pg doubles the capacitance that the generator charges through its
own loop once the injectors are released, and the injector into ng (MINJG1..MINJG6, six W0.5
L20 in series, 0.13..0.36 uA) was sized for the 160 um2 branches. Attempt 2 strengthens it.
