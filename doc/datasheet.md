# quotaref: 1.2 V sub-microwatt voltage reference, SKY130

quotaref is a resistorless voltage reference for the always-on domain of a battery-powered
sensor chip. It runs straight from the battery rail, draws 167 nA at 3.0 V and 27 C, and holds
its untrimmed output at 1.256 V within 23 to 39 ppm/C over 0 to 70 C at the five process
corners (extracted core with the schematic buffer, in the signoff run of "Electrical
characteristics"). Every MOS is a g5v0d10v5 device, so the circuit tolerates the full voltage of the battery.
The output is buffered and drives 1 to 20 pF of gate load, for example the reference input of
the 1.8 V regulator and the retention memory's bias. Into 20 pF it overshoots its final value
by at most 0.66 % at power-up, 3.0 % after a brown-out to 0.3 V for 1 ms and 2.7 % after a
supply step (see "Electrical characteristics"). Into lighter loads the power-up overshoot is
far larger, because the buffer then follows the core's own overshoot, and shallower
brown-outs (to about 1 to 1.5 V) overshoot more than the 0.3 V one. An ADC that samples its
reference needs its own buffer or reservoir (see "Load on VREF").

## Operation

The output is the base-emitter voltage of a vertical pnp_05v5 plus the PTAT voltages of four
self-cascode MOSFET (SCM) stages stacked on it:

    VREF = VEB(T) + sum over k = 1..4 of n_s(T) * phi_t * F(alpha_k, i_f2k) + V_os
    F(a, i) = sqrt(1 + a*i) - sqrt(1 + i) + ln((sqrt(1 + a*i) - 1) / (sqrt(1 + i) - 1))

F is the ACM relation of one SCM stage, with alpha_k set by the aspect ratios of its two
devices and i_f2k the inversion level of its saturated top device. VEB falls by about 2 mV/K and the stack rises by the same
amount, so VREF sits near the value of least slope.

The circuit has four blocks in the core and a buffer:

| block | cell | content |
|---|---|---|
| current generator | qr_igen | self-biased, with its own SCM (M2G and M1G of W4 L20 units) holding delta VEB of the pnp array across its triode device; start-up by two bounded injectors released by an I0/8 copy of its own current; the deep n-wells' bias dn |
| mirror | qr_mirror | six cascoded PMOS legs of one unit current I0: i1..i4 into the stage gates, iq into the stack's pnp, ib into the buffer's bias |
| SCM stack | qr_scm | four NMOS SCM stages of W2 L8 units, 4 in parallel on top and 3, 4, 6 and 11 in series below, each in its own p-well |
| pnp array | qr_pnp | 56 pnp_05v5 W3p40L3p40 units: the stack's emitter, the generator's Q1 and its 24 N units, 30 dummies |
| buffer | qr_buf | five-transistor OTA in unity gain, NMOS input pair, tail of four I0, dominant pole at the load |

I0 is about 10.4 nA at 27 C (op bench at tt in doc/runs/mc300.txt, extracted core) and
rises 1.25 to 1.27 times from 0 to 70 C at the five corners (doc/runs/igen_law.txt, schematic netlists). The generator makes
that law because the kit's source slope factor falls with temperature (see "Sizing on thick
oxide and the battery rail"). The stack's pnp carries five I0 (the four legs and iq).

### Start-up

With no current the generator's loop has a second, dead state. Two injectors pull current
into it while it is dead: six W0.5 L20 PMOS in series into ng, which turns on the pair and the
pc branch, and twelve into ns. Both are long devices in weak inversion, so the injected
current stays bounded (0.13 to 0.36 uA into ng over the corners, schematic runs in
doc/attempts/overshoot-1.md) and I0 cannot surge far past its final value. A copy of about I0/8 (eight W0.5 L20 in series on pg) charges the node st
against five diode-connected devices and a 0.3 pF MOS capacitor. Once the loop runs, the copy
lifts st to vbat, the output u of the first inverter falls, and the second inverter turns
both injectors off.
There is no latch or keeper. If the copy stays low for longer than its filter, for example
after a brown-out, st falls and the injectors are re-armed. A dip that holds the supply near
1.5 V keeps st high, so the injectors are not re-armed, and VREF can stay more than 1 % low
for several milliseconds after the supply returns. The filter rides out the short dip
of the copy on a downward supply step. A 0.3 pF MOS capacitor from u to vbat holds the
injectors on through a fast supply ramp.

### Supply ripple and the deep n-wells

The stack's four p-wells and the generator's en and db p-wells sit in deep n-wells. Tied to
vbat, their junctions would carry supply ripple into en and the stack's nodes, where the
exponential devices rectify it: 50 mV peak to peak at 200 kHz or 1 MHz moved VREF's mean by 4.7 to 9.4
mV on the redrawn core (doc/attempts/ripple-3.md). The deep n-wells are therefore on their own
node dn. MDN (W2 L2) holds dn at vbat while the injectors are on, from early in the ramp
through the generator's start, so that no p-well leads it while the legs lift the stack; then
only MD, a W0.5 L20 diode-connected PMOS from vbat, feeds dn with the wells' leakage. At that
current MD is gigaohms to ripple, and the deep n-wells' own capacitance to the substrate (1.34
pF extracted) keeps dn still. A downward step or a brown-out leaves dn up, with MD cut off.

