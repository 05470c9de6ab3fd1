# tc_typical centred, attempt 1: one unit more in stage 4 (2026-12-25)

Landed. The untrimmed curve of commit 9292173 peaks near 10 C at 1.2512 V and falls to 1.2478 V
at 70 C: 42.2 ppm/C at tt (tc row, CI run of 9292173). Stage 4's M1 takes eleven W2 L8 units in
series instead of ten (tools/gen_cells.py, SCM_N), drawn as AABAABAAABAABAA, still
common-centroid, with the pnp array and the two risers beside the stack moved 10 um right.
VREF at 27 C rises by 5 mV and the peak moves to about 20 C.

## Runs

On a clone of commit 9292173 with this change, 2026-12-25, 22:36..22:50 UTC: `signoff run
signoff/core.toml` (SIGNOFF PASS, 42 648 um2) and `signoff run signoff/quotaref.toml` (SIGNOFF
PASS, 40 of 40 rows).

## Result (extracted core, schematic buffer)

| figure | before (N4 = 10) | N4 = 11 |
|---|---|---|
| tc at tt (ppm/C) | 42.2 | 29.9 |
| tc, worst corner (ppm/C) | 53.2 (ff_hot) | 39.3 (ff_hot) |
| tc, best corner (ppm/C) | 33.7 | 22.8 (ss_cold) |
| VREF at tt, 3.0 V, 27 C (V) | 1.2512 | 1.2562 |
| VREF over the corners (V) | 1.2402..1.2574 | 1.2461..1.2620 |
| VREF's peak at tt | about 10 C | about 20 C (1.2563 V) |

The row tc_typical_centred (at most 30 ppm/C at tt) is met with 0.1 ppm/C to spare, and
vref_typical with 3.8 mV to its 1.26 V limit. Every other row holds. Over the 30 held-out
mismatch samples of `make run-tc_heldout` (commit 66246d3) the TC is 30.1 +- 2.4 ppm/C (26.0 to
34.8), so the nominal figure sits at the middle of the spread.

## The generator's law (not landed)

The specification's review wants the curve centred by a steeper law rather than by the stack,
so that VREF stays near 1.253 V. The law was studied on the generator alone, netlist edits of
the generated qr_igen (benches/model/igen.sp at tt, I0 through the i1 leg, law exponent m of
I0 ~ T^m over 0..70 C), and the whole reference then estimated from the fitted model
(model/fit.py: VEB of the stack's pnp at 5 I0, the four stages at the legs, the buffer's
offset; 36.1 ppm/C at 1.2509 V for the landed circuit against 42.2 measured).

| generator | I0 at 27 C (nA) | m |
|---|---|---|
| landed: K = 2 (Q1 at 4 I0), M1G two strings of 9, M2G one unit | 10.44 | 1.022 |
| K = 1 (A2, A3 and their pair halves removed), strings of 9 | 1.63 | 3.46 (injectors' law) |
| K = 1, strings of 7 | 6.50 | 1.48 |
| K = 1, strings of 6 | 11.26 | 1.122 |
| K = 1.5 (A3 removed), strings of 8 | 9.39 | 1.127 |
| K = 1.5, strings of 7 | 13.79 | 0.964 |
| K = 2, M2G two units in parallel, strings of 5 | 15.37 | 1.216 |
| K = 2, M2G two units in parallel, strings of 4 | 29.24 | 0.920 |

The law and I0 move together: a steeper law comes with a lower inversion level of M2G and so,
at a fixed M2G, a lower current, and one unit more or less in the M1G strings moves I0 by 40 to
70 %. By the model, K = 1 with strings of 6 and stage 4 at nine units gives 14 ppm/C at 1.2520
V, but g (the SCM's VX per e-fold of I0) falls to about 9..12 mV, estimated from the I0 steps
between strings of 6 and 7 at K = 1 and of 7 and 8 at K = 1.5, against 19 mV in the
feasibility run of revision 2 (Architecture, "What the kit does to the principle"). sigma(I0)/I0,
already over its budget (signoff/pending, igen_sigma), would grow 1.6 to 2 times. The landed stack
change keeps the generator as it is.
