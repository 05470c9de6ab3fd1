# ripple_shift, attempt 2: the deep n-wells on a filtered node (2026-12-25)

The deep n-wells of the stack and the generator of the first drawn core (attempt 1) are taken
off vbat and put on a node dn, fed from vbat by a filter cell qr_dnw. MD, a W0.5 L20 PMOS with
its gate and drain on dn and its body on vbat, charges dn during ramps and upward steps and
sits in weak inversion at the wells' leakage. C1, a 2 pF MIM capacitor, holds dn to vss. A downward step
or a brown-out leaves dn up, since MD is then cut off.

doc/attempts/ripple-2.patch puts this filter into the landed qr_igen in place of MDN (a schematic
change only: the landed layout draws MDN and no C1). The netlist of this attempt is an edited
extraction, not a layout. signoff's extraction of that core
(`signoff extract signoff/core.toml`, build/extracted/qr_core.spice) was copied into
build/ripple/dn/, its six p-well capacitors to vbat (Cw9 bot, Cw56 en, Cw360 xigen_db, Cw449..
Cw451 xscm_x1..x3, 87 to 608 fF) were moved onto dn, and `xdnw vbat vss dn qr_dnw` was added
with the filter's netlist. The benches are the project's, with the junction
include's deep n-well port on xcore.dn and prints of dn minus each p-well. The capacitance of
the deep n-wells to the substrate stays lumped in the extracted vbat to vss capacitor, and
the p-wells' wiring to vbat moved with their junctions. The wiring of dn itself is not in the
netlist.

## Runs

`signoff sim build/ripple/dn/study.toml ripple -j 3` (the five corners), `... step startup
brownout --corner tt -j 3` and `... step -j 3` (the five corners), 2026-12-25 at 19:50 UTC,
where study.toml takes qr_core from the edited netlist and the buffer from its schematic. The
variants under "Trials" are copies of the tt decks of these runs, edited by hand and run with
ngspice in hsa mode.

## Result

| corner | shift at 200 kHz (mV) | shift at 1 MHz (mV) | ripple at 200 kHz (mV pp) | ripple at 1 MHz (mV pp) |
|---|---|---|---|---|
| tt | -0.15 | -0.93 | 0.100 | 0.020 |
| ss_cold | -0.06 | -0.91 | 0.086 | 0.019 |
| ff_hot | +0.06 | -0.87 | 0.117 | 0.022 |
| sf_cold | +0.03 | -0.29 | 0.099 | 0.020 |
| fs_cold | -0.12 | +0.03 | 0.092 | 0.017 |

Both ripple rows are met at every corner, the shift with 7 % of margin at tt. dn moves by 1.4
to 2.2 mV peak to peak in the last 100 us, drift included, most of it coming back from the
p-wells' own ripple. The step, start-up and brown-out rows are met at tt, and the 3.6 to 2.5 V
step at every corner: its peak is 0.16 to 0.18 % (5.50 to 9.69 % with the deep n-wells on
vbat), the upward step 1.97 to 2.62 %, the step from the 2.0 V plateau at most 3.69 %. At tt
the start-up settles in 0.58 to 0.77 ms with a peak of at most 0.23 %. Two peaks rise against
the first drawn core run with the same benches at tt (the spec run of ripple-1.md): the 0.3 V
brown-out peaks at 3.27 % (1.50 %) and the step from the 2.0 V plateau at 3.06 % (1.79 %),
both still under 5 %.

Minimum of dn minus each p-well at tt (V). The step and brown-out columns start at the event
(3 ms), the start-up columns at the end of the ramp (10 us), because every bench begins with
the same 10 us ramp from 0 V.

| p-well | start-up 2.5 V | start-up 3.6 V | step 3.6 to 2.5 V | brown-out 2.5 V | brown-out 3.6 V |
|---|---|---|---|---|---|
| en | +0.064 | +0.495 | +2.327 | +0.941 | +1.216 |
| xigen_db | +0.015 | +0.309 | +2.001 | +0.462 | +0.999 |
| bot | -0.060 | +0.463 | +2.218 | +0.917 | +1.534 |
| xscm_x1 | -0.132 | -0.024 | +2.055 | +0.789 | +1.471 |
| xscm_x2 | -0.178 | -0.018 | +1.890 | +0.636 | +1.427 |
| xscm_x3 | -0.130 | +0.106 | +1.725 | +0.451 | +1.352 |

dn stays above every p-well through the downward step and the brown-out. It does not through
the start-up. During the ramp itself the p-wells lead dn by up to 0.14 V (bot, 5 us into the
ramp at 3.6 V), because MD conducts only once vbat is about a threshold above dn while the
wells are lifted by their own nodes. At 2.5 V the stack's p-wells lead again by up to 0.18 V
(xscm_x2) for about 20 us when the generator starts (215 to 235 us): the legs lift x1..x3 to
within 0.5 V of vbat while dn sits 0.9 V under it. By the card's saturation currents at
27 C, 0.18 V of forward bias passes about 10 pA through the x2 junction, far below the leg
currents, but the margin is negative.

## Trials

Start-up at tt and 2.5 V (10 us ramp): the worst lead of a p-well over dn during the ramp and
after it, then the 3.6 to 2.5 V step and the worse ripple shift at tt.

| filter | lead in the ramp (V) | lead after the ramp (V) | step down peak | worst shift |
|---|---|---|---|---|
| MD W0.5 L20, body on vbat, C1 2 pF (drawn) | 0.13 | 0.18 | 0.17 % | 0.93 mV |
| MD W4 L4 | 0.10 | 0.15 | | |
| MD W10 L2 | 0.09 | 0.13 | | |
| MD W0.5 L20 with its body on dn | 0.08 | 0.11 | | |
| MD and eight W0.5 L20 with gates on vss in series, about 9 MOhm from vbat | 0.13 | 0.08, gone by 13 us | 4.43 % | 0.67 mV |

The series string holds dn at vbat in DC and removes the lead after the ramp, but it pulls dn
down after a downward step with a time constant of about 40 us, which the p-well junctions
carry into en, and the step peak returns. C1 hardly sets the ripple rows: at tt and 1 MHz the
shift is -0.39, -0.86, -0.93 and -1.11 mV with C1 of almost nothing, 0.5, 2 and 5 pF. The
residual negative shift comes from the generator's ng and ns, coupled to vbat by the drains of
their PMOS branches and injectors: 1 pF more from ng to vbat moves it to -2.87 mV, 1 pF from
ns to vbat to +2.87 mV at 200 kHz, while 1 pF from pg to vbat leaves it at -1.0 mV.

## What followed

The shift of 0.93 mV at 1 MHz and tt was, for the most part, the time step's error: the same
bench at 50 points a period and reltol 1e-5 reads a few tens of microvolts on the landed core
(doc/attempts/ripple-4.md). The lead of the p-wells after the ramp is what attempt 4 closes,
with MDN holding dn at vbat while the injectors are on; C1 is not needed there, since the
deep n-wells' own capacitance to the substrate (1.34 pF extracted) holds dn.
