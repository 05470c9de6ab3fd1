# startup_peak, attempt 3: a weaker trip and no cascode on the copy (2026-12-25)

Rows as in attempt 1. Changes from attempt 2: MUN and MUD W0.5 L4 (a weak pull-down of u, so
the kick on u wins while st is under about 1.5 V), MSTC W10 L10, and the copy MSN1..MSN8 straight
into st with no cascode (with MKS on pc the operating point found a state with pc high, the
copy cut off and the injectors on).

## Result
Extracted core (layout/qr_core.tcl with these devices, drc and lvs clean; `signoff sim
signoff/quotaref.toml` per bench, 2026-12-25): ramp peak 0.03..0.61 %, settled in 0.49..0.83 ms;
0.3 V brown-out peak 0.49..2.39 %, back in 4.30..4.52 ms; igen_brownout 2.21..2.59 ms;
igen_start 0.58..0.86 ms. The steps, igen_slow and op were run on the same design with the
cascoded copy and MSTC W14 L14: steps within 3.3 % (down), 2.2 % (up) and 3.7 % (plateau), all
back in 0.35 ms; igen_slow 4.6..8.2 ms; idd 166.6 nA at tt; vref_sigma 0.46 % over 30 samples.
MSTC W14 L14 and W20 L20 were too slow a release for the ramp (peak 5.3 % and 8.8 %, igen_start
up to 1.34 ms).

Missed: the DC and AC benches. The operating points of psrr and pm converge into the state
with the injectors on at 1..6 of their points (dynamic and true gmin stepping and source
stepping fail, and ngspice's transient operating point ends unsettled), and the tc and line
sweeps lose the live state at 2..10 points. At ff_hot, 0 C the operating point converges to
the live state once its nodesets are within about 50 mV of the transient's settled node
voltages (ng 1.57 V, ns 1.44 V, e1 0.65 V at 0 C, against the 1.48, 1.34 and 0.60 V of the
nodesets), so the benches' nodesets, set for 27 C, are the next thing to mend: a nodeset that
follows the corner and temperature, or an operating point per point from a transient start-up.

Landed after the benches were changed: every DC and AC bench now seeds its operating point
from its own start-up at its corner, supply, temperature and sample (doc/failures.md, "Start-up
redesign: the operating point with the injectors on"). The design landed is this attempt with
the uncascoded copy and MSTC W10 L10 in the schematic and in layout/qr_core.tcl. Its figures are
those of the signoff run quoted in README.md.
