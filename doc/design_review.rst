Design review: findings and their cover
=======================================

The plan was reviewed before design and again for the generator's revision; the findings are
kept here as a table: the failing case, its severity, the fix, the test or run that covers it,
and its result so far. "Result" names the run that gave it; "open" means not run yet.
Second-round cases are numbered S1.., the revision's V1..V5, after the first round's R1..R9;
W1..W5 come from the review of the trim and the start-up, X1..X4 from the review of the
landed start-up work, and Y1..Y5 from the review of those additions. "The CI run" is
`.ci/run` on a clean clone of commit dac2042 (2026-12-25, 22:54 UTC, extracted core with
the schematic buffer), except where a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result so far
   * - R1
     - A diode, a larger device and a triode device on one gate form one equivalent
       transistor: the loop gain is the same at every current, so the generator has no
       defined current (or only zero, or a run-away).
     - serious
     - qr_igen: ACM SCM reference; the triode device's gate has its own diode branch, a
       weak-inversion pair sets VX = phi_t ln(K S4/S3), mirror ratio K != 1, so
       I0 = c I_SQ S.
     - doc/runs/R1_loop_gain.txt (DC loop-gain sweep, outside CI); igen_start at every
       corner; doc/runs/R6_igen_mismatch.txt
     - R1 run: I_out/I_in crosses 1 once, falling, near 10.3 nA; igen_startup met at every
       corner (0.066..0.099 ms, signoff run of 06:19 UTC, schematic)
   * - R2
     - The stack sized for a pnp slope of -1.9 mV/K leaves about 200 ppm/C on the kit's
       -2.15 mV/K pnp.
     - serious
     - acm/size.py sizes the stack from the kit's pnp card at the chosen emitter density and
       from the kit's source slope factor n_s(T), to the slope itself.
     - tests/test_acm.py (hand-worked cases, one stage against ngspice); tc at every corner
     - tests pass; tc missed: 301..307 ppm/C (signoff run of 06:19 UTC, schematic), on the
       pending list; the kit's MOS subthreshold slope is short of PTAT and the generator's
       current is flat (doc/attempts/tc-1.md, tc-2.md)
   * - R3
     - A sub-threshold level detector alone cannot start the core over the supply and
       corner range (fA at sf_cold, uA at ff_hot if sized for the weak end).
     - serious
     - Start-up in two parts on the NMOS side: a MOS-capacitor power-on kick and a DC level
       detector sized for >= 100 pA at the weakest corner, off once the generator runs.
     - startup and op at every corner; igen_slow (10 ms ramp) and igen_brownout
       (3.6 -> 1.2 -> 3.6 V) rows at every corner; doc/runs/R3_igen_restart.txt
     - met at every corner, both supply ends (signoff run of 06:19 UTC): startup
       0.60..0.87 ms, igen_slow 5.68..8.94 ms (absolute, ramp ends at 10 ms),
       igen_brownout 2.08..2.41 ms (supply back at 2.02 ms); detector 64 pA running at
       ff_hot 3.6 V, 7.6 nA injected at sf_cold 2.5 V with the generator held off
   * - R4
     - gmin, not the circuit, decides the state of DC and AC benches.
     - serious
     - Every DC and AC bench starts the circuit up in transient at its own corner, supply,
       temperature and sample, and seeds every node of the loop from that start-up's end
       (benches/live_start.ctl); tc and line seed each point from the one before. Each
       prints i0_na and injector_vsg_v, and no figure unless the injectors are off and I0 is
       within 5..20 nA, which fails the row.
     - the benches themselves; doc/runs/R4_gmin.txt (gmin 1e-12 and 1e-15, outside CI)
     - I0 within 0.28..0.32 % between the two gmin values in op, tc, line, psrr and pm
       (tt); a missing figure fails its row (seen with a dead generator)
   * - R5
     - A start-up figure measured against the end of its own run passes a slewing or dead
       output.
     - serious
     - Run to 6 ms; final from 5..6 ms, required settled and in range; last exit from the
       band computed by meas/settle.py, which prints the stop time otherwise.
     - tests/test_settle.py (known signals, both orders, garbled input); startup and
       igen_start rows; planted fault buffer_tail_cut (startup) and no_startup
       (igen_startup)
     - tests pass; both faults caught (signoff run of 06:19 UTC)
   * - R6
     - One generator error moves all four stages; the mismatch allocation put the area in
       the wrong devices; a start-up residue in the loop moves VREF.
     - serious
     - Area in the generator's pair and mirror; no detector current in the loop; budget
       generator 5, legs 4, buffer 3, SCM 2 mV.
     - vref_sigma (30 samples); doc/runs/R6_igen_mismatch.txt; doc/runs/R6_leg_shift.txt
     - sigma(I0)/I0 = 2.10 % (generator unit, 30 samples); vref_sigma 0.45 % (limit 1 %);
       every leg +10 %: VREF +8.2 mV
   * - R7
     - Top-leg headroom at fs_cold, 2.5 V is 22 mV if the cascode runs at i_f >= 10.
     - minor
     - qr_mirror: main device W0.5 L40 (two in series) at i_f ~ 12, cascode W4 L2 at
       i_f ~ 0.1; top M2 in weak inversion.
     - op and line at fs_cold and sf_cold, 2.5 V; doc/runs/R7_headroom.txt
     - met: tightest device the lower main PMOS of leg i4, 28..50 mV above saturation;
       cascode 0.14..0.26 V above; the fine line sweep from 2.4 V not run
   * - R8
     - With the generator off the cascode bias pc rises to VBAT - 0.7 V: a start-up that
       pulls only pg leaves the loop dead.
     - minor
     - Inject on the NMOS side so the pc branch turns on too.
     - doc/runs/R8_cascode_zero_state.txt (.ic pc = VBAT - 0.7 V, pg = 0, tt, 2.5 V)
     - the generator starts in 0.12 ms
   * - R9
     - CI time: about 71 transients must each stay under 60 s.
     - minor
     - Time step set by point count; one op run timed at ss_cold.
     - doc/runs/R9_time.txt
     - one op at ss_cold 2.5 s; transients 2..3 s; the whole signoff run 42 s
   * - S1
     - No bench makes the level detector start the generator on its own: on a 10 ms ramp
       the kick is spent below 0.1 V, and after a brown-out stored charge may hold the
       detector off; .nodeset hides a dead detector in DC benches.
     - serious
     - Project rows igen_slow (10 ms ramp) and igen_brownout (3.6 -> 1.2 -> 3.6 V, 10 ms
       recovery) at every corner, both requiring a settled current within 5..15 nA.
     - igen_slow and igen_brownout rows in signoff/quotaref.toml
     - met at every corner, both supply ends (see R3). At 1.2 V the generator is starved,
       not dead, so the brown-out row shows recovery; the restart from zero with the kick
       spent is the slow-ramp row
   * - V1
     - The slope g of the generator's SCM is small (under 35 mV per e-fold at 3 phi_t of
       delta VEB), so its offsets become large errors in I0.
     - serious
     - delta VEB of 3.9 phi_t (Q1 at 4 I0 against 24 units at 2 I0); g printed by
       ``python3 -m acm.gen`` and measured with a 1 mV offset in MB's source.
     - acm.gen; scratch runs recorded in doc/attempts/tc-3.md
     - g about 20 mV per e-fold at 27 C (scratch broken-loop runs, schematic)
   * - V2
     - sigma(dV) of the loop gives sigma(I0)/I0 of 5..7 % or worse with 100 um2 devices.
     - serious
     - 160 um2 PMOS units a branch, W20 L20 pair units (400 um2), M1G of 18 W4 L20 units.
     - vref_sigma row; doc/runs/igen_law.txt (30 samples of the generator)
     - vref_sigma 0.54 % met; sigma(I0)/I0 through one leg 7.3 % over 30 samples, over the 7 % budget (pending), 6.4 % over 300
   * - V3
     - delta VEB at low current density is short of PTAT on the kit's card.
     - serious
     - The 24 units carry 0.85 nA each; acm.pnp.delta_veb uses the card's whole
       emitter-current law, tested against a hand-worked case.
     - tests/test_acm_gen.py; tc row
     - tc met at every corner, 34..53 ppm/C (signoff run in README.md)
   * - V4
     - The correction the generator applies is not the one the stack needs.
     - serious
     - The SCM's inversion level chosen by the tc bench at every corner, not by a replica
       argument.
     - tc and vref_typical rows
     - met: VREF 1.251 V at tt, tc 34..53 ppm/C
   * - V5
     - The branch ratios carry VBAT into I0.
     - serious
     - W8 L4 PMOS cascodes on every branch; NMOS cascodes MAC and MBC give MA and MB one
       drain voltage.
     - line row; doc/runs/igen_law.txt
     - line 0.10 %/V met; I0 moves 0.7 % from 2.5 to 3.6 V at every corner
   * - S2
     - A dip of the supply to 0.3 V for 1 ms, deeper than the 1.2 V of igen_brownout, restarted
       the first generator only 0.6..1.34 ms after the supply's return.
     - serious
     - Project row deep_brownout on the whole reference: VREF back within 1 % of its earlier
       value within 2 ms of the return, every corner, both supply ends.
     - deep_brownout row in signoff/quotaref.toml
     - met: back 0.38..0.40 ms after the return (4.40..4.42 ms absolute)
   * - W1
     - Centring the untrimmed curve through the stack puts vref_typical over 1.26 V.
     - serious
     - Partly centred through the stack: one unit more in stage 4 moves the peak from about
       10 C to about 20 C and VREF to 1.2562 V, under the limit (full centring would take
       about three). A steeper law was studied on the generator alone and not built: its I0
       and law move together, and g falls (doc/attempts/centre-1.md).
     - the rows tc_typical_centred (at most 30 ppm/C at tt) and vref_typical
     - met in the CI run: 29.9 ppm/C, 1.2562 V
   * - W2
     - A trim target of 1.2500 V undoes the centring.
     - serious
     - Not built yet: the target is to be the untrimmed VREF at tt, 27 C and 3.0 V.
     - the trim bench (the trim's work)
     - open
   * - W3
     - Four bits of whole W2 L8 units cannot give +-21 mV with steps of 2.5 mV.
     - serious
     - Not built yet: five bits, the smallest groups made of parallel units.
     - the trim bench's step rows (the trim's work)
     - open
   * - W4
     - A release referenced to vss still fires on a downward supply step.
     - serious
     - Step bench and rows: 10 us steps 3.6 -> 2.5 V, 2.5 -> 3.6 V and from a 2.0 V plateau,
       peak at most 5 % and back within 1 % in 1 ms. The release is a filtered comparator of
       the I0/8 copy (MSTC W10 L10 on st), which rides out the copy's short dip on the
       downward step (doc/attempts/overshoot-3.md).
     - step_down_peak, step_down_back, step_up_peak, step_up_back, step_plateau_peak,
       step_plateau_back rows in signoff/quotaref.toml
     - met in the CI run: down 0.31..1.32 %, back in 0.03..0.24 ms; up 0.57..0.90 %, never
       outside the 1 % band; from the 2.0 V plateau at most 2.68 %, back within 0.25 ms
   * - W5
     - A start-up copy of a whole I0 breaks the detector's budget.
     - minor
     - The release copy is I0/8 (MSN1..MSN8, eight W0.5 L20 in series on pg).
     - idd row
     - met in the CI run: idd 166.6 nA at tt
   * - S3
     - Start-up overshoot: on the 10 us ramp VREF peaked 10..60 % over its final value, the
       injector MINJ0 surging I0 9..17 times until st climbed within 1 V of vbat.
     - serious
     - MINJ0 is gone. The injectors are bounded (six W0.5 L20 in series into ng, twelve into
       ns) and released by the I0/8 copy; rows startup_peak (both supply and temperature
       ends) and deep_brownout_peak, at most 5 %. Three redesigns are recorded
       (doc/attempts/overshoot-1..3.md), and the third landed.
     - startup_peak, startup_peak_temp_ends, deep_brownout_peak rows; planted fault
       startup_injector_limit (one injector unit alone sets the current)
     - met in the CI run: 0.08..0.66 % on the ramp at every corner, both supply and
       temperature ends, 0.74..2.98 % after the 0.3 V brown-out; the fault is caught by
       startup_peak (8.33 % at ff_hot, 3.6 V, one of ten points)
   * - X1
     - A start-up with its release held on a capacitor has more than one DC solution; DC and AC
       benches with nodesets fixed at 27 C values converged to a state with the injectors on,
       and the tc bench's gate would have passed it.
     - serious
     - Every DC and AC bench seeds its operating point from its own start-up at the same
       corner, supply, temperature and sample (benches/live_start.ctl); tc and line seed each
       point from the one before. Each prints injector_vsg_v and I0 and gives no figure unless
       the injectors are off and I0 is within its band.
     - tc, line, psrr, pm, rout and the model's blocks in the CI run; the held-out tc record
       doc/runs/tc_heldout.txt (30 samples of seed base 7, outside CI)
     - every DC and AC row met with its figure in the CI run; held-out tc 30.1 +- 2.4 ppm/C
       (26.0..34.8), all 30 samples live, the injectors' VSG at most 1 uV
   * - X2
     - Nothing showed that the other DC solutions cannot hold the real circuit.
     - serious
     - Benches state_free and state_seeded start a transient from the operating point found
       with no nodesets, from the dead state and from the old fixed 27 C nodesets, supply held
       and nudged by 1 mV, and print VREF's worst distance from its live value after 2 ms.
     - wrong_state_free and wrong_state_seeded rows (at most 1 %), every corner, both supply
       ends and both temperature ends
     - met in the CI run: at most 0.041 % (ff_hot, 0 C, 3.6 V). signoff notes that the
       operating points of both benches converged only by ngspice's transient fallback; the
       rows judge the transient that follows
   * - X3
     - A DC load moves VREF by about 3.2 mV/nA, and no row guarded it; a sampled load was not
       stated.
     - serious
     - Bench rout: VREF under plus and minus 2 nA of DC load after start-up; the datasheet
       states the load VREF can take.
     - rout row (at most 10 MOhm) at every corner
     - met in the CI run: 3.17..3.21 MOhm
   * - X4
     - Supply ripple is rectified in the drawn core through the deep n-well couplings.
     - serious
     - The deep n-wells on dn, held at vbat by MDN while the injectors are on and by the diode
       MD after (qr_igen); the compact en well alone left 4.7..9.4 mV
       (doc/attempts/ripple-1..4.md).
     - the ripple bench (50 mV peak to peak at 200 kHz and 1 MHz) with the rows ripple_shift
       and ripple_pp at every corner; the rows dn_margin_* for dn against every p-well
     - met in the CI run: shift at most 0.056 mV and ripple at most 0.013 mV peak
       to peak at every corner; dn at least 0.79 V over every p-well once a step or a
       brown-out begins, at worst 0.079 V under one on the 10 us ramp (sf_cold, 3.6 V)
   * - Y1
     - A latched release brings back the dead state as a DC solution.
     - serious
     - No latch or keeper: the release is the filtered I0/8 copy on st, which re-arms the
       injectors whenever the copy stays low.
     - wrong_state_seeded row (the start from the dead state); igen_brownout and igen_slow
       rows
     - met in the CI run: wrong_state_seeded at most 0.041 %, igen_brownout 2.46..2.59 ms,
       igen_slow at most 8.33 ms
   * - Y2
     - A wrong-state row that starts only from no nodesets and the dead state passes the state
       that trapped the third attempt.
     - serious
     - The rows start from all three operating points at every point where a DC or AC row is
       judged, and a broken-loop record sweeps the current forced round the generator's loop.
     - wrong_state_free and wrong_state_seeded rows; doc/runs/broken_loop.txt (make
       run-broken_loop, schematic cells, five corners, outside CI)
     - rows met (see X2); the record finds one equilibrium per corner, I_f 9.21..11.81 nA,
       with the copy at vbat and the injectors off from 1 pA of forced current upward
   * - Y3
     - The ripple row would read 5..8 times low, because Magic extracts the p-well junctions
       by area only.
     - serious
     - The ripple, step, start-up, brown-out and ramp benches add each island's missing
       junction capacitance from benches/pw2dn.inc, generated by tools/pw2dn.py from the
       layout script's well file and scaled by sw_pw_dnw_cj.
     - tests/test_pw2dn.py (the include against the layout's well file and against the kit's
       card at 2 V); the ripple and step rows in the CI run
     - met in the CI run; pytest compares the committed include with the
       layout's wells
   * - Y4
     - The output-resistance row does not guard the start-up's trade: the tail's floor, about
       30 nA, is set by the start-up's slew within 2 ms.
     - minor
     - The floor is stated in the datasheet; the rout row guards the buffer's gm.
     - startup and startup_temp_ends rows; rout row
     - met in the CI run: startup at most 0.81 ms, rout 3.17..3.21 MOhm
   * - Y5
     - A ripple row at 1 MHz alone passes a deep n-well filtered near 300 kHz.
     - serious
     - The ripple bench runs at 200 kHz and 1 MHz and the rows judge the worse; the record
       ripple_sweep runs 100 kHz to 1 MHz at 25, 50 and 100 mV peak to peak.
     - the rows ripple_shift and ripple_pp; doc/runs/ripple_sweep.txt
     - met in the CI run at both frequencies; the record at tt gives a shift of at most 0.19 mV at
       100 mV peak to peak and 0.04 mV at 25 mV, with no rise toward either end of the band
   * - L1
     - The generator and the mirror are placed by a netlist-driven row router, not for matching.
     - serious
     - layout/qr_core.tcl places each matched group by hand: one PMOS array on pg with a unit
       of every branch in each row, point-symmetric, end dummies and the cascodes in their own
       row; the pair and sink as W10 L20 halves, common-centroid; M2G at the centre of the
       folded M1G strings in a compact en p-well. No procedure places or routes a netlist.
     - lvs, drc and the row core_area (at most 50 000 um2) in signoff/core.toml; every row of
       signoff/quotaref.toml on the new extraction
     - met in the CI run: lvs match, zero drc errors, 42 648 um2 (41 794 um2 before stage 4
       grew, in the CI run of commit 1f31b62); every locked row met. Mismatch simulation sees no gradient, so the
       placement's benefit is not itself simulated.
   * - Z1
     - The overshoot figures read as for any load and brown-out; they hold into 20 pF and for
       the 0.3 V dip only.
     - minor
     - Datasheet and README state those bounds; circuit unchanged.
     - no row
     - open: not guarded in CI
