# startup_peak, attempt 2: the release held by the copy alone (2026-12-25)

Rows as in attempt 1. Change from attempt 1: no keeper (st is held by the I0/8 copy and MSTC),
MSTC W7 L7. At 1.2 V st follows vbat down through the copy, so on the supply's return st sits
under the trip, u rises and the injectors fire.

## Result
Block schematics (scratch benches, every corner, both supply and temperature ends): ramp peak
0.03..0.12 %, settled in 0.58..0.90 ms; peak after the 0.3 V brown-out under 2.4 %; after a
1.2 V brown-out VREF peaks 2.9 % at most; igen_start 0.55..0.68 ms; igen_slow 4.9..8.4 ms;
igen_brownout 2.15..2.36 ms. MSTC W3 L3 was too small: the supply's return charged st past the
trip through the copy within the 10 us edge, and at fs_cold, 2.5 V the generator was not
restarted (VREF not settled by 8 ms).

Extracted core (the generator's rows of layout/qr_core.tcl with these devices, drc and lvs
clean, box 133 580 um2; `signoff sim signoff/quotaref.toml` per bench): ramp peak 0.01..0.21 %,
step down 3.0..3.2 %, step up 1.6..2.1 %, plateau step up to 2.5 %, 0.3 V brown-out peak under
0.8 %, every step back within 1 % in 0.34 ms. Missed: igen_brownout 2.07..3.92 ms (4 of 10
points over 3.02 ms). At 2.5 V the return lifts st from 1.2 V to about 1.5 V within the edge
(the copy conducts while pg lags), MUP then has about 1.0 V of VSG, and u stays under the second
inverter's threshold. The DC and AC benches (tc, line, pm, psrr) also lost the live state at 1
to 5 points: the operating point converged into a state with the injectors on.

Not kept: igen_brownout and the DC benches.

## The circuit
doc/attempts/overshoot-2.patch applies this attempt to the landed schematic (`git apply`): the
cascode MKS on the copy, the trip MUN over MUD at W2 L1 and MSTC W7 L7. It was made from the
notes above after attempt 3 had landed, and checked with `signoff sim signoff/quotaref.toml
startup --corner tt --schematic` on 2026-12-25 (ramp peak 0.03..0.05 %). The layout's start-up
rows are not in the patch, so the core's lvs fails with it applied.
