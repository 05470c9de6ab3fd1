# Design failures

Each failure met while designing quotaref: what failed, its cause, its fix. Newest last.

## ACM: gate-referenced I_SQ fit mispredicted an SCM stage by 79 mV
- What: the ACM prediction of VX for one stage (M2 = 4 x W2 L8, M1 = 7 x W1 L19.99, 10 nA,
  tt, 27 C) was 161 mV; ngspice gave 239.6 mV.
- Cause: the fit took n = 2.14 from a diode-connected device swept at its gate (source at
  bulk). An SCM stage lives on the source-referenced relation (M1 and M2 share V_G and V_P),
  whose slope factor on these BSIM4 cards is about 1.1..1.47, not the gate fit's n.
- Fix: a source-referenced extraction of I_SQ, V_P and n_s against V_G (acm/isq.py,
  extract_source), used by the sizing (acm/size.py).

## qr_scm: the kit's pw2dn diode stops the transient at the supply ramp
- What: the op and startup benches aborted at t = 0.12 us ("timestep too small", node
  vsup#branch) with the p-well to deep-n-well junction of each SCM stage drawn as the kit's
  sky130_fd_pr__model__parasitic__diode_pw2dn; removing those four diodes alone let the run
  finish (ngspice 45, tt, 3 V; runs of the op bench with the other blocks unchanged).
- Cause: not isolated further; the card warns "IKR too small - model effect disabled" and
  has a series resistance of 900e-12 ohm scaled by the area.
- Fix: each junction is an estimated capacitor CW_k from vbat to the stage's p-well, at the
  card's zero-bias cj and cjsw (the largest value it reaches: the worst case for PSRR). Its
  leakage (about 10 fA at 27 C) is left out. Once the core is drawn, the extraction gives the
  junction instead.

## qr_buf: line regulation 2.6 mV/V with short load devices
- What: first sizing (pair W4 L10, mirror W2 L20): the buffer alone moved its output 2.6 mV/V
  of VBAT (budget 1 mV/V), loop gain 51 dB (design runs with an ideal 1.24 V input).
- Cause: the output PMOS's g_ds (VA about 25 V at 20 nA) and the diode-side NMOS's g_ds take
  VBAT's change, divided only by gm_n / (g_ds1 + g_ds4). A wider PMOS (W4) made it worse
  (1.6 mV/V at W4 L80): lower inversion, lower VA.
- Fix: PMOS W1 L80 (four L20 in series) and pair W2.5 L40: 0.79 mV/V at tt with the real core.

## qr_buf: phase margin lost to the high-impedance input
- What: pair W5 L40: 69.0 deg at 1 pF with an ideal input, 64.6 deg with 3 Mohm in series
  with it, 59.6 deg with 10 Mohm (design runs, tt).
- Cause: the pair's C_gs couples the tail's swing into vptat, which is a high-impedance node
  of the stack.
- Fix: W2.5 L40: 71.9 deg ideal, 69.4 deg at 3 Mohm; offset sigma 1.4 mV (budget 3 mV).

## qr_mirror, qr_igen: PMOS drain and source swapped in the generated schematics
- What: the netlists of the generated leaf cells had every PMOS's drain on the vbat side.
- Cause: the kit's pfet symbol has its source on top and its drain below, the reverse of the
  nfet; the generator used the nfet's pin map for both.
- Fix: a pin map per symbol in tools/gen_cells.py (and in the buffer generator, since replaced by the drawn qr_buf.sch). Simulation was not
  affected (ad = as, pd = ps), reading and LVS were.

## qr_scm: the stack sized by the PTAT rule leaves VREF falling with temperature
- What: stack N = [3, 4, 6, 10] (P = 4, 10 nA legs) on one W3p40L3p40 pnp: with ideal leg
  currents rising as T^0.7, VREF fell from 1.2501 to 1.2384 V over 0..70 C (134 ppm/C, tt);
  with constant currents, 26 mV (about 300 ppm/C); with the generator of qr_igen as of
  05:30 UTC (I0 10.9 nA at 0 C, 10.6 nA at 70 C), 303 ppm/C (tc bench, tt, schematic).
- Cause: on the kit's cards the source slope factor n_s of the SCM devices falls with
  temperature (1.504, 1.488, 1.451 at 0, 27, 70 C; acm/isq.py fit), so VX = n_s phi_t F is
  about 8 % short of PTAT at a constant inversion level; and a generator in strong inversion
  gives a current that does not follow I_SQ at all (near its zero-TC bias).
- Fix, in part: acm/size.py sizes the stack to the slope itself. For zero slope it asks for
  N = [4, 5, 7, 13] with T^0.7 currents, which puts VREF at 1.299 V, over the 1.26 V limit
  of vref_typical; with T^1.3 currents (scratch runs with ideal sources) [3, 4, 6, 10]
  gives 19 ppm/C at 1.249 V. A generator whose current rises that fast was not found in a
  scan of 48 sizings of the qr_igen SCM (largest rise 1.11 from 0 to 70 C among the
  live ones). Not fixed: the tc row stays on the pending list with its figure. A direction
  for later work, from scratch runs of one stage (N = 4, P = 4, currents rising as T^0.7,
  tt): VX rises 1.233 times from 0 to 70 C with W2 L8 units, 1.253 with W1 L20 and 1.260
  with W0.5 L20 (PTAT: 1.256); the narrow, long unit is PTAT or better where the
  generator's current follows I_SQ. In the generator itself, the weak-inversion pair's VX
  (W4 L8 units, bulk at vss) rose only 1.183 times from 0 to 70 C (124.2 to 146.9 mV, a
  scratch variant of qr_igen, tt, 3 V): the pair is as short of PTAT as the SCM it drives,
  which is why the current does not rise.

## qr_igen: the first start-up did not start the generator
- What: igen_start at tt, 2.5 and 3.6 V (signoff sim, schematic): final current 0.6 pA, the
  injector on for the whole run.
- Cause: the injector fed only ng (the gates of M3, M4 and the pc sink); the SCM's gate ns is
  fed only by its own PMOS unit, which is off while pg is high, so M1 stayed off and M4
  could not pull pg down.
- Fix: a second injector MINJ2 (same gate u) from vbat into ns. Both injectors have
  VGS = -V(node) once running.

## igen benches: the settled current never looked settled
- What: igen_start at tt printed the stop time ("final not settled: max-min 1.6 nA") although
  pg was steady.
- Cause: trapezoidal integration made the 0 V ammeter's current alternate 10.05 / 11.65 nA
  from one step to the next.
- Fix: `.option method=gear` in the three igen benches.

## Design runs and signoff's runs disagreed by 4 %
- What: ff_hot 3.6 V: 11.47 nA in a plain ngspice run, 11.03 nA under signoff, same deck.
- Cause: signoff runs ngspice with `ngbehavior=hsa` ("Compatibility modes selected: hs a" in
  run.log); without it the PMOS drains at low voltage carried 1.7 nA more at ff, 70 C.
- Fix: design runs use a `.spiceinit` with `set ngbehavior=hsa`.

## qr_igen: I0 moved with the supply
- What: I0 moved 1.6 % at tt from 2.5 to 3.6 V without an NMOS cascode on M4 (its drain on
  pg, which follows vbat), and 5.7 % at ss_cold without a level shift in the M3 branch
  (design runs of qr_igen with its mirror load by op at both supply ends, schematic).
- Cause: the drain conductance of M4 and M3's changing VDS.
- Fix: cascode M4C (gate ns): 0.56 % at tt; level-shift diode MLS in the M3 branch: 2.8 %
  at ss_cold, 2.0 % in the final sizing. A level shift in the M2 branch left its cascode
  3 mV of VSD at ss_cold, 2.5 V, and was dropped.

## CI: signoff ran on the locked limits file as if it were a configuration
- What: the first clean-clone run of .ci/run ended in `make: *** [signoff] Error 1`, with
  `SIGNOFF FAIL quotaref.limits` before the run of signoff/quotaref.toml.
- Cause: the Makefile took every signoff/*.toml as a configuration, the included
  quotaref.limits.toml too, which holds rows but no benches.
- Fix: CONFIGS filters out *.limits.toml; the next clean-clone run exited 0 (SIGNOFF OPEN).

## qr_igen, revision 2: the generator's supply rejection at ss_cold
- What: I0 rose 16 % from 2.5 to 3.6 V at ss_cold (1 % at tt), in scratch runs of qr_igen
  with the delta VEB loop.
- Cause: MB's drain sat on pg, which follows vbat, and the W4 L2 cascodes lost their output
  resistance at ss: the A to B branch ratio moved by 3.5 %.
- Fix: NMOS cascodes MAC and MBC on ns in one p-well tied to db, so MA and MB see one drain
  voltage, and W8 L4 PMOS cascodes: 1.0 % at ss_cold.

## qr_igen, revision 2: ratioed devices of different widths
- What: with MA as one W60 device against MB W20, or M2G W4 against M1G W8, the loop had no
  crossing in the broken-loop sweep.
- Cause: the narrow-width and bin dependence of VT moves the density ratio of devices of
  different widths.
- Fix: every ratio is a count of one unit (MA three W20 L20, MB and MS one each; M2G and M1G
  of W4 L20).

## qr_igen, revision 2: start-up
- What: a pg pull-down in the start-up turned the sense copy on at once, so the detector
  released at 1.0..1.4 V of a slow ramp and the generator stayed at 17..40 pA (igen_slow,
  ss_cold and fs_cold). Injecting strongly into ns starved MB (x rose to 0.9 V) and gave a DC
  state with the injectors on (tc at ff_hot, line at ss_cold printed no figure). After a
  brown-out to 1.2 V the detector held u low and the loop restarted by itself in 1.6..3.9 ms.
- Cause: the detector reads the sense copy on pg, and the start-up's own pull-down of pg made
  it read a live loop; the ns injection raises x through M2G.
- Fix: injection on the NMOS side only: MINJ0 (W0.5 L8) into ng, and a weak MINJ1..12 (L240)
  into ns; the inverter's pull-down is three series W0.5 L4 against a W2 L1 pull-up, and a
  100 um2 MOS capacitor on st keeps the injectors on after a supply step. igen_startup,
  igen_slow and igen_brownout are met at every corner.

## The kit's pw2dn diode, tried again with revision 2
- What: with the four p-well junctions as sky130_fd_pr__model__parasitic__diode_pw2dn at the
  drawn well areas, the startup bench at tt, 3.6 V now finished (0.404 ms, as with the
  capacitors). In `signoff run` the 5 ms op transients ran for more than 15 CPU minutes
  each (ss_cold and ff_hot at both temperature ends) before the run was stopped.
- Cause: not isolated; ngspice warns "IKR too small - model effect disabled" for every one
  of the four diodes.
- Fix: none; the estimated capacitors stay at the SPICE level (spice/qr_core.spice), so
  each op run keeps to a few seconds.

## Drawn core: the routing channel ran over the pnp array
- What: lvs of qr_core found the stack's bottom node bot and en as one net, and one pnp
  class missing (first whole-core run of `signoff run signoff/core.toml`).
- Cause: the channel that joins the mirror legs to the stack gates started 3 um above the
  stack, below the top of the taller pnp array, so the iq track (m3) crossed the array's en
  track (m3).
- Fix: the channel starts 3 um above the taller of the stack and the pnp array; lvs matches.

## Drawn generator: latch-up distance in wide rows
- What: Magic's rules LU.2 and LU.3 failed in the generator's rows of W20 and W8 devices
  (diffusion more than 15 um from a tap).
- Cause: taps only on the ring round each region.
- Fix: a tap strip over every row and one under every row of devices 10 um wide or more.

## Extracted core: the generator's restart after a brown-out at 2.5 V
- What: on the extracted core igen_brownout took 3.79 ms at ss_cold and 3.52 ms at sf_cold,
  2.5 V (limit 3.02 ms); the schematic took 2.43..2.51 ms.
- Cause: the wiring couples vbat into st, which rose by 0.15 V with the supply step, above
  the inverter's trip (1.37 V at ss_cold), so the kick on u was lost.
- Fix: MSTC 400 um2 (was 100), the inverter's pull-down three W0.5 L20 (was L4), the kick MCK
  400 um2 (was 100): 2.46..2.52 ms at every corner, extracted. igen_slow became slower
  (10.0..10.2 ms against 11 ms).

## Extracted core: the p-well junctions
- What: Magic extracts the p-well to deep n-well junction of each stage as a capacitance of
  0.12 fF/um2 (74..147 fF), about 40 % of the kit's pw2dn model at 2 V.
- Cause: Magic's extraction rule has an area term only, with no sidewall or bias dependence.
- Fix: none in the sign-off, which simulates the extracted netlist as it is; the estimated
  capacitors of the schematic runs are gone with the wire loads.

## Extracted core: PSRR at 100 Hz
- What: PSRR fell from 55 dB (schematic, no p-well loads) to 36.9 dB at sf_cold on the extracted
  core; it rose 20 dB per decade from about 20 Hz.
- Cause: the deep n-well (vbat) against the p-well of the pair's cascodes, which is the
  high-impedance node db. The row router drew every region's ring over the full width of
  the generator, so that p-well was about 300 um long for four small devices. Removing the
  extracted vbat-to-db capacitors alone gave 55 dB.
- Fix: each region's ring only as wide as its own rows: 56.6 dB at sf_cold, extracted.

## Model bench: the pnp fed off its law
- What: the first model run missed model_agreement at tt by 3.12 mV (model TC 99 ppm/C against
  42 ppm/C for the whole reference). Stack, legs and offset agreed with the whole within 3 uV;
  the pnp block's VEB drifted from it by 73 uV/K.
- Cause: the pnp block's source read `i = {i1_0 + i2_0 + ...} * law(temper)`. ngspice expands a
  braced sum in a B source as bare text, so only the last term was scaled by the law, and the
  emitter current rose 4.9 % over 0..70 C instead of 26 %.
- Fix: the sum is its own parameter (ie_0). model_err_mv 0.105 mV at tt.

## Start-up redesign: a release that holds itself
- What: a keeper on st (a PMOS from vbat with its gate on u) made the release set-only, and the
  generator then missed the 1.2 V brown-out row at every corner (3.8..6.1 ms, schematic).
- Cause: at 1.2 V the keeper holds st at vbat, so the release stays set and nothing injects when
  the supply returns. The starved generator (0.06..0.3 nA) recovers on its own in about 2 ms.
- Fix: no keeper, st is held by the I0/8 copy and its capacitor (doc/attempts/overshoot-2.md).

## Start-up redesign: the operating point with the injectors on
- What: with the redesigned start-up the tc and line sweeps and the psrr and pm operating points
  lost the live state at several corners (extracted core).
- Cause: the operating point did not converge from the nodesets (gmin and source stepping
  failed), and ngspice's transient operating point ended in a state with the injectors on. With a
  cascoded copy a state with pc high and the copy cut off was a true DC solution as well. The
  nodesets are set for 27 C, about 0.1 V off at 0 C.
- Fix: the copy lost its cascode, and every DC and AC bench now takes its operating point from
  its own start-up transient at the same corner, supply, temperature and sample, every node of
  the loop seeded from the transient's end (benches/live_start.ctl), with tc and line seeding
  each point from the one before. The fixed nodesets of benches/nodeset.inc are gone. Each
  bench prints the injectors' source-gate voltage and I0 and gives no figure unless the
  injectors are off. The third attempt then landed.

## Model bench: the generator block in a state with the injectors on
- What: after the start-up of the third attempt landed, the model bench's generator deck, which
  took its operating points from fixed nodesets, converged at tt to a state with the injectors
  on at 0 C (legs of 234 nA) and to a starved 9 pA state at 5 C, and the fit failed.
- Cause: the same as above, in the one deck that still used fixed nodesets.
- Fix: the generator deck seeds each temperature from its own start-up, like the whole
  reference's benches, and the bench takes the block's law only when the injectors are off and
  I0 is within 0.1..100 nA.

## Model record: the grid check seeded from another supply and temperature
- What: the model grid record (make run-model_grid) found the transistors outside the live
  state at its check points, with VREF at 0.85 V and the injectors half on at 0 C.
- Cause: its deck started the circuit up once, at 3.0 V and 27 C, and took the 0 C points of
  every supply from those seeds; the step to 0 C and 2.5 V was too far for op to stay on the
  live state.
- Fix: a start-up at 0 C for each supply of the check, then the temperatures seeded one from the
  next, as in the tc bench. The largest model error on the grid is 0.20 mV (doc/runs/model_grid.txt).

## Redrawn core: ng shorted to ns at the right bus
- What: the first extraction of the redrawn core (hand-placed arrays) failed lvs with ng and ns
  as one net (24 NMOS gates on it).
- Cause: the en and db wells were placed 4.6 um lower than planned, so the db well's ng track
  fell at 63.1 um, 0.1 um from the PMOS array's ns track at 63.2 um, and the two overlapped in
  m3 where both reach the bus between the pair and the wells.
- Fix: the wells moved up so that every track reaching the bus has its own height; lvs passed.

## Redrawn core: diffusions over 15 um from a tap
- What: Magic's full rules found 76 latch-up errors (LU.2, LU.2.1, LU.3) on the first drawing of
  the PMOS array, the pair and the en well, and KLayout one hvi spacing error at MSTC.
- Cause: units turned so that their 20 um channels run along the rows put the middle of each row
  more than 15 um from the ring; MSTC's hvi stood 0.5 um from the tap ring's.
- Fix: a tap strip in every gap between rows (and in the channel of the PMOS array), with the row
  pitches widened to fit them, and the start-up's tap ring moved to merge with MSTC's hvi.

## Ripple bench: a shift that was the time step's
- What: the ripple bench at 20 points a period read -0.95 mV of mean shift at 1 MHz and tt on
  the core with its deep n-wells on dn, 5 % under the row's limit, and +0.04..-0.35 mV at the
  other corners.
- Cause: integration error in the generator's current. At 20 to 100 points a period with
  reltol 1e-4 the same run read anything from -0.95 to +0.33 mV (doc/attempts/ripple-4.md).
- Fix: each ripple run sets reltol 1e-5 and 50 points a period (benches/ripple_run.ctl); runs at
  20 to 60 points then agree within about 0.05 mV.

## Deep n-wells on a filtered node: the p-wells lead it at start-up
- What: with the deep n-wells on dn behind a diode from vbat (doc/attempts/ripple-2.md), the
  stack's p-wells led dn by up to 0.18 V for 20 us when the generator started at 2.5 V.
- Cause: the diode charges dn only to a threshold under vbat, while the legs lift x1..x3 to
  within 0.5 V of vbat during the generator's start.
- Fix: MDN, a PMOS from vbat to dn with its gate on the injectors' ub, holds dn at vbat until the
  release; the rows dn_margin_* judge dn against every p-well.

## W4 branch units drawn: seeded operating points in a wrong state
- What: with the PMOS array drawn in W4 L20 units (doc/attempts/igen_sigma-3.md), the tc, line,
  psrr, pm, rout, model and ripple benches gave no figure: at scattered points of their sweeps
  the operating point held the injectors half on and VREF at 0.5..0.85 V.
- Cause: not found. ngspice's Newton iteration from the live state's nodesets fails there (gmin
  and source stepping fail too, 32 times in the tc sweep at tt even with itl1 at 2000), and its
  transient fallback settles in that state; the nodesets leave the branches' series nodes free.
- Fix: none landed; the landed W2 array converges at every point. igen_sigma stays pending.

## Redrawn core: the upward step's return read as a unit slip
- What: the first CI run of the redrawn core failed the step_up_back row although it was met:
  signoff took 0.028 ms against the 1 ms limit for a figure printed without its unit's prefix.
- Cause: with the compact en well, VREF comes back within 1 % of its final value in about 30 us
  after the 2.5 -> 3.6 V step, far under the limit.
- Fix: the step bench lists t_back_ms under as_printed (signoff/quotaref.toml).

## dn on the injectors' gate: the no_startup fault no longer built
- What: with MDN's gate on ub, the planted fault no_startup failed to build in the core
  configuration (xschem exit 10), so the fault check failed.
- Cause: the patch cut the wire from the second inverter and renamed its label to vbat, which
  left the net ub on MDN's gate alone.
- Fix: the patch keeps ub on the inverter's output, so only the injectors' gates move to vbat.
