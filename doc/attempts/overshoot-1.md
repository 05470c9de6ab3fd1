# startup_peak, attempt 1: bounded injection and a latch that holds itself (2026-12-25)

Rows: startup_peak and startup_peak_temp_ends (VREF's peak over its final value on the 10 us
ramp into 20 pF, at most 5 %), deep_brownout_peak, step_plateau_peak. Figures of the landed
start-up on the extracted core (`signoff sim signoff/quotaref.toml startup`, `brownout` and
`step`, 2026-12-25): 9.3..60.1 % on the ramp, 12.9..60.2 % after the 0.3 V brown-out, up to
52.0 % after a step from a 2.0 V plateau. The landed injector MINJ0 (W0.5 L8, VSG = vbat)
drives 1.6..5.2 uA into ng, and the release waits for st to climb within about 1 V of vbat.

## Circuit tried
| device | size | role |
|---|---|---|
| MSN1..MSN8, MKS | eight W0.5 L20 on pg, W8 L4 cascode on pc | I0/8 copy into st |
| MD1..MD5 | W0.5 L8 diodes | st at vss while the loop is dead |
| MSTC | W10 L10 MOS capacitor | st's hold |
| MUP | W0.5 L4 | weak pull-up of u |
| MUN over MUD | W2 L1, W2 L1 diode | trip at two NMOS thresholds above vss (about 1.5 V) |
| MKP | W0.5 L4, gate u | keeper: st to vbat once released |
| MCK | W10 L10 from u to vbat | kick through a fast ramp |
| MUPB, MUNB | W0.5 L4 | second inverter, ub |
| MINJG1..MINJG6 | W0.5 L20 in series into ng | 0.13..0.36 uA over the corners |
| MINJS1..MINJS12 | W0.5 L20 in series into ns | as landed |

## Result
Block schematics (`signoff sim` of scratch benches on the schematic netlists, every corner, 2.5
and 3.6 V, 0 and 70 C): ramp peak 0.03..0.31 %, settled in 0.51..0.84 ms; steps 0.05..0.11 %;
peak after the 0.3 V brown-out 1.2..2.4 %; igen_start 0.60..0.74 ms; igen_slow 4.9..8.4 ms.
The 1.2 V brown-out row was missed at every corner (3.8..6.1 ms against 3.02 ms): at 1.2 V the
keeper holds st at vbat, so the release stays set, no injection follows the supply's return,
and the starved generator (0.06..0.3 nA) recovers on its own.

Not kept: the keeper.

## The circuit
doc/attempts/overshoot-1.patch applies this attempt to the landed schematic (`git apply`): the
cascode MKS on the copy, the trip MUN over MUD at W2 L1 and the keeper MKP. It was made from the
device table above after attempt 3 had landed, and checked with `signoff sim
signoff/quotaref.toml startup` and `igen_brownout --corner tt --schematic` on 2026-12-25: ramp
peak 0.08..0.15 %, igen_brownout 4.63..4.71 ms (missed, as above). The layout's start-up rows
are not in the patch, so the core's lvs fails with it applied.
