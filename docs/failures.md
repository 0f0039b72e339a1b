# Design failures met

Each entry: what failed, its cause, its fix, and the run that showed it. Runs named "design run" were
ngspice decks outside the project's benches, made while sizing a block; their figures are kept here so
that the reasoning can be followed, and no bench reproduces them.

## Core

1. **No oscillation at typ with the first gm pair.** Design run (broken-loop AC at typ, stand-in banks):
   DM loop gain 0.83 at 3.9 GHz with two 160 um sg13_hv_nmos (one instance of 24 fingers each) and VB at
   0.92 VDD. Cause: see 2, and too little gm with the tail in triode at VGS about 1.0 V. Fix: W 200 um as
   20 fingers of 10 um (m = 20, see 2) and VB at 0.97 VDD: loop gain 3.9 at typ in the same run.
2. **The hv gate is a lossy capacitor when drawn as one many-finger instance.** Design run (AC of one
   gate at 4 GHz, typ): a 240 um sg13_hv_nmos with ng = 24 showed 5.2 mS of gate conductance (Q about 2)
   and cut the drain impedance from 145 ohm to 34 ohm. Cause: the kit's hv card (rfmode = 0) carries a
   gate resistance (rgo = 35 ohm) per instance that ng does not divide. Fix: each gm device is m = 20
   fingers of 10 um; the gate conductance falls to 0.6 mS at the same width.
3. **EN disturbed the tail's filtered gate.** Design run (60 and 200 ns transients at typ): with the EN
   switch on the tail device's source, the mirror gate NG fell 55 mV when EN rose and recovered with the
   filter's 0.84 us time constant (current 35% low at 40 ns). Cause: the tail device's channel charge
   moves onto NG when its source is released. Fix: the EN switch moved to the drain side; NG now moves
   +23 mV (tail current about 5% high) and relaxes with the same time constant. Still open: this is what
   `startup`'s settle_err_pct measures (DR7).
4. **The first benches started from the wrong operating point.** ngspice took EN's DC value (high) for
   the transient's operating point ("dc value used for op instead of transient time=0 value"), so the
   runs started from the EN operating point, not from EN low. Fix: EN's DC level comes from a
   controlled source (en_ac), 0 for transients, 1 for .op and .ac.
5. **The tune bench cost 2.7 minutes a code.** Cause: one switch and three rppd instances for every one
   of the 51 bank units; the banks took three quarters of the simulation time. Fix: the identical units
   of one bit share their switch nodes, and the bit's switch and resistors are one instance with m =
   unit count (the MIMs stay one instance a unit). Design run (12 ns at typ, code hi FF): 22.2 s to
   12.9 s, frequency unchanged (3.88210 to 3.88203 GHz). The m-instance shares one mismatch draw
   across a bit's units, which issue 2's mismatch runs must keep in mind.

6. **VDG reached 3.34 V at fast_cold** (signoff sim stress, fast_cold, 1.26 V) with VB at 0.96 VDD and
   a 14 mA tail: the gate swings about 2.1 times the drain, and VDG = VDD + A_d - VB + A_g. Fix: VB at
   0.99 VDD (gbias) and the tail at 13.3 mA (266 x the reference): 3.23 V in the same run.
7. **The fine bank's off switches forward-biased their junctions by 0.34 V** (signoff run, stress,
   slow_cold, 1.26 V, code FF): the off node n swung 0.39 of the gate swing about VDD/2. Fix: Ca 12.6 fF,
   Cb 16 fF, so n swings a third of the gate: 0.26 V in the same run; the fine step stays near 4 fF.
8. **The top of the high range fell to 4.246 GHz at fast_cold after that resize** (signoff sim tune_hi,
   fast_cold), 1.1% above the row. Fix: the fixed differential capacitor across DA-DB from 0.20 to
   0.17 pF.
9. **A code reached while running is not settled for tens of ns.** A first tune bench stepped the 11
   codes through one transient: at hi FF it read 4.452 GHz 22 ns after the switch, where a fresh start
   settles at 4.380 GHz and stays there to 100 ns (design runs at typ). Cause: a bank unit switched off
   leaves its switch nodes at 0 V; the swing then forward-biases the switch junction and the nodes
   return to VDD/2 through 50 kohm (about 10 ns). Fix in the bench: each code starts afresh. For the
   loop around the DCO this is a code-change settling time of some tens of ns; it is written down for
   the logic and the model (issue 3).

