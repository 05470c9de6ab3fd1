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
