# ripple_shift, attempt 1: the first drawn core, deep n-wells on vbat (2026-12-25)

The core is the drawn core of commit a919b4f (the generator and the mirror placed by a row
router, the en p-well 4894 um2), extracted by signoff with its capacitance and simulated
unedited. Its four stack p-wells and the generator's two (en and db) sit in deep n-wells tied
to vbat. doc/attempts/ripple-1.patch turns the landed circuit back into it (layout script,
schematics and core netlist). The ripple bench (benches/ripple.sp) starts the circuit up at its corner, seeds the
operating point from the start-up's end, and runs two transients from that point with the
supply held for 50 us and then carrying 50 mV peak to peak through the 10 ohm source, at
200 kHz and at 1 MHz for 1.2 ms each (time step at most 1/20 of the period, reltol 1e-4, 20 pF
load; doc/attempts/ripple-4.md shows that this step scatters the shift by about 1 mV, small
against the shifts here). The
mean is taken over the last 100 us against the 50 us before the ripple. The p-well junctions
that the extraction misses are added from benches/pw2dn.inc.

## Runs

`signoff sim signoff/quotaref.toml ripple -j 3 --out build/ripple/sim_ripple` (19:31 UTC) and
`signoff sim signoff/quotaref.toml step startup brownout -j 3` (19:34 UTC), then
`signoff run signoff/quotaref.toml --only spec -j 3` (20:05 UTC, 396 s on three cores), which
gave the same figures: 33 of 35 items passed, ripple_shift and step_down_peak failed. All ran
on a clone of commit a919b4f on 2026-12-25. The run without the junction include is the same tt deck with
its xpw2dn line removed, run by hand with ngspice in hsa mode. The ripple bench takes 49 s at
tt on one core.

## Result

VREF before the ripple moved by less than 1 uV over the 50 us at every corner, and the
injectors stayed off through both runs.

| corner | shift at 200 kHz (mV) | shift at 1 MHz (mV) | ripple at 200 kHz (mV pp) | ripple at 1 MHz (mV pp) |
|---|---|---|---|---|
| tt | +11.32 | +9.51 | 0.157 | 0.047 |
| ss_cold | +13.48 | +11.10 | 0.152 | 0.048 |
| ff_hot | +8.78 | +7.51 | 0.161 | 0.043 |
| sf_cold | +9.10 | +7.82 | 0.142 | 0.051 |
| fs_cold | +14.48 | +12.01 | 0.176 | 0.050 |

The shift misses its 1 mV limit by 8 to 14 times at every corner. The ripple itself meets
its limit. Without the junction include the shift at tt is +5.88 mV at 200 kHz and +5.22 mV at
1 MHz, so the extraction alone reads it about half as large. The mean settles with a time
constant near 200 us: a window ending 0.6 ms after the ripple starts reads 6 % low at 200 kHz.

The junction include also moves the downward supply step. VREF's peak after the 3.6 to 2.5 V
step is 5.50 to 9.69 % at the five corners (7.86 % at tt) against its 5 % limit, where the
extraction alone gave 3.03 to 3.24 %. The upward step stays at 2.24 to 2.94 %. The start-up
and brown-out rows are met as before.

## Cause

The junctions of the p-wells to the deep n-wells couple vbat into the high-impedance nodes
(en at about 1.3 MOhm, the stack's x nodes and bot), about 1.26 pF into en and 0.12 to 0.36 pF
into each of the others with the card's values at 2 V. The exponential devices behind these
nodes rectify the ripple, and the generator's current and the stack's voltage move up. The
same coupling carries the downward step into en. doc/attempts/ripple-2.md moves the deep
n-wells onto a filtered node.