## Pins

| pin | direction | description |
|---|---|---|
| vbat | supply | battery rail, 2.5 to 3.6 V |
| vss | ground | ground, also the substrate and the pnp collectors |
| vref | output | buffered reference, 1.25 V |

The pins are those of qr_top (spice/qr_top.spice) and of the behavioural model.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VBAT | 2.5 | 3.0 | 3.6 | V |
| temperature | 0 | 27 | 70 | C |
| load capacitance on vref | 1 | 20 | 20 | pF |
| supply ramp at power-up | 10 us | | 100 ms | |

## Load on VREF

VREF is meant to drive gates. Its output resistance is the closed-loop output resistance of
the five-transistor buffer at its tail of about 40 nA, 3.17 to 3.21 Mohm at the five corners
(rout bench, plus and minus 2 nA of DC load after start-up, in the signoff run of "Electrical
characteristics"). A DC load therefore moves VREF by about 3.2 mV per nA, and the buffer can
source no more than its tail current.

A capacitor that is charged to VREF and discharged at a rate f draws an average current of
C * VREF * f, about 1.25 nA per pF and kHz. It moves VREF by about 4 mV per pF and kHz, for
example 4 mV for a 1 pF sample at 1 kHz and 40 mV at 10 kHz (estimated from the DC output
resistance). An ADC that samples its reference must therefore have its own buffer or a
reservoir capacitor. The project's row holds the output resistance under 10 Mohm at every
corner, so that 100 pA of load (a 1 pF sample at 80 Hz) moves VREF by under 1 mV.

The tail current is not lowered to gain output resistance. Its floor, estimated at about
30 nA, is set by the start-up: after the generator's start of up to 0.83 ms the buffer must
slew the 20 pF load and settle within 2 ms.

## Electrical characteristics

From `signoff run signoff/quotaref.toml` in the CI run (`.ci/run`) of commit dac2042 on a
clean clone, 2026-12-25, 22:54 UTC (the run's table in build/signoff/quotaref/spec/table.md;
verdict SIGNOFF PASS). Every figure in this table comes from the extracted core (qr_core from
layout/qr_core.tcl, capacitance extracted by signoff) with the schematic buffer, except the
model rows, which compare the fitted model with that reference. The corners are tt (3.0 V,
27 C), ss_cold, sf_cold and fs_cold (2.5 V, 0 C) and ff_hot (3.6 V, 70 C). A row that names
supply or temperature points runs there instead, and a sweep covers its own range. "Worst" is
over all of them. Peaks are VREF's excursion over its final value (or its value before a
brown-out), in percent of it.

