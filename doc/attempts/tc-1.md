# tc, attempt 1: what sets the slope of VREF (2026-12-25)

Row: tc, box method over 0..70 C, at most 100 ppm/C at every corner. Figure before the
attempt: 299..306 ppm/C at the five corners (signoff run, schematic netlists, qr_igen as
of 05:53 UTC, stack N = [3, 4, 6, 10] of W2 L8 units, P = 4).

All runs below are scratch ngspice runs (ngspice-45, kit models, inlined tt sections unless
named), outside CI; decks in a scratch run folder, not committed.

## 1. The generator's current is flat
qr_igen alone with a mirror-leg load, DC sweep of temperature at 3.0 V: I0 = 10.87, 10.95,
10.63 nA at 0, 30, 70 C. A scan of 48 sizings of its SCM (M1/M2 W2 L8, W1 L20, W4 L2,
W10 L1; 1..16 series units; M4 4..32 units) gave at most a rise of 1.14 over 0..70 C among
the live ones (T^0.5); strong-inversion sizings fall (0.84..0.98).

## 2. Why: the kit's subthreshold slope is not PTAT
A weak-inversion pair (diode M3 with 2 I, M4 with I at its source, ideal sources, currents
rising as T^0.7): the voltage between the sources rises over 0..70 C by 1.03 (W4 L8, 2 nA),
1.166 (W4 L8, 20 nA), 1.234 (W4 L8, 200 nA), 1.254 (W0.5 L20 single units, 20 nA); PTAT is
1.256. The deeper the weak inversion, the less PTAT. One SCM stage (N = 4, P = 4, currents as
T^0.7): 1.233 (W2 L8), 1.253 (W1 L20), 1.260 (W0.5 L20); with constant currents no unit
rose more than 1.21.

## 3. What works for the slope, and what it costs
The generator solved as the crossing of its two curves (pair VX against SCM VX, each driven
by ideal currents; checked against the full generator: 10.86 / 11.04 / 10.86 nA against
10.87 / 10.95 / 10.63 nA in the circuit): a pair of W1 L20 units (M3 one unit, M4 four) in
moderate inversion, with an SCM of single W0.5 L8 devices (M2 one, M1 two in series), gives
10.4 / 11.5 / 13.1 nA at 0 / 27 / 70 C (a rise of 1.258, T^1.0) with a single stable
crossing at all five corners (8.5..14.0 nA at 27 C). With that generator in the core
(scratch, tt, 3.0 V, stack unchanged) VREF is 1.2583 / 1.2599 / 1.2588 V at 0 / 40 / 70 C:
27 ppm/C. Its cost: the curves cross at slopes of 11.6 and 24.5 mV per e-fold of current,
so sigma(I0)/I0 = sigma(dV) / 13 mV; with 4 um2 SCM devices that is roughly 20..30 %
(hand estimate from sigma VT = 8.2 mV um / sqrt(WL)); 20 mismatch samples of that generator
alone (kit mismatch switch on, seeds 1..20, tt, 27 C, one mirror-leg copy) gave
sigma/mean = 29.1 % (6.3..21.3 nA), against 4.7 % for qr_igen as drawn in the same run.
At about 86 mV of VREF per e-fold of the legs' current (doc/runs/R6_leg_shift.txt) that is
25 mV of VREF sigma, twice the vref_sigma limit. Larger or series-stacked SCM devices lose the slope again (rise 1.11
to 1.23).

## Result
Not met. The row stays on the pending list with its figure (301..307 ppm/C, signoff run of
06:19 UTC). Directions for the next attempt, none run yet:
- a generator whose PTAT voltage comes from two pnp units at a density ratio (the bipolar's
  delta VEB = phi_t ln ratio is PTAT on the kit's Gummel-Poon card, unlike the MOS
  subthreshold slope), imposed on the triode device through a matched NMOS pair, so that
  I0 follows I_SQ of the triode device;
- with it, a stack of units in moderate inversion (W0.5 L20: VX rises 1.260 times over
  0..70 C at T^0.7 currents, PTAT or better), which raises VREF's sensitivity to I0 and
  needs the 30-sample run;
- parallel copies of the narrow-device generator above cost about 30 nA of supply a copy
  and gain only the square root of their count in matching.