## Banks (first cut, from the bank block's own unit and bank benches)

10. **A 500 kohm off-node bias resistor inflated Coff.** Its own capacitance gave Coff 55 fF and Con/Coff
   3.05. Fix: 50 kohm (off-unit Q still 55).
11. **Con/Coff of the primary units is 5.3 at typ (4.9 at fast_cold), under the 6 aimed at.** Cause: with
   an lv switch, Q times (Con/Coff - 1) stays near 200 to 225, and Q >= 30 at slow_hot needs W >= 56 um.
   Kept Q (W = 60 um); the ratio stays open.
12. **Bank capacitance to ground above budget and code-dependent:** bank_pri 0.35 to 0.41 pF a drain,
   bank_sec 97 to 158 fF a gate (all of the DR4 units is ground-referred). The 10 kohm switch-gate
   resistor (gate follows the common mode) halved the primary units' share; the rest is open.
13. **Fine units' Q under 30 at slow_hot at some codes** (common-mode Q 27 to 30). Open.

## Buffer and divider (from their own benches)

14. **The divider stayed metastable at typ.** Latch loop gain too low with 12 um pairs and 250 ohm
    loads. Fix: hold pair 32 um, track pair 24 um, loads 280 ohm.
15. **The divider free-ran at 2.49 GHz (fast_hot, 3.3 GHz input).** The clock pair sat in triode. Fix:
    wider track and hold pairs raise its source node.
16. **EN dumped charge into NB.** 240 um and 160 um tails on NB moved it and the currents overshot 25%
    for over 20 ns. Fix: NB drives one 4/1 um copy with a drain-side EN switch, feeding a local PMOS
    mirror and diode.

## ISF chain

17. **Restart error of 2e-3 of a period on the ideal LC.** The settling run's step and the injection
    runs' step gave different numerical frequency. Fix: one step for every run of a chain.
18. **Restart by .ic and uic missed the PSP devices' internal nodes** (1.5e-3 to 5e-2 of a period on a
    kit oscillator): ngspice's .ic cannot name OSDI internal nodes. Fix: ngspice's snapshot (snsave,
    snload), 1e-9 of a period.
19. **A broken circuit line passed silently** (ngspice only warns). Fix: such warnings fail the run.
20. **Injections went missing after a snapshot reload.** No breakpoint was pending after snload, so a
    pulse shorter than the time step was skipped or cut (21 of 32 phases got no charge at 4 ps). Fix:
    every restored run stops once 0.4 period after the snapshot, and the reference and injection runs
    carry all 32 pulses' corners, so that they take the same steps; a tcltest covers a step longer
    than the pulse.
21. **The restart error rose to 1.2e-4 of a period on the DCO.** The fixture's trrandom kick drew other
    values in the reloaded runs. Fix: the chain replaces it with a seeded PWL kick of the same size
    that ends at 20 ns, long before the snapshot.
22. **Holding the outer gates left the gm devices 19% off their transient current** at the fastest
    phases: an operating point carries no displacement current through the kit's gate resistance.
    Fix: GA and GB are held at the devices' inner gate voltage; within 0.7%.
23. **At a 4 ps step the ISF of DA was ragged** (about +-0.05) and the linearity check failed (4.5 to
    7.3%). Fix: 2 ps, the largest step whose figures stay within 0.3 dB of 1 ps (pn_chain.tcl header).
24. **The phase-noise chain's restart fails at every corner but typ** (CI run of b0ce654: 0.17 to 0.23
    of a period at fast_cold and slow_cold). Cause: ngspice's snload rebuilds the devices at 27 C,
    whatever the deck's .temp (the tank resistor reads 0.586 ohm after snload at fast_cold, its 27 C
    value); neither `option temp` before snload nor `.options temp` in place of `.temp` changes it
    (shown on a one-resistor circuit as well). Fix: the chain runs its circuit at 27 C with each
    device's own offset to the corner (trise on the kit's MOS and rppd, dtemp on the tank's R; the
    MIM's 3.6 ppm/K has none), and checks it at every corner away from 27 C against a plain .temp
    transient: -0.0021% in frequency and -0.0002% in amplitude at fast_cold, +0.0025% and +0.0001% at
    slow_hot (hi 0xFF; limits 0.05% and 0.5%).