| parameter | condition | limit | typical (tt) | worst | unit |
|---|---|---|---|---|---|
| output voltage | 3.0 V, 27 C | 1.14 to 1.26 | 1.2562 | | V |
| temperature coefficient at typical, untrimmed and centred | tt | at most 30 | 29.9 | | ppm/C |
| output voltage | every corner, 2.5 and 3.6 V, 0 and 70 C | 1.12 to 1.28 | | 1.2461 to 1.2620 | V |
| temperature coefficient, box method, 0 to 70 C | every corner | at most 100 | 29.9 | 39.3 (ff_hot) | ppm/C |
| mismatch, sigma of VREF over its mean | 30 samples, 3.0 V, 27 C | at most 1 % | 0.55 % | | |
| supply current | 3.0 V, 27 C | at most 300 | 166.6 | | nA |
| line regulation, 2.5 to 3.6 V | every corner, 0 and 70 C | at most 1 | | 0.105 (sf_cold) | %/V |
| PSRR at 100 Hz, 20 pF | every corner, 0 and 70 C | at least 35 | | 53.4 (sf_cold) | dB |
| output resistance, plus and minus 2 nA | every corner | at most 10 | | 3.21 (ss_cold) | Mohm |
| start-up from a 10 us ramp into 20 pF, within 1 % | every corner, both supply ends, 0 and 70 C | at most 2 | | 0.812 (ss_cold, 0 C, 2.5 V) | ms |
| peak on the 10 us ramp | every corner, both supply ends, 0 and 70 C | at most 5 | | 0.66 (ff_hot, 70 C, 3.6 V) | % |
| VREF back within 1 % after a brown-out to 0.3 V for 1 ms, supply back at 4.02 ms | every corner, both supply ends | at most 6.02 | | 4.51 (ff_hot, 3.6 V) | ms |
| peak after that brown-out | every corner, both supply ends | at most 5 | | 2.98 (ff_hot, 3.6 V) | % |
| peak after a 10 us step 3.6 -> 2.5 V | every corner | at most 5 | | 1.32 (fs_cold) | % |
| back within 1 % after it | every corner | at most 1 | | 0.243 (fs_cold) | ms |
| peak after a 10 us step 2.5 -> 3.6 V | every corner | at most 5 | | 0.90 (ff_hot) | % |
| back within 1 % after it | every corner | at most 1 | | 0, never outside the band | ms |
| peak after a 10 us step from a 2.0 V plateau | every corner, to 2.5 and 3.6 V | at most 5 | | 2.68 (ff_hot, 3.6 V) | % |
| back within 1 % after it | every corner, to 2.5 and 3.6 V | at most 1 | | 0.254 (fs_cold, 3.6 V) | ms |
| VREF 2 ms after a start from another operating point (none, the dead state, fixed 27 C nodesets), distance from its live value | every corner, both supply ends, 0 and 70 C | at most 1 | | 0.041 (ff_hot, 0 C, 3.6 V) | % |
| buffer phase margin, 1 to 20 pF (schematic buffer) | every corner, 0 and 70 C | at least 55 | | 63.3 (ff_hot, 1 pF, 0 C) | deg |
| generator start-up, within 5 % after a 10 us ramp | every corner | at most 1 | | 0.828 (ss_cold, 2.5 V) | ms |
| generator start-up on a 10 ms ramp, from its start | every corner | at most 11 | | 8.33 (sf_cold, 2.5 V) | ms |
| generator restart after a brown-out to 1.2 V, supply back at 2.02 ms | every corner | at most 3.02 | | 2.59 (fs_cold, 2.5 V) | ms |
| VREF's mean shift under 50 mV pp of supply ripple, 200 kHz and 1 MHz, the worse | every corner | at most 1 | 0.012 | 0.056 (ff_hot) | mV |
| VREF's ripple under that supply ripple, the worse | every corner | at most 1 | 0.012 | 0.013 (sf_cold) | mV pp |
| dn over the highest p-well on the 10 us ramp, least | every corner, both supply ends | at least -0.1 | | -0.079 (sf_cold, 3.6 V) | V |
| dn over the highest p-well once a step or a brown-out begins, least | every corner, the step and brown-out points | at least 0 | | 0.79 (ff_hot, 2.5 V, brown-out) | V |
| model against the transistors, 0 to 70 C | every corner | at most 3 | 0.135 | 0.135 (tt) | mV |
| model output | every corner | 1.12 to 1.28 | | 1.2476 to 1.2607 | V |
| model temperature coefficient | every corner | at most 100 | | 38.2 (ff_hot) | ppm/C |

