# tc, attempt 2: a pnp-referenced generator and a moderate-inversion stack (2026-12-25)

Row: tc, at most 100 ppm/C at every corner. Figure before: 301..307 ppm/C (signoff run of
06:19 UTC, schematic). Scratch ngspice runs only (ngspice-45, inlined tt sections, hs a
mode), outside CI; nothing in the product was changed.

## 1. The stack needs a current that follows I_SQ, and then moderate-inversion units
Ideal leg currents rising as T^law (10 nA at 27 C) into qr_mirror, the stack and qr_pnp,
temperature swept 0..70 C; VREF = vptat:

 law  stack (N1..N4, P, unit)        VREF at 0 / 40 / 70 C        box TC
 0.7  [3,4,6,10], 4, W2 L8            1.2501 / 1.2450 / 1.2408 V   135 ppm/C
 0.7  [1,2,2,3],  4, W0.5 L20         1.2434 / 1.2421 / 1.2405 V    46 ppm/C
 0.7  [1,2,2,4],  4, W0.5 L20         1.2635 / 1.2653 / 1.2652 V    20 ppm/C (VREF > 1.26)
 0.5  [1,2,2,4],  4, W0.5 L20                                      100 ppm/C
 0.9  [1,2,2,4],  4, W0.5 L20                                      132 ppm/C

The moderate-inversion stack reaches the row with VREF inside 1.14..1.26 V, but only for a
law held near T^0.7, and it moves VREF by 213 mV per e-fold of current (88 mV for the W2 L8
stack; +10 % of every ideal leg current at 30 C).

## 2. A generator whose current follows I_SQ: delta VEB of two pnp
The generator solved as the crossing of its two sides, each driven by ideal currents:
M3 (diode, 2I, source on one pnp unit Q1) and M4 (gate with M3, I, source x), each in its
own p-well; an SCM (M2 diode with I, M1 triode carrying 2I) from x down to Q2 (eight
units). V(x) from the pair side equals V(x) from the SCM side at:

 pair (M3/M4)         SCM (M2 / M1)                    I0 at 0 / 27 / 70 C   rise   slope gap
 2 x W4 L8 each       2 x W1 L8 / 4 x W1 L8 (series)   14.7 / 15.7 / 17.3 nA  1.176  26.7 mV/e
 2 x W4 L8 each       4 x W1 L20 / 4 x W1 L20          11.7 / 12.4 / 13.3 nA  1.131  37.3 mV/e
 2 x W4 L8 each       2 x W2 L8 / 8 x W2 L8            5.0 / 5.4 / 6.0 nA     1.213  12.7 mV/e

(rise 1.17 = T^0.7). A single stable crossing at tt, 0..70 C, in each case; other corners
not run. The slope gap (SCM side minus pair side, per e-fold of current) sets the matching:
sigma(I0)/I0 = sigma(dV) / gap. With these device areas sigma(dV) is about 2 mV (hand
estimate, 8.2 mV um / sqrt(WL)), so sigma(I0)/I0 is 5..15 %, and through the 213 mV per
e-fold of the moderate-inversion stack that is 11..32 mV of VREF sigma, against the
12.5 mV limit of vref_sigma.

## Result
Not met; not applied. The two halves work against each other: the stack that is PTAT
enough needs a law near T^0.7 held at every corner and multiplies the generator's error by
2.4, and the generators that give that law need large SCM and pair areas (about 200 um2 a
device for 3 %), which moves their law again. Next attempt: size that generator for
sigma(I0)/I0 <= 3 % first, with its law run at all five corners and its 30-sample run, then
size the stack's N by the tc bench.
