# igen_sigma, attempt 3: 320 um2 branch units drawn in the PMOS array (2026-12-25)

Attempt 2 (doc/attempts/igen_sigma-2.md) drawn. layout/qr_core.tcl's PMOS array takes W4 L20
units at a pitch of 7.2 um (was W2 at 5.2) and W1 units for the start-up copy, its pg spine
moves 0.7 um right to clear the column 13 cascode's drain stub, and the blocks right of it
move 30 um right. drc and lvs pass, and the box is 47 335 um2 (at most 50 000). On the
extracted core the generator started in up to 1.020 ms at ss_cold and 2.5 V with MINJG1..6 at
L16, so the injector into ng is shortened once more, to L12. doc/attempts/igen_sigma-3.patch
holds the schematic, generator and layout change.

## Runs

On clones of commit 1482ba8 with the patch, 2026-12-25, 21:40..21:55 UTC: `signoff run
signoff/core.toml` and `signoff run signoff/quotaref.toml` (MINJG at L16), `signoff sim
signoff/core.toml igen_start -j 3` and `signoff sim signoff/quotaref.toml tc line --corner tt`
(MINJG at L12).

## Result

- core_igen_startup on the extracted core: 0.77..0.97 ms with L12, the worst at ss_cold and
  2.5 V (1.02 ms with L16).
- The transient rows hold at L16: startup at most 0.84 ms, its peak at most 1.50 %, the 0.3 V
  brown-out's peak 4.48 % (limit 5), the steps at most 2.82 %, VREF's sigma 0.51 % over 30
  samples.
- Fifteen rows give no figure: tc, line, psrr, pm, rout, the model rows and ripple. Their
  operating points, seeded from the live state and stepped point by point, land at scattered
  points (at tt: 0, 12.5, 17.5, 22.5, 25, 30, 37.5 and 42.5 C of the tc sweep, between points
  that hold) in a state with the injectors half on (VSG 0.54 V) and VREF at 0.55..0.85 V, after
  ngspice's gmin and source stepping fail. Nodesetting dn as well did not change it, and the
  same operating point found by hand from the same nodesets at 0 C is the live one.

## Cause

Not found. The landed core's operating points converge at every point with the same benches;
with the wider branches and copy they do not. The figure itself is met (6.86 % on the
schematic, attempt 2), but landing it would leave fifteen locked and project rows unmeasured,
so igen_sigma stays pending. Next: find which node the solver loses (a nodeset on every series
node of the branches, or the operating point taken from a transient's end), then land the
patch.