Stretch targets: 29.9 ppm/C at tt meets the 50 ppm/C target. The supply current misses the
150 nA target by 17 nA.

The records below were run outside CI (`make records`) at tt on the circuit of commit 66246d3
2026-12-25, with the command of each in its
file in doc/runs/:

| parameter | condition | value | unit | source |
|---|---|---|---|---|
| sigma of VREF over its mean | 300 samples, 3.0 V, 27 C | 0.504 % (mean 1.2566 V, 1.2346 to 1.2743 V) | | extracted core, doc/runs/mc300.txt |
| sigma of the supply current over its mean | 300 samples | 6.7 % (mean 167.0 nA, 132 to 192 nA) | | extracted core, doc/runs/mc300.txt |
| temperature coefficient over mismatch | 30 samples of seed base 7 | 30.1 +- 2.4 (26.0 to 34.8) | ppm/C | extracted core, doc/runs/tc_heldout.txt |
| output noise density | 10 Hz / 1 kHz | 30.9 / 2.31 | uV/sqrt(Hz) | extracted core, doc/runs/noise.txt |
| output noise, 0.1 to 10 Hz | 20 pF | 209 | uV rms | extracted core, doc/runs/noise.txt |
| PSRR | 10 Hz / 100 Hz / 1 kHz / 10 kHz | 58.0 / 55.3 / 42.7 / 45.6 | dB | extracted core, doc/runs/psrr_sweep.txt |
| start-up, within 1 % from the start of the ramp | ramps of 0.1 / 1 / 100 ms to 3.0 V | 0.68 / 1.27 / 68.7 | ms | extracted core, doc/runs/ramps.txt |
| VREF over the supply and temperature grid | 2.5 to 3.6 V by 0 to 70 C | 1.25319 to 1.25697 | V | model, doc/runs/model_grid.txt |
| model against the transistors on that grid | 2.5, 3.0, 3.6 V by 0, 35, 70 C | at most 0.240 | mV | model and extracted core, doc/runs/model_grid.txt |
| equilibria of the generator's loop | current forced round it, 1 pA to 1 uA, five corners | one, 9.21 to 11.81 nA, injectors off | | schematic, doc/runs/broken_loop.txt |

The noise figures are an estimate from ngspice .noise, linearised at the operating point. The
noise of the generator's pnp units (Q1 and its 24 N units) gives 91.0 % of the output noise
power from 0.1 Hz to 1 MHz, nearly all of it flicker noise, because their delta VEB sets I0
and so every stage. The 0.1 to 10 Hz noise is about 166 ppm of VREF rms, so an ADC that needs
less must filter it.
On every ramp of the record VREF peaks at 1.26 V, its final value to the record's three
digits. On the 100 ms ramp VREF is within 1 % of its final value once VBAT passes about
2.06 V.

### Supply ripple

VREF against sine ripple on VBAT at tt, 3.0 V and 27 C, 20 pF load, the supply behind 10 ohm
(`make run-ripple_sweep`, doc/runs/ripple_sweep.txt, extracted core with the p-well junctions
the extraction misses, commit 66246d3). The mean shift is over the last 100 us of 1.2 ms of
ripple against the 50 us before it; the bench resolves it to about 0.05 mV
(doc/attempts/ripple-4.md), so the 25 and 50 mV rows are at that floor.

| supply ripple (mV pp) | shift at 100 kHz | 200 kHz | 500 kHz | 1 MHz | VREF ripple at 100 kHz | 1 MHz |
|---|---|---|---|---|---|---|
| 25 | -0.018 | -0.022 | +0.010 | +0.045 | 0.013 | 0.003 |
| 50 | +0.017 | +0.012 | +0.009 | +0.004 | 0.027 | 0.006 |
| 100 | +0.103 | +0.139 | +0.190 | +0.138 | 0.054 | 0.011 |

