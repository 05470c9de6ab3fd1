# igen_sigma, attempt 2: 320 um2 branch units and a stronger injector into ng (2026-12-25)

Attempt 1 (doc/attempts/igen_sigma-1.md) with MINJG1..MINJG6 shortened from L20 to L16, a
fifth more current into ng during the start-up. doc/attempts/igen_sigma-2.patch holds the
schematic change (xschem/qr_igen.sch, tools/gen_cells.py, xschem/qr_mirror.sch). It is not
drawn: the PMOS array of layout/qr_core.tcl still holds W2 units and W0.5 copies, so the
patch alone fails lvs on the drawn core.

## Runs
As in attempt 1, same scratch configuration and clone: `signoff sim CONFIG igen_start -j 3`
(the five corners), `... igen_start --corner tt --samples 30 -j 3` and `... startup -j 2` (the
five corners, both supply ends, both temperature ends), 2026-12-25, 20:35 UTC.

## Result (schematic core)
- sigma(I0)/I0 6.86 % over the 30 samples (mean 10.37 nA, sigma 0.711 nA), inside the 7 %
  budget; the injector does not touch the operating point.
- igen_startup met at every corner: 0.78..0.96 ms, the worst at ss_cold and 2.5 V.
- startup met: 0.52..0.83 ms, peak at most 1.34 % (ff_hot, 70 C, 3.6 V), every corner, both
  supply and temperature ends.

The margin of igen_startup is 4 % on the schematic; the extracted core adds the wiring's
capacitance on pg and ng. The figure is met on the schematic. doc/attempts/igen_sigma-3.md draws it.