25. **The gate's injections had not settled in 20 cycles.** The phase shift of a charge on GA keeps
    growing for the whole run (about 10% of it over cycles 10 to 20, a slow mode with a time
    constant near 10 cycles, likely the gate bias VB's decoupling taking the charge back), so the
    chain's GA ISF, and most of all its mean (-2.67e-4, -3.13e-4, -3.44e-4 rad a 2e-14 C charge at 12,
    16, 20 cycles, hi 0xFF typ), reads low; the mean carries the low-frequency noise. DA and T settle
    within 10 to 12 cycles (their rms within 0.6% at 12). Open: the chain keeps 20 cycles on GA so as
    to stay comparable with its earlier figures; longer GA runs, or a fit of the slow mode, are the
    fix, at a cost of about 13 s a run.
26. **The settling run was a third of the chain's cost** (480 core-seconds of 2000 at 2 ps on the
    loaded machine). Fix: settle at 8 ps and run only the last 20 ns at 2 ps, restored from the
    coarse stage's snapshot with its largest step set to 2 ps (ngspice takes the step from the
    snapshot and no command changes it; the chain finds the three doubles in the snapshot and checks
    the fine stage's steps): 251 core-seconds. With DA and T at 12 cycles and injections at the 16
    even phases (the odd ones interpolated) the chain costs 879 core-seconds at hi 0xFF and 1055 at hi
    0x00 (typ, loaded machine) against 1857 and 2254, within 0.2 dB on pn_1m_dbc and the ISF rms.
    Open: PR4's 600 core-seconds (pn_chain.tcl header).
27. **The chain's "flicker" was mostly filtered thermal noise** (FC5). The per-device attribution
    (hi 0xFF, typ): the tail filter's rppd xdut.xtail.xrf gives -113.2 of the -112.0 dBc/Hz at 1 MHz,
    all of it its thermal noise through the 190 kHz filter into the tail device's gate (its 1/f part
    -186); the true 1/f part of the whole is 13% (pn_1m_flicker_dbc -120.7; the diode MD's 1/f -122.1
    the largest), the white part near f0 -124.1. Frequency pushing of the tail device's gate (K =
    -1.045 GHz/V) with the rppd's density at that gate reads -112.55 dBc/Hz, 0.62 dB from the chain's
    share. Fix (of the label): the chain prints flicker only for 1/f sources and the rest as
    low-frequency excess; the design's lever is the filter (larger CF and RF, or a second pole).


## Layout (drawn core, layout/core.tcl; each checked by `signoff run signoff/core.toml --only drc,lvs`)

25. **Every port shorted to the substrate in the first LVS.** Cause: the gate's Via1 pad above the top
    gate bar touched the guard ring's top Metal1, which the kit's MOS generator draws even with no
    contacts on that side (gtc 0). Fix: no guard rings; each NMOS row carries its own VSS taps at most
    15 um apart and each PMOS its own n-well tie beside it.
26. **pSD spacing errors around every MOS (pSD.j, 450 places) with a guard ring and no bottom gate
    contact.** Cause: the generator then draws the ring's diffusion 0.09 um from the channel, over the
    gate poly's end. Fix: as 25.
27. **The generator's own gate Metal2 failed the deck (M2.b).** With conn_gates and viagate 100 the gate
    bar's Metal2 sits 0.15 um from the strips' Metal2. Fix: viagate 0 and the script's own gate via.
28. **rppd absent from the layout in LVS (0 against 29).** Cause: Magic writes rppd without EXTBlock
    (111/0). Fix: the script writes the rectangles into a small GDS, reads it back with 'gds readonly
    true' and places it in the top cell.
29. **Metal2 stubs 0.195 um wide (M2.a, 111 to 234 places).** Cause: Magic's micron box report rounds
    to 10 nm, so offsets read from it put stubs 2.5 to 5 nm off the strips. Fix: boxes read in Magic's
    internal 5 nm units, a label's lower-left corner, every centre on the 5 nm grid.
30. **Via2 pads of one net 0.13 um apart (M2.b)** on dummies whose strips all go to VSS at 0.51 um
    pitch. Fix: pads of one track closer than 0.8 um are joined.
