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
- Fix: a pin map per symbol in tools/gen_cells.py (and tools/gen_buf.py). Simulation was not
  affected (ad = as, pd = ps), reading and LVS were.
