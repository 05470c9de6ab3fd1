# tc, attempt 3: the generator's PTAT voltage from delta VEB (2026-12-25)

Row: tc, at most 100 ppm/C at every corner. Figure before: 301..307 ppm/C. Result: met,
33.5..53.0 ppm/C at the five corners on the schematic netlists (`signoff sim
signoff/quotaref.toml tc`, and the signoff run recorded in README.md).

## Circuit
qr_igen takes its PTAT voltage from the pnp array. Branch A (three PMOS units) feeds the
NMOS diode MA on the emitter e1 of Q1, and the pc sink MS (one MA unit) adds a fourth I0 there.
Branch B (the mirror's diode, pg) feeds MB through the cascode MBC, and MB copies VEB(Q1) to
x because it runs at the density of MA. Branch C feeds M2G. The triode M1G from x to en carries
2 I0 into the 24 N units. The loop holds delta VEB = VEB(4 I0, one unit) - VEB(2 I0, 24
units), about 3.9 phi_t, across M1G.

## Runs
Scratch ngspice runs (hsa mode, the kit's tt, ss, ff, sf, fs sections) of qr_igen with its
mirror load, then `signoff sim` of the tc bench on the whole reference.

| step | SCM (unit W4 L20: M2G / M1G) | I0 at 27 C | rise 0..70 C | VREF 0 / 27 / 70 C (tt) | box TC (tt) |
|---|---|---|---|---|---|
| W1 L20 units, M2G 4x1, M1G 10x11 | (W1 L20) | 10.1 nA | 1.306 | not run | not run |
| M2G 1, M1G 2 x 10 | 2 x 10 | 7.7 nA | 1.305 | 1.2297 / 1.2269 / 1.2192 V | 122 ppm/C |
| M2G 2, M1G 4 x 11 | 4 x 11 | 10.8 nA | 1.42 | 1.2505 / 1.2541 / 1.2580 V | 86 ppm/C |
| M2G 2, M1G 5 x 14 | 5 x 14 | 10.0 nA | 1.42 | 1.2449 / 1.2479 / 1.2510 V | 70 ppm/C |
| M2G 2, M1G 1 x 3 | 1 x 3 | 7.9 nA | 1.35 | 1.2280 / 1.2294 / 1.2303 V | 27 ppm/C |
| **M2G 1, M1G 2 x 9** | 2 x 9 | 10.4 nA | 1.30 | 1.2515 / 1.2512 / 1.2479 V | 42 ppm/C |

I0 and its rise in the table come from the scratch runs of the generator with its mirror
load; in the whole reference, read through the ib leg, the chosen sizing rises 1.25..1.27
times at the five corners (doc/runs/igen_law.txt). The slope of VREF follows the level of I0 as much as its law: at 7.7 nA the stack falls by
10.5 mV over 0..70 C, at 10..11 nA it rises by 6..7.5 mV, with laws of 1.30..1.42. The chosen
sizing (bold) keeps VREF at 1.251 V at tt and starts in under 0.6 ms at every corner. M1G
with 5 x 14 units and the 1 x 3 variant were dropped: the first charged ns too slowly for
the 1 ms start-up row (1.25..1.56 ms), the second started in 0.9..1.15 ms.

Units of one width only. With M2G W4 and M1G W8 the loop had no crossing, and the W8 / W20
version moved the law at ss_cold and sf_cold (102 ppm/C): the narrow-width shift of VT
changes alpha, so M2G and M1G are built of one W4 L20 unit, and MA, MB and MS of one W20 L20
unit.

## Matching and supply
30 fixed-seed samples at tt: sigma/mean of VREF 0.37 %, sigma of the ib leg current (a copy
of I0 through one mirror leg) 5.1 % of its mean. Branch units of 20 um2 gave 12 % (scratch
run, qr_igen alone), of 320 um2 4.1 %; the 160 um2 units were kept because the 320 um2 ones
made pg slow (igen_start 1.1..1.4 ms). I0 moved 0.7 % from 2.5 to 3.6 V at ss_cold once the
cascodes were W8 L4 (16 % with W4 L2, see doc/failures.md).