31. **The second gm device's fingers came back unconnected (LVS: 21 hv devices against 2).** Cause: the
    script merged its generator defaults after the unit's own parameters, so the B units' 'botc 1'
    was overwritten and they had no gate contact. Fix: defaults first, the unit's parameters last.
32. **First floorplan: tank routes of 100 pH and 0.73 ohm a side** (DA and DB units left and right of
    the axis, the gm pair's drains on 2.6 um TopMetal1 bands 100 um long). Fix: the tank rows mirrored
    about the gm row (DA, GA, gm, GB, DB), the gm pair as four 10-finger units, TopMetal2 over the
    drain straps and bands, the bands widened over the channels: 38 pH and 0.048 ohm (still nearly 4
    times the 10 pH budget; see README, Layout).
33. **Capacitor dummies added 25 fF to each drain's CM capacitance** (DA to VSS from 27 to 52 fF,
    extracted): their VSS track ran the whole row under the drain straps. Fix: each dummy plate is tied
    to the substrate beside its own via stack; 40 fF remain (the bars and straps over VSS wiring).

36. **The gate's "AC conductance" was read as a loss.** The core's CM bench printed abs(real(i)) at 4
    GHz, 0.17 mS extracted against 0.03 mS on the schematic, and the first pass looked for a series
    resistance. Cause: the conductance is negative, the gm pair in common mode being a source follower
    into T's capacitance; the sign was lost. Fix: the bench prints it with its sign; the layout's share
    (wiring at T and at the fine units' inner nodes) and the extracted devices' `pre_layout=0` are split
    in the README, Layout.
37. **The core's CM bench ran every corner at 1.2 V.** Cause: the deck redefined `vdd` and `iref` after
    signoff's corner header. Fix: the deck takes both from the corner.
38. **Magic's rhigh generator with snake 1 extracts a broken device** (both terminals on one net,
    negative w) for the tail's bent RF (l = 34 um, b = 9). Fix: ten straight segments in series, which
    netgen merges into one resistor; the extracted netlist then has 340 um of body against the
    schematic's 340 um and nine bends (about 6 um of length more, 2%).
39. **Joining the drain straps with TopMetal2 failed Slt.c.TM2** (a sheet wider than 30 um needs slits).
    Fix: the fill between a net's straps is TopMetal1 alone; TopMetal2 stays on the straps and the bar.
40. **Rows left at the left edge were drawn shifted** (LVS opens and shorts, Metal2 spacing errors): the
    script recorded a row's negative shift although it moves only rows with a positive one, and placed
    their stubs by it. Fix: the shift is never below zero.
41. **Route budget still missed (PR5)**: DA / DB 29.0 / 25.7 pH, GA / GB 21.0 / 14.5 pH against 10 pH
    after the straps were joined into sheets and the ports placed where the worst route is least (from
    38.5 / 37.3 and 25.7 / 16.5 pH; R now 0.040 / 0.035 and 0.086 / 0.068 ohm). Cause: the floorplan;
    rows of seven drain units put the farthest one 46 um from the bar, and the gate rows lie between the
    drain units and the gm row's drain band. Fix not made in this pass (README, Layout).
42. **The bank's inner nodes carried 380 fF of wiring to VSS**, 0.17 pF on each drain's CM capacitance
    through the units (extracted drain 0.739 pF against 0.546 on the schematic). Cause: their tracks run
    from the units across to the spines at the left and down to the switch and resistor rows below the
    DB units. Fix (part): the tank rows at the left edge, the switch nodes at the resistors' tops:
    292 fF, drain 0.708 pF; the rest needs the switches between the DA and DB units.

## Benches (second issue)

34. **The tune benches read the carrier 0.22% low** (FC8). Cause: gear integration at 4 ps (hi FF, typ,
    the 45 ns run: 4.355961 GHz at 4 ps, 4.365031 at 2 ps, 4.365435 at 1 ps). Fix: every tune code at
    2 ps, within 0.01% of 1 ps; the measurement stands in benches/tune.inc.
35. **A first fix ran only 00, 88 and FF at 2 ps and read the fine cover 15% high** (hi typ, step 0 to
    1: 2.016 against 1.759 with every code at 2 ps). Cause: f(0x00) at 2 ps against f(0x0F) and
    f(0x10) at 4 ps, each 9 MHz low, on a step of about 40 MHz. Fix: one step for every code.