All figures in mV (VREF's ripple peak to peak). At 100 mV the shift grows to 0.10..0.19 mV,
still under a fifth of the 1 mV row's limit; the rows themselves judge 50 mV at every corner
(see the table above). With the deep n-wells on
vbat the same 50 mV gave 4.7 to 9.4 mV (doc/attempts/ripple-3.md).

## Typical curves

Generated by tools/plot_curves.py (`make plots`). The curves of the tc, line and startup
benches and of the model bench come from `signoff sim` runs on the extracted core with the
schematic buffer. The PSRR curve and the histogram come from the records in doc/runs/.

![VREF against temperature at the five corners](plots/vref_vs_temp.png)
![VREF against the supply at the five corners](plots/line.png)
![PSRR against frequency](plots/psrr.png)
![start-up from a 10 us ramp](plots/startup.png)
![VREF over 300 mismatch samples](plots/mc300_hist.png)
![model against the transistors](plots/model_vs_whole.png)

## Behavioural model

model/qr_model.va is a Verilog-A model with the pins vbat, vss and vref, written for OpenVAF
in continuous time only. It computes VREF from the same equation as the circuit: the pnp's
VEB at the sum of its legs (saturation current IS(T) with EG and XTI), the four stages'
n_s(T)*phi_t*F with a specific current per square that follows a power of T, the buffer's
offset with its temperature and supply terms, and leg currents that follow the generator's
law in T and VBAT. The output is one pole, the buffer's output resistance into the load, and
slews at the buffer's tail current. The supply current follows its own law, and a smooth
turn-on near 1.9 V stands in for the start-up.

The parameters are fitted at each corner from block simulations (`python3 -m model.bench`,
the model bench of signoff/quotaref.toml). The generator with its mirror, the pnp at the
generator's law, the stack on ideal legs and the buffer are simulated separately, and
model/fit.py fits each block's parameters. The bench writes the card as model_card.inc into
its run folder (build/signoff/quotaref.sim.model/spec/model/CORNER/ after `signoff sim
signoff/quotaref.toml model --corner CORNER`). To use the model:

    openvaf model/qr_model.va -o qr_model.osdi

and in the deck, with the card of the corner:

    .include model_card.inc
    nref vbat 0 vref qr_fit
    .control
    pre_osdi qr_model.osdi
    .endc

The model has no mismatch and no noise. Its turn-on is a fit to the DC supply sweep and has
not been compared with the transistors on a ramp; it does not show the core's power-up
overshoot, which reaches VREF under light loads. It is valid from 2.5 to 3.6 V and 0 to
70 C at the corner it was fitted to.

## Sizing on thick oxide and the battery rail

The g5v0d10v5 NMOS has a threshold near 0.8 V and a body factor of about 0.9 V^0.5. With all
four stages on one grounded p-well, the top stage's gate would sit about 0.5 V higher, near
2.6 V at fs_cold and 0 C by that estimate, above what a 2.5 V rail leaves after the PMOS leg.
Each stage therefore sits in its own p-well over a deep n-well tied to vbat, with its bulk on
the source of its bottom device. The top gate is then at 2.05 V at fs_cold, 2.5 V and 0 C,
which leaves 0.45 V for the cascoded PMOS leg (doc/runs/headroom.txt, extracted core).
The p-wells sit in deep n-wells on dn, which the generator holds still (see "Supply ripple and
the deep n-wells"), so little of vbat couples into the stack (PSRR 53.5 dB at 100 Hz at the worst corner, extracted core, in the signoff run of
"Electrical characteristics").

The kit's source slope factor n_s of these devices falls with temperature (1.504, 1.488 and
1.451 at 0, 27 and 70 C, from the ACM fit of acm/isq.py), so an SCM stage at a constant
inversion level is about 8 % short of PTAT. The first circuit, a generator with a MOS PTAT
pair, gave a flat current and reached 301 to 307 ppm/C at every corner. The generator was
redesigned to take its PTAT voltage from the bipolar: delta VEB of Q1 at 4 I0 against 24 units
at 2 I0 is held across the triode device M1G of the generator's own SCM. Where n_s falls, F
must rise, so the current rises with temperature, about as T^1.02 at tt (law_m of the fitted
card) and 1.25 to 1.27 times over 0 to 70 C at the five corners. The stack then needs no
resizing, and with stage 4 at eleven units the box TC is 23 to 39 ppm/C (signoff run of
"Electrical characteristics").

At 10 nA every device runs in weak or moderate inversion, where matching depends on gate area
alone. Hence the long devices. Each mirror leg is four W2 L20 PMOS in series (160 um2 at i_f
near 10, in series because the kit's devices are at most 20 um long) under a W8 L4 cascode
in weak inversion, which needs only about four phi_t. The generator's pair and sink are W20 L20 units
(400 um2, drawn as two W10 L20 halves), its SCM is one W4 L20 unit against two strings of nine, and the buffer's pair is
two W2.5 L20 in series with four W1 L20 PMOS in series as its load. Every ratio is a count of
identical units, since the kit's narrow-width shift of VT moves a ratio of different widths.
The mismatch sigma of VREF is 0.50 % over 300 samples, inside the specification's 1 %.

## Layout

The core (generator, mirror, stack and pnp array) is drawn by layout/qr_core.tcl, a Magic
script, in a box of 231 by 185 um (42 648 um2, signoff/core.toml in the CI run; its row
core_area holds it to at most 50 000 um2). Each matched group is placed by hand:

- The PMOS array at the top left holds every device on pg: the generator's branches A1..A3, B
  and C, the mirror's legs i1..i4, iq and ib and the start-up copy, four rows of one unit of
  each branch, rows 2 and 3 the mirror image of rows 0 and 1, so that every branch is
  point-symmetric about the array's centre. A dummy ends every row, and the W8 L4 cascodes
  stand in a row of their own under it.
- The generator's pair (middle) draws MA1..MA3, MB and MS as two W10 L20 halves each, one
  half in each row, the second row the mirror image of the first, with end dummies.
- M1G's two strings of nine (right) are folded round M2G, which sits at their centre in one
  compact p-well on en; the pair's cascodes have their own p-well on db beside it.
- The stack (bottom left) keeps each stage interdigitated and common-centroid in its own
  p-well, and the pnp array (bottom right) has Q1 exactly at the centroid of the N units.
- The start-up's PMOS and NMOS stand in two small blocks above the pair.

signoff/core.toml holds it to the kit's DRC, LVS against the schematic and extraction. The
buffer is not drawn.

![the drawn core](plots/core_layout.png)

## Limitations

- The buffer is simulated as a schematic only, and its wiring is not extracted.
- The supply current misses the 150 nA stretch target (166.6 nA at tt).
- The generator's current mismatch is 7.3 % over 30 samples of the generator alone, over its
  7 % budget (6.54 % over 300 samples of the whole reference; doc/attempts/igen_sigma-1..3.md).
  The output's mismatch meets its limit.
- The records (noise, PSRR against frequency, ramps, 300 samples, model grid) were run at tt
  only.
- There is no trim yet.
- The untrimmed curve is centred through the stack with 0.1 ppm/C to spare on its 30 ppm/C row at
  tt and 3.8 mV under the 1.26 V limit of VREF at tt; over 30 held-out mismatch samples its TC
  is 30.1 +- 2.4 ppm/C (doc/runs/tc_heldout.txt), so about half of the untrimmed parts exceed
  30 ppm/C. The steeper generator law that would centre it at a lower VREF is not built
  (doc/attempts/centre-1.md).
- The extracted netlist holds the p-well and deep n-well junctions as capacitance only, with
  no leakage: in simulation dn settles 32 mV under vbat, where on silicon MD carries the
  wells' leakage and dn sits lower by its VSG at that current (the highest p-well is 1.40 V
  under vbat at tt and 2.5 V). The junction include takes every p-well junction at 2 V of
  reverse bias.
- While the supply is under about 1.3 V on a 10 us ramp, the p-wells lead dn by up to 0.07 V
  (row dn_margin_startup), before MDN or MD conducts.
