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

28. **Every port shorted to the substrate in the first LVS.** Cause: the gate's Via1 pad above the top
    gate bar touched the guard ring's top Metal1, which the kit's MOS generator draws even with no
    contacts on that side (gtc 0). Fix: no guard rings; each NMOS row carries its own VSS taps at most
    15 um apart and each PMOS its own n-well tie beside it.
29. **pSD spacing errors around every MOS (pSD.j, 450 places) with a guard ring and no bottom gate
    contact.** Cause: the generator then draws the ring's diffusion 0.09 um from the channel, over the
    gate poly's end. Fix: as 25.
30. **The generator's own gate Metal2 failed the deck (M2.b).** With conn_gates and viagate 100 the gate
    bar's Metal2 sits 0.15 um from the strips' Metal2. Fix: viagate 0 and the script's own gate via.
31. **rppd absent from the layout in LVS (0 against 29).** Cause: Magic writes rppd without EXTBlock
    (111/0). Fix: the script writes the rectangles into a small GDS, reads it back with 'gds readonly
    true' and places it in the top cell.
32. **Metal2 stubs 0.195 um wide (M2.a, 111 to 234 places).** Cause: Magic's micron box report rounds
    to 10 nm, so offsets read from it put stubs 2.5 to 5 nm off the strips. Fix: boxes read in Magic's
    internal 5 nm units, a label's lower-left corner, every centre on the 5 nm grid.
33. **Via2 pads of one net 0.13 um apart (M2.b)** on dummies whose strips all go to VSS at 0.51 um
    pitch. Fix: pads of one track closer than 0.8 um are joined.
34. **The second gm device's fingers came back unconnected (LVS: 21 hv devices against 2).** Cause: the
    script merged its generator defaults after the unit's own parameters, so the B units' 'botc 1'
    was overwritten and they had no gate contact. Fix: defaults first, the unit's parameters last.
35. **First floorplan: tank routes of 100 pH and 0.73 ohm a side** (DA and DB units left and right of
    the axis, the gm pair's drains on 2.6 um TopMetal1 bands 100 um long). Fix: the tank rows mirrored
    about the gm row (DA, GA, gm, GB, DB), the gm pair as four 10-finger units, TopMetal2 over the
    drain straps and bands, the bands widened over the channels: 38 pH and 0.048 ohm (still nearly 4
    times the 10 pH budget; see README, Layout).
36. **Capacitor dummies added 25 fF to each drain's CM capacitance** (DA to VSS from 27 to 52 fF,
    extracted): their VSS track ran the whole row under the drain straps. Fix: each dummy plate is tied
    to the substrate beside its own via stack; 40 fF remain (the bars and straps over VSS wiring).

37. **The gate's "AC conductance" was read as a loss.** The core's CM bench printed abs(real(i)) at 4
    GHz, 0.17 mS extracted against 0.03 mS on the schematic, and the first pass looked for a series
    resistance. Cause: the conductance is negative, the gm pair in common mode being a source follower
    into T's capacitance; the sign was lost. Fix: the bench prints it with its sign; the layout's share
    (wiring at T and at the fine units' inner nodes) and the extracted devices' `pre_layout=0` are split
    in the README, Layout.
38. **The core's CM bench ran every corner at 1.2 V.** Cause: the deck redefined `vdd` and `iref` after
    signoff's corner header. Fix: the deck takes both from the corner.
39. **Magic's rhigh generator with snake 1 extracts a broken device** (both terminals on one net,
    negative w) for the tail's bent RF (l = 34 um, b = 9). Fix: ten straight segments in series, which
    netgen merges into one resistor; the extracted netlist then has 340 um of body against the
    schematic's 340 um and nine bends (about 6 um of length more, 2%).
40. **Joining the drain straps with TopMetal2 failed Slt.c.TM2** (a sheet wider than 30 um needs slits).
    Fix: the fill between a net's straps is TopMetal1 alone; TopMetal2 stays on the straps and the bar.
41. **Rows left at the left edge were drawn shifted** (LVS opens and shorts, Metal2 spacing errors): the
    script recorded a row's negative shift although it moves only rows with a positive one, and placed
    their stubs by it. Fix: the shift is never below zero.
42. **Route budget still missed (PR5)**: DA / DB 29.0 / 25.7 pH, GA / GB 21.0 / 14.5 pH against 10 pH
    after the straps were joined into sheets and the ports placed where the worst route is least (from
    38.5 / 37.3 and 25.7 / 16.5 pH; R now 0.040 / 0.035 and 0.086 / 0.068 ohm). Cause: the floorplan;
    rows of seven drain units put the farthest one 46 um from the bar, and the gate rows lie between the
    drain units and the gm row's drain band. Fix not made in this pass (README, Layout).
43. **The bank's inner nodes carried 380 fF of wiring to VSS**, 0.17 pF on each drain's CM capacitance
    through the units (extracted drain 0.739 pF against 0.546 on the schematic). Cause: their tracks run
    from the units across to the spines at the left and down to the switch and resistor rows below the
    DB units. Fix (part): the tank rows at the left edge, the switch nodes at the resistors' tops:
    292 fF, drain 0.708 pF; the rest needs the switches between the DA and DB units.

## Benches (second issue)

44. **The tune benches read the carrier 0.22% low** (FC8). Cause: gear integration at 4 ps (hi FF, typ,
    the 45 ns run: 4.355961 GHz at 4 ps, 4.365031 at 2 ps, 4.365435 at 1 ps). Fix: every tune code at
    2 ps, within 0.01% of 1 ps; the measurement stands in benches/tune.inc.
45. **A first fix ran only 00, 88 and FF at 2 ps and read the fine cover 15% high** (hi typ, step 0 to
    1: 2.016 against 1.759 with every code at 2 ps). Cause: f(0x00) at 2 ps against f(0x0F) and
    f(0x10) at 4 ps, each 9 MHz low, on a step of about 40 MHz. Fix: one step for every code.

## Phase-noise margin (issue 2: FC1, FC3, PR1, PR3, DR7)

Design runs of this section: scratch decks (the DCO at hi FF unless said otherwise) made while sizing;
"pushing" is a DC step of one source in a settled transient (2 ps step, step at 40 ns, frequency over
60 to 90 ns against an unstepped run of the same seed), "density" the `.noise` density at 1 MHz at the
EN operating point; L = 10 log10(K^2 S / (2 (1 MHz)^2)) normalised to 4 GHz.

46. **The tail's bias filter set the phase noise (FC1).** First cut, hi FF, typ: NG 3.55 nV/rtHz at 1 MHz
    (RF's thermal noise 3.22 of it, the reference diode 1.45), pushing at MT's gate -0.66 GHz/V:
    -116.4 dBc/Hz by pushing. (The review's -1.0 GHz/V, read at another moment after EN, gives -112.2
    and agrees with the chain's -111.9; the gap between the two pushing figures is not explained.)
    Cause: 30 kohm and 28 pF put the pole at 190 kHz, and past the pole the noise is RF's
    sqrt(4kT/RF) over w C. Fix: RF rhigh 1.0 Mohm, CF 65 pF (48 MIM units of 30 um): NG 0.26 nV/rtHz
    at typ, 0.25 at slow_hot (first cut 3.55 at both): -22.7 and -23.1 dB. Cost: 43,200 um2 of MIM
    against 13,225; a pole at about 2 kHz, so NG takes about 0.4 ms to bias up at power-on (EN does not
    move it); the gate leakage of MT and MCC (about 6 nA at typ) drops 6 mV across RF, made up by MT
    at 1100 um instead of 1064 um.
47. **A larger filter capacitor makes the EN kick slower to relax (DR7).** MT's channel charge at EN
    lifted NG +36 to +40 mV over the corners with the new filter and no compensation (tail alone, T held
    at 0.231 V, the transient's mean at typ). The first cut's 0.72 pF MIM from the inverted EN nulled
    typ only (0.41% drift at slow_cold, 0.27% at fast_hot). Fix: a MOS capacitor MCC of the same
    device and L as MT (270 um x 1 um), its source and drain on the inverted EN: it inverts at the same
    edge and takes back the same kind of charge, tracking MT's threshold and oxide: NG's step +0.20 mV
    typ, +0.22 slow_cold, +0.42 fast_cold, -0.65 slow_hot, 0.00 fast_hot. Cost: 270 um2 of gate on NG;
    its inverter (20 um NMOS) adds 0.026 nV/rtHz at NG.
48. **A longer tail device did not pay (PR3, MT's own noise).** MT's drain noise at 1 MHz is 54 pA/rtHz
    (39 of it 1/f, 35 thermal; MT with its diode, VDS 0.196 V, the transient's mean at typ): about
    -126.7 dBc/Hz with the tail current's pushing -13.3 GHz/A, against a budget of -130. L = 2 um at
    twice the width (W/L and the mirror ratio kept) cut it to 41 pA/rtHz, but at VDS 0.196 V it carried
    7% less current (MT sits at the edge of triode in oscillation), four times the gate leakage (16 mV
    across a 1 Mohm RF) and twice the drain capacitance at T, which lowers the CM root (entry 50).
    Kept: L = 1 um. Open: MT's term stays about -127 at typ; its levers are the AM-to-PM of the tail
    current and the headroom at T.
49. **`m` on a subcircuit instance does not reach the kit's devices.** A bank unit instanced once with
    m = 6 drew 2.10 mA at 4 GHz (1 V differential) against 12.59 mA for six instances: ngspice passed m
    to neither the MIMs nor the switch as wanted. Fix: the unit subcircuit takes n and gives m = {n}
    to each of its devices; one instance with n = 6 then draws the same 12.59 mA as six, on and off.
50. **The CM root is still low (FC3, PR1).** Differential fine units (entry 12's ground-referred
    units gone) raise the CM root at hi FF, typ, from 5.63 to 5.83 GHz (AC at the EN operating point):
    cm_peak_ratio 0.645 to 0.672 (hi), 0.699 to 0.728 (lo), tune benches at typ. The root barely moves
    with code (5.80 GHz at hi 00, 5.85 at hi FF), so 2 f0 runs away from it across the range. The
    dominant term is the tail's capacitance at T: 1.87 pF at 8 GHz with T at 0.231 V (MT at the edge
    of triode, its gate-drain capacitance seen through the 2 ohm EN switch), 1.24 pF at 0.3 V, 0.87 pF
    at 0.4 V (tail alone); an ideal 13 mA source in its place moves the root to 7.51 GHz (ratio 0.90).
    Narrowing the EN switch to 160 um takes 0.43 pF off but 7% of the current at the same T. Open:
    keeping MT's drain off T needs headroom at T (about 0.23 V on average at typ) for a cascode.
51. **The mid rails VM are not a phase-noise term here.** Pushing at hi FF typ: bank_pri's VM +9.4 MHz/V
    with 12.3 nV/rtHz, bank_sec's +2.75 MHz/V with 17.8 nV/rtHz: -142.5 and -149 dBc/Hz, against the
    review's +50 MHz/V and -124.7. VB: -201 MHz/V with 1.28 nV/rtHz (XRT's thermal noise): -135.6 at
    typ (1.44 nV/rtHz at slow_hot). Left as they were.
52. **The start-up bench read a drift that the circuit does not have.** signoff sim startup, slow_cold,
    with the new tail (RF 1 Mohm): settle_err 1.19% at lo 00; NG rose 0.028 mV/ns (about 2 uA into
    75 pF) and the amplitude 0.6% per 100 ns, with no sign of settling. Cause: at ngspice's default
    reltol (1e-3) the integration error of MT's gate current, mA of displacement current at 2 f0
    through its gate-drain capacitance, leaves a DC error on NG, whose only DC path is RF. Tail alone
    with T driven at 6.5 GHz (slow_cold): the ramp reads 0.015, 0.0035 and 0.021 mV/ns at 4, 2 and 1 ps
    with reltol 1e-3, and 0.0032, 0.0020, 0.0004 mV/ns at reltol 1e-4, falling with the step: a
    numerical error, not a physical current. (With the first cut's 30 kohm the same error settled as
    an offset of tens of mV over the filter's 0.84 us, which may be part of the first cut's
    0.41%.) Fix in the bench: `startup` runs at reltol 1e-4: settle_err 0.024% at slow_cold, 0.021%
    at fast_hot (0.016 and 0.020% on the final cells of this step). Cost: about 1270 and 1040 s a corner against 700. The phase-noise chain settles at the
    default reltol and read 0.017 and 0.026% at typ; the tune benches' 28 to 45 ns runs see under 1.3
    mV of this drift on NG (about 0.02% of frequency).
53. **The differential fine units forward-biased their switch junctions when on.** signoff sim stress,
    slow_cold, 1.26 V: lv_jfwd 0.384 V at lo 00 (0.375 at fast_cold), on the fine switches (row
    0.3 V; first cut 0.219). Cause: an on unit's na and nb reach VSS only through the 50 kohm bias
    resistors (the ground-referred unit's switch tied its node to VSS), so they follow the gate's
    common mode through Ca and dip below 0 V. Fix: the on nodes sit at a low rail VL = VDD/6 (a third
    tap on bank_sec's divider, same 15 uA): the fine switches fall under the bank_pri switches, and
    lv_jfwd reads 0.301 V at slow_cold and 0.276 V at fast_cold. Cost: the on switches see VGS 5/6
    VDD (Ron about 1.4 x). Still open: the 0.301 V is bank_pri's on switches at lo 00, slow_cold,
    1 mV over the row; it was 0.219 V in the first cut: the CM root at lo 00 now sits at 0.90 of 2 f0
    at slow_cold (was about 0.7), so the drains carry more second harmonic and the on units' x and y
    nodes, held at 0 V through 50 kohm, follow it below 0 V (PR2). Next: the same low rail for
    bank_pri's on nodes, weighed against its Q (46 typ, 34 slow_hot at VGS = VDD).
54. **What the changes of this step cost, in sum.** Area: the tail's MIM from 20 pF to 65 pF (13,225
    to 43,200 um2), MCC 270 um2 of gate, VB's top resistor 8 um wide. Current: none added (power 25.2
    mW at typ against 25.1). Bias start-up: NG's pole near 2 kHz, about 0.4 ms to settle at power-on.
    Stress at 1.26 V: VB from 0.991 to 0.998 VDD; gm VDG 3.116 V and VGS 2.943 V at slow_cold (first
    cut 3.11 and 2.92). Range: hi 00 3.544 GHz at typ (3.555), lo FF 3.926 GHz at slow_cold 1.26 V.
    Benches: startup about 1.5 to 1.8 times longer at reltol 1e-4.
## The core in the benches (issue 2)

55. **The extracted core simulated four to five times slower than the schematic** (power bench, typ:
    7 minutes of CPU against 86 s). Causes: every finger, unit and dummy an instance of its own (718
    devices: the tail device's 110 fingers, the gm pair's 40, the bank switches' fingers), and 1286
    coupling capacitances, which made the default sparse solver's factoring fill in (40 s of a 60 s run
    of 12 ns). Fix: `layout/pex_merge.tcl` merges identical parallel devices into m (718 to 125, the
    same circuit: 23.33 mW against 23.30 unmerged), splits couplings under 1 fF to ground (1143 of
    them; each net keeps its capacitance), and the benches use KLU: 16 s for those 12 ns (schematic
    13.5 s).
56. **ngspice crashed on a snapshot reload under KLU** (segmentation fault at the first `resume` after
    `snload`; the same deck with the sparse solver runs). Fix: the phase-noise chain keeps the sparse
    solver, which the coupling split above made fast enough.
57. **The chain's held operating point read the gm devices 15% off with the routes in the netlist**
    (pn_hi_ff, typ, extracted). Cause: the noise step held DA, DB, GA, GB and fed every other node in DC,
    the core's pins behind the routes included, so two DC sources faced each other across each route's
    few tens of pH. Fix: charges are injected and held on the core's side of the routes (DAC DBC GAC
    GBC, T); the tank's side is left free.
58. **The chain's restart check read 1.00 period at typ and fast_hot on the extracted core** (CI run of
    b1a4fd2). Cause: it paired the restored run's crossings with the unperturbed run's by their count
    after the snapshot, which sits within a step of a crossing that either run may place on the other
    side. Fix (measured, not in this landing; see its commit): pair each crossing with the nearest one:
    3.6e-7 of a period on pn_hi_00 at typ.
59. **The chain stopped on a singular matrix at slow_cold and fast_cold** (same run) in the plain .temp
    circuit's operating point: the first attempt stalls on the nodes between the tail's ten rhigh
    segments, and gmin stepping then converges, as the tune benches (which run on) show. Fix (measured,
    not in this landing): a singular matrix that gmin or source stepping then passes is not a failure.
60. **The held operating point departs 3.1 to 3.9% at hi 00** (pn_hi_00 at typ with the fixes of 58 and
    59, and at slow_hot in the CI run), at a fine unit's switch that is on at hi 00 (37.9 uA in the
    transient, 9.5 uA held): its channel carries the displacement current of the unit's capacitors
    through a few mV of VDS, which an operating point reproduces only as well as the fed node voltages.
    Open: the estimates (-124.45 at typ, -124.53 at slow_hot) are printed but not valid by the chain's
    own check.

## Loop gain (issue 2, DR1, DR6)

61. **The loop-gain figures were read at the wrong frequency, from a sign error in the bench.**
    loopgain_en read 2.11 / 1.95 at slow_cold (and 3.76 / 3.78 before the low rail and the routes),
    always at a zero-phase point near 5 GHz, well above f0: near f0 the combined loop gain's phase
    stayed between +18 and +120 degrees and never crossed zero. Cause: bench::loopgain took the
    current that the tank returns through the probe with the wrong sign (iy = -i(probe)), so
    Middlebrook's combination mixed the voltage and current loop gains wrongly; the voltage loop gain
    alone crossed zero at 3.75 GHz (lo 00, typ) as a resonant loop should. Fix: iy = i(probe), the
    current from the secondary through the probe into the gate, and ix = injected + iy; a tcltest
    (tests/loopgain.test) runs a known loop (input admittance, Thevenin return with a cross-coupled
    term) through ngspice and the same proc, DM and CM within 1e-6, and fails on the old sign.
    With the sign right, the CM loop gain at fast_cold showed a second kind of zero-phase point,
    near 5.9 GHz with |A| 15 to 21, where the phase rises through zero: the gate's input admittance
    against the secondary's source impedance (the probe node's own series resonance), not a mode of
    the loop. The CM impedance at the drains there peaks with a Q of 2.9 (AC at the EN operating
    point, fast_cold, codes 00, 88, FF), and a CM current kick at the EN operating point (scratch
    transient, 3 ns) rings only at about 16 GHz, the upper CM mode, decaying 4.5% each 0.29 ns at
    fast_cold (a Q of about 300) and by a factor 1.6 at typ. bench::zero_phase now takes only points
    where the phase falls through zero, as at a loop's resonance.
    Corrected, AC at the EN operating point (scratch decks of the bench's loop-gain part, this
    commit's cells), least of 00, 88, FF, lo / hi: DM 3.48 / 4.01 at typ, 3.61 / 4.14 at slow_cold,
    2.81 / 3.17 at fast_hot, 6.71 / 7.44 at fast_cold, and 1.86 / 2.19 at slow_hot, the least (the
    plan budgets slow_cold; the oscillator starts at slow_hot in every phase-noise chain), each at a
    zero-phase point next to f0 (3.31 GHz at lo 00, typ, where the transient runs at 3.26 GHz). CM, at
    the upper CM mode near 16 GHz: 0.80 at typ, 0.87 at slow_cold, 0.99 at fast_cold (lo 00), under
    1 with little margin there (the kick above). Every loop-gain figure before this entry (README,
    review, pending, entries above) was read with the wrong sign.
62. **The chain did not settle at fast_cold** (settle_err_pct 0.16 at hi 00, 0.18 at hi FF, against
    0.1; CI run of b5afd53). Cause: entry 52's numerical drift of the tail's filtered gate at the
    default reltol, largest at fast_cold's swing; the chain's coarse settling stage ran at 1e-3.
    Fix: that stage runs at reltol 1e-4 (isf.tcl): hi 00 at fast_cold settles to 0.0087% (windows
    200 ns apart), held op 1.21%, pn_1m_dbc -120.27, a valid estimate (`tclsh scripts/pn_chain.tcl
    --range hi --code 0x00 --corner fast_cold`, 2026-12-21). Cost: the settling takes 630
    core-seconds instead of about 250; the chain 1385 core-seconds.


## The drawn core, third pass (PR5, the drain's CM budget, the extraction's cost)

63. **The merged extraction still cost about twice the schematic** (the CI run of b1a4fd2: a chain
    2119 to 2283 core-seconds against about 1000; power bench at typ, ngspice alone, 2026-12-21: 97.0 s
    against 61.3 s). Causes, measured one at a time: 124 floating pieces of metal, each a net of its
    own and a node of the matrix (tied to ground through 1e15 ohm); each coupling under
    1 fF written as two capacitors (3067 lines for 1752 extracted); and couplings between nets that
    carry no signal (bias, drive and control nets) and to stiff nets (NG behind 65 pF, NB, the digital
    pins), which the schematic lacks and which fill the matrix: taking out every coupling between
    signal nets cut the run to 62.9 s but moved the carrier by 1.1% (not the same circuit). Fix
    (`layout/pex_merge.tcl`): one capacitor a pair of nets, floating nets taken out by the exact
    star-mesh transform, shorted dummies dropped, and couplings between static nets or to a stiff one
    split to ground (each net keeps its capacitance): 1752 capacitors to 259, 759 devices to 130;
    80.7 s with the first two steps (figures unchanged to the last digit), 57.9 s with all (p_mw
    23.6004 against 23.6028 mW, carrier 3.92356 against 3.92350 GHz); the chain pn_hi_ff at typ on it,
    1013.8 core-seconds against the schematic's 681.0 run after it (1.49 times, about 1.35 a simulated
    period: the extracted tank runs 9% lower); the power bench in three pairs run one after the other,
    1.22 to 1.29 times the schematic's, 1.18 with the sparse solver (README, Extraction): the aim of
    about 1.2 is met on the power bench, not on the chain. What remains is the devices' own: the
    extraction takes 58011 Newton iterations against the schematic's 51260 (877 rejected time points
    against 20), about as many with its wiring capacitance left out, and with the tail's RF drawn as
    one device. The extracted devices carry pre_layout = 0 (the
    kit's model then leaves the gate's fringe to the extraction): a diagnostic copy with pre_layout = 1
    took 53861 iterations and 316 rejected points (and read 3.76 GHz, the fringe counted twice), so most
    of the extra steps are the model's pre_layout = 0 branch, which the extraction needs.
64. **Splitting the couplings of EN's buffers moved the power bench's p_mw by 0.35%** (23.68 against
    23.60 mW, carrier unchanged). Cause: a first rule took EN's buffers (ENB1 to ENB3) for static
    nets, but they switch at 1 ns, and their couplings reach NB (2 pF behind 10 kohm, 20 ns) and IBIAS,
    whose kick can outlast the settling into the 40 to 60 ns window (the mechanism read from the
    netlist, not isolated by a run); the frequency and swing agreed within 0.01% and hid it. Fix: EN
    and its buffers' couplings are never split, which brought p_mw back to -0.010%.
65. **Route budget missed a third time (PR5): no floorplan of these units meets 10 pH as the routes
    are counted.** DA / DB 29.0 / 25.7 pH and 0.040 / 0.035 ohm, GA / GB 21.0 / 14.5 pH and 0.086 /
    0.068 ohm, as before. Cause: the accounting (straight conductors, partial self-inductance, the
    whole current to the farthest unit) gives at least about 10 pH for the 22 drain plates alone in
    any arrangement, with one conductor as wide as the whole array from its centre to the farthest
    plate (10.1 pH in 4 rows of 6), before the bars and the gm pair's drains. Fix (not made, the
    next pass; README, Layout): DA and DB as parallel strips, a TopMetal2 sheet over a TopMetal1
    sheet over the same units, whose loop gives about 2 to 4 pH a side (mu0 h l / w); the same for GA
    and GB; each bank switch beside its capacitors. A trial within the present floorplan, gate straps
    14 um wide (8) and the gate rows' straps 10 um (6): GA / GB 17.8 / 13.7 pH and 0.065 / 0.056 ohm,
    DA / DB 30.5 / 27.1 pH (the gm row taller); not kept.
66. **The extracted tank sits lowest where the units are off: -6.0% at lo FF and -8.1% at hi FF,
    against -0.5% and -2.0% at 00** (DM impedance peak at the EN operating point, current into DA,
    typ, extracted against schematic). Cause, in part: couplings across the bank switches add to an off
    unit's capacitance: xa to xb 25 to 28 fF a drain unit, 19.8 fF of it the switch's own drain and
    source strips (2.47 fF between neighbouring strips, Magic's extraction of one switch), against
    about 20 fF modelled between x and y (from bank_pri's Coff of 31.5 fF a side and its 165 fF
    capacitors), so an off drain unit's capacitance a side goes from about 32 to about 58 fF (computed); na to nb 42 to 92 fF a fine bit (neighbouring spines and tracks) against 8 fF of
    Cs a unit. With those couplings split to ground in a diagnostic copy of the netlist the shift reads
    -4.41% at lo FF and -5.84% at hi FF (-1.54% at hi 00); the rest holds the inner nodes' capacitance
    to ground (xa, xb 292 fF), which an off unit puts in series with its capacitor on each side (not
    isolated by a run). Not fixed here (the cells are not this pass's, and the re-centring comes
    after it): the banks' off capacitance needs the strips' coupling in its sizing, and the floorplan
    of entry 65 keeps the inner nodes inside each unit.

## Bank switches' junctions (issue 2, DR4, PR2)

67. **bank_pri's on switches forward-biased their junctions by 0.348 V** (signoff sim stress, slow_cold,
    1.26 V; 0.334 V at fast_cold; row lv_jfwd 0.3 V). Cause: as the fine units of entry 53, an on unit's
    x and y reach VSS only through the 50 kohm bias resistors, so they follow the drains' common mode
    (the second harmonic, with the CM root near 2 f0 at lo 00) through the 165 fF MIMs and dip below
    0 V. Fix: the on nodes sit at a low rail VL = VDD/10, a third tap on bank_pri's own VM divider (40k
    / 32k / 8k, the same 15 uA; 0.5 pF MIM on VL; the drivers' NMOS sources on VL). Why VDD/10: the
    switch's VGS falls to VDD - VL, and the on unit's Q with it (design run: AC at 4 GHz, DM, per side,
    the unit alone, and the bank at hi 00 with XCFIX, at slow_hot): VL 0: unit 33.6, bank 38.9; VDD/12:
    28.4, 33.1; VDD/10: 27.3, 31.9; VDD/8: 25.6, 30.0; VDD/6: 22.8, 26.8. VDD/10 keeps the plan's bank Q
    >= 30 at hi 00 with 1.9 in hand (the unit: typ 46.3 to 38.7, slow_cold 41.4 to 31.9, fast_cold 60.5
    to 51.9). A shared rail with bank_sec (VDD/6 there) would cost bank_pri's Q 26.8 and a port on both
    banks and the core: not taken. Result (sim stress, slow_cold and fast_cold, 1.26 V): the on switches
    0.226 V at slow_cold and 0.214 V at fast_cold (lo 00); lv_jfwd 0.2827 V at slow_cold, now set by
    bank_pri's off units at lo FF (x from -0.283 to 1.289 V about VM 0.632 V: the DM swing, VDS 1.52 V,
    plus the CM), which VL does not move, and 0.2135 V at fast_cold (the on units at lo 00). sw_pk_v and
    lv_pk_v 1.6309 V (slow_cold) and 1.6304 V (fast_cold), both an on switch's gate to bulk (the gate at
    VDD follows the CM through its 10 kohm), which VL does not move either. Cost (sim tune_lo, tune_hi
    at slow_cold, 1.14 V, against the same benches on the cells before): DM loop gain at the EN
    operating point lo 3.608 to 3.412 and hi 4.140 to 3.936 (row 3; -5.4% and -4.9%), amplitude at lo 00
    0.791 to 0.771 V; range ends within 5 MHz of the cells before (lo 00 3.1653 to 3.1686, lo FF 3.9105
    to 3.9141, hi 00 3.4037 to 3.4084, hi FF 4.2968 to 4.2969 GHz; fine cover lo 1.454 to 1.469, hi
    1.476 to 1.476); area: a 0.5 pF MIM (335 um2) and an 8k rppd. At typ (sim, 1.20 V): lo 3.264 /
    3.974, hi 3.498 / 4.328 GHz, fine cover 1.358 / 1.546, loop gain 3.385 / 3.907. At slow_cold,
    1.26 V: lo FF 3.890, hi FF 4.280 GHz (rows f_lo_top_hv, f_hi_top_hv), fine cover 1.525 / 1.469.
    Open: the off units' 17 mV to the junction limit at lo FF, slow_cold (their node centres at 0.50 V
    against VM 0.63 V). Design run (the stress bench on a copy of these cells with VM = 0.6 VDD, the
    divider 32k / 40k / 8k, slow_cold and fast_cold, 1.26 V): the off units 0.161 V (x from -0.161 to
    1.417 V), the on units 0.226 V as before, sw_pk_v 1.6317 / 1.6318 V, and lv_jfwd 0.2795 V, now
    bank_sec's off fine units at hi FF (na from -0.280 to 1.300 V about its VM 0.63 V): the same lever
    applies there. On the same copy, tune_lo and tune_hi at slow_cold, 1.14 V: lo FF 3.9176 and hi FF
    4.3029 GHz (+3.5 and +6 MHz; the off units' junctions sit 0.1 VDD further reverse-biased), fine
    cover 1.464 / 1.470, loop gain 3.412 / 3.939 as with VM = VDD/2. Not taken here: the tune benches
    did not run at typ or slow_cold 1.26 V on it. The drawn core draws the third tap, VL's MIM and the
    drivers' sources on VL as it does bank_sec's (layout/core.tcl, S(bp_vl)): DRC clean, LVS matching
    (`make layout`, `signoff run signoff/core.toml`).

## Re-centring on the extraction (issue 2, item 5)

68. **The extracted tank cannot be re-centred with the tank's Lp and the unit sizes alone.** Design
    runs: the DM impedance peak at the EN operating point, typ, at the tune benches' 11 codes (current
    into DA), on the merged extraction of this commit's layout with its MIMs resized in a copy of the
    netlist and the tank's Lp changed (scratch AC decks, 2026-12-21). The schematic spans FF/00 1.202
    (lo) and 1.225 (hi), fine cover 1.61 / 1.74 (AC; the tune benches' transient reads about 1.2 times
    lower); the extraction 1.136 / 1.149, fine cover 1.00 / 1.04 (entry 66). The rows need about 1.17 in
    these AC terms (the span between fast_hot's bottom and slow_cold's top at 1.26 V, read from the
    schematic's corner spread and its transient-to-AC offsets, +0.7% at 00 and +1.9 to +2.6% at FF).
    XCFIX taken out: spans 1.142 / 1.155. Coarse units' MIMs 12 um (10.5) and fine units' Ca 3.5 um
    (2.9): spans 1.184 / 1.200, fine cover 1.33 / 1.44, every frequency about 7% lower; Ca 3.3 um reads
    fine cover 1.08 / 1.17; coarse 11.5 um with Ca 3.5 um: 1.167 / 1.182, 1.50 / 1.60. Re-centred by Lp
    alone, the low range needs f x 1.082 to 1.095 and the high range f x 1.102 to 1.132 (about Lp x 0.83),
    which no one Lp gives, and Lp x 0.83 takes the DM loop gain at slow_cold from 3.41 to about 2.8
    (it falls about as L; entry 71 measured 2.44 at Lp x 0.65). Not taken: the
    extraction's off-unit capacitance (entry 66) is the layout's, and the floorplan that keeps the
    inner nodes inside each unit (entry 65) is the next step; the rows stay on the schematic until it
    is drawn. The fourth pass of the layout (entries 75 to 78) took half of the shift back: spans
    1.168 / 1.188, fine cover 1.56 / 1.75 (AC, typ), lo FF -3.2% and hi FF -4.3% against the
    schematic.

## Common-mode root (issue 2, DR6, FC3, PR1): three attempts

Design runs of this section: the AC part of the tune benches alone (benches/tune.inc's runs at the EN
operating point: current into DA, and Middlebrook's double injection in DM and CM) at codes 00, 88 and
FF of both ranges at every corner, a few seconds a corner; "ratio" is the lowest CM impedance peak over
twice the lowest DM peak of the same run. The tune benches divide by the transient's f0 instead, which
sits 2 to 4% above the AC peak (mode_err_pct), so their cm_peak_ratio reads that much lower. The cells
of this commit read roots of 5.68 to 5.89 GHz and ratios of 0.687 (hi FF) to 0.916 (lo 00) in these
runs; the root moves under 2% with code while 2 f0 moves 17 to 26% across a range, and 25 to 34% from lo
00 to hi FF at one corner, against the window's 1.15 / 0.85 = 1.35.

69. **At the EN operating point the node T is a resistor of about 12 ohm, so the tail's size hardly
    moves the CM root.** The gm pair passes only 4.9 to 11.5 mA at its DC gate bias, so T sits at 0.054
    V (slow_cold) to 0.140 V (fast_cold), 0.096 V at typ, and the tail device MT is in triode: its
    small-signal resistance is about V(T) / I, whatever its W and L, against 28 ohm for the two gates'
    Cgs at 7.5 GHz. T is then close to AC ground and the gate's CM capacitance is nearly Cgs. Core alone
    at 7.5 GHz, typ, EN operating point, drains held, code 0 (design run after layout/core_cm.sp): a
    gate 0.505 pF; with T held at AC ground 0.575; with the fine bank's units taken out 0.425 (the units
    carry 0.08 pF); with an ideal 13 mA source for MT and 2 ohm for the EN switch 0.285 pF (CM root 7.31
    to 7.43 GHz at typ, CM impedance peak 141 ohm against 27); that without the fine units 0.205 pF (the
    gm devices' own Cgd, Cgb and source junctions). An ideal source behind the real EN switch: 0.347 pF,
    root 6.77 to 6.85 GHz (hi, typ). A drain: 0.546 pF.
70. **First attempt: the tail's channel and the EN switch (dropped).** Each alone, roots at hi, typ
    (cells of this commit 5.77 to 5.81 GHz): MT at L 0.5 um (550 um, diode 2 / 0.5 um, MCC 135 / 0.5 um:
    the mirror ratio and the charge compensation kept) 6.00 to 6.05; at L 0.3 um (330 um) 6.07 to 6.12;
    the EN switch at 160 um 5.86 to 5.91, at 80 um 6.05 to 6.10, at 640 um 5.70 to 5.74; MT at twice the
    width (2200 um, diode 8 um) 5.65 to 5.69. Combined (MT 550 / 0.5 um, EN switch 80 um): roots 6.17 to
    6.36 GHz over the corners, ratios 0.734 (hi FF, slow_hot) to 0.976 (lo 00, slow_hot), every hi 88
    and FF and lo FF out of the window; a gate 0.430 pF; DM loop gain at lo 00, slow_cold 3.32 (3.61
    before). Cost, `make tune RANGE=hi CODE=0xFF CORNER=typ` (4 ps) on a copy with these cells: drain
    swing 0.731 V against 0.789 V (the switch's 8 ohm takes MT's headroom: T's mean 0.262 V against
    0.221 V), and MT's gate area a quarter (its 1/f noise, the largest part of MT's term, entry 48,
    scales with it). Dropped: a quarter of the way at most, at a cost in amplitude and in MT's noise.
71. **Second attempt: smaller inductors with more differential capacitance (dropped).** Lp 0.2275 nH
    (0.65 x 0.35), Ls = 4 Lp; every MIM of both banks (XCFIX included) 1.54 times the area and every
    bank switch 1.54 times the width (the same Q), and a fixed differential 0.2 pF across GA-GB (the
    paper's C3, bank_sec's placeholder line): AC f0 at typ 3.226 GHz (lo 00) and 4.209 GHz (hi FF)
    against 3.241 and 4.217. Roots 6.83 to 7.02 GHz, ratios 0.826 to 1.097: the low range within the
    window at every corner, hi FF at 0.826 to 0.831 at every corner. DM loop gain at lo 00: 2.44 at
    slow_cold (row 3), 2.42 at typ, 1.26 at slow_hot: loop gain falls with Rp, about as L, while the
    ratio rises as 1/sqrt(L) (the gate side's fixed C keeps it under that). Lp x 0.8 with the banks
    scaled (no C3): roots 6.33 to 6.40 GHz at typ, hi FF 0.703. Moving the retuning C to the gates (C3
    0.3 pF, XCFIX 24 fF) raised the loop gain under 5%. A narrower gm pair (16 or 14 fingers) raises f0
    with the root (Cgs is in the DM tank too): hi FF at 0.686 at typ, DM loop gain at lo 00 2.95 and
    2.62. Dropped: the loop gain that start-up needs (DR1) allows Lp x 0.83 at most, about +10% on the
    ratio, against the +23% that hi FF needs.
72. **Third attempt: a 2 f0 trap between T and the tail, and BAND-switched ground-referred drain units
    (in the window; not adopted: outside the specification's blocks, and it costs the lv stress rows).**
    A 2.0 nH inductor between the gm sources (T) and the tail's EN switch (1 ohm in series, 942 ohm
    across: Q 10 at 7.5 GHz) keeps the tail's resistive, triode-bound node off T at 2 f0 (entry 69): T
    keeps its own 0.50 pF (the chain's node capacitance of T with the inductors open, against 3.49 pF).
    With it alone the root sits at 7.86 to 7.97 GHz (typ, high range); a first run with the inductor's
    loss as 9.4 ohm in series read 7.71 to 8.17 GHz at every corner and lo 00 at 1.19 to 1.23. Each
    range gets its own root from a new cell of two ground-referred units a drain (165 fF MIM and a 60 um
    lv switch to VSS, on at BAND = 0, its off node at VDD/2 through 50 kohm), with bank_pri's BAND bit
    cut from 6 units to 4, so the low range keeps its DM capacitance (AC f0 at typ: lo 00 3.243 GHz, hi
    FF 4.227, against 3.241 and 4.217). AC design runs: roots 7.03 to 7.51 GHz (low range) and 7.68 to
    8.09 GHz (high), ratios 0.910 to 1.152 over every corner and code; CM loop gain 0.13 to 0.18 at
    every corner; DM loop gain at lo 00, slow_cold 3.49 (3.61 before). With 2.5 nH the roots sit 1 to 2%
    lower (ratios 0.897 to 1.139). Tune benches (`signoff sim` on a copy of the project with these
    cells): tune_hi slow_hot cm_peak_ratio 1.105 / 0.995 / 0.889 (00 / 88 / FF), cm_loopgain 0.139, f
    3.476 to 4.383 GHz, fine_cover 1.52, other_tone -61.8 dBc, mode2 2.75; tune_lo fast_cold 1.111 /
    1.016 / 0.944, cm_loopgain 0.158, f 3.342 to 3.981 GHz (3.313 to 3.967 before), fine_cover 1.40,
    other_tone -60.7 dBc; tune_hi fast_cold (2.5 nH) 1.107 / 1.011 / 0.931, cm_loopgain 0.19. tune_lo
    slow_hot 1.084 / 0.987 / 0.894, cm_loopgain 0.170, fine_cover 1.31, other_tone -60.2 dBc. Power at
    typ 24.69 mW (sim power; the README's 25.2). Start-up at slow_cold (sim startup): t90 8.95 ns (8.99
    before), settle_err 0.0005%. Phase noise, `make pn RANGE=hi CODE=0xFF CORNER=typ` on copies, same
    chain: -121.91 dBc/Hz (held op 1.88%, restart 2.0e-6 of a period: valid) against -122.39 on this
    commit's cells: the white part falls from -124.92 to -126.56 (the restored drain, FC2) and MT's
    white noise near f0 from -129.74 to -134.98 (the trap filters it at 2 f0), while a low-frequency
    excess of white sources appears at -128.72 (MT's -130.00; -144.5 before). Stress at 1.26 V (`signoff
    sim ... stress --at vdd=1.26`): gm VGD / VDG / VGS 3.070 / 3.083 / 3.144 V at slow_cold (3.035 /
    3.058 / 3.102 before), 2.860 / 2.966 / 2.939 at fast_cold: met; but the higher CM peak (61 to 76 ohm
    against 24 to 32) puts more second harmonic on the drains (PR2): bank_pri's off switches reach 1.689
    V at lo FF, slow_cold (sw_pk, row 1.65) and their junctions 0.42 V forward at lo FF and lo C3
    (lv_jfwd; 0.348 before, on switches at lo 00), and the new units' off switches 0.31 to 0.54 V
    forward in the high range (their off node at VDD/2 swings below 0 V). Not adopted: the specification
    lists six blocks with no inductor and places the CM peak by the fixed gate capacitance and the split
    of drain capacitance, so a tail inductor is the specification owner's decision; with it, the new
    cell's off nodes need another bias (or a capacitive divider as bank_sec's units), bank_pri's off and
    on nodes need their rails re-centred for the drain's second harmonic, the core needs a pin between
    the gm sources and the tail (the layout), and the inductor sits lumped outside the drawn core as the
    transformers do.
73. **The CM loop gain reads 21 at fast_cold on this commit's cells.** `signoff sim ... tune_lo --corner
    fast_cold`: cm_loopgain 21.28 (row cm_loopgain_lo, at most 1), cm_peak_ratio 0.720, loopgain_en
    6.71. The AC design runs read 12.8 to 21.3 at both ranges' codes at fast_cold, at a zero-phase
    crossing at 6.0 GHz, the CM impedance peak, where the CM loop gain's phase turns through 120 degrees
    within 4% of frequency; at the other corners the figure (0.61 to 0.87) is read near 16 GHz (at typ
    the phase passes 180 degrees at the CM peak). The CM impedance at that peak has the phase of a
    passive resonance (+15 to -12 degrees across it, 24 ohm) and the transients show no other tone
    (-58.6 dBc), so the figure describes no CM oscillation seen here; how the bench's double injection
    reads a loop whose return path resonates at the probe is open. The third attempt's cells read 0.13
    to 0.19 at every corner. (Read with the bench before entry 61's second fix: there the phase rises
    through zero, the probe node's own series resonance, which bench::zero_phase no longer takes; the
    same cells then read 0.99 at fast_cold, at the upper CM mode near 16 GHz.)

## The chain's held operating point (issue 2, DR8)

74. **hi FF at slow_cold held its operating point 2.01% off** (limit 2%; `tclsh scripts/pn_chain.tcl
    --range hi --code 0xFF --corner slow_cold`, 2026-12-21), at the buffer's input device (1.849 mA
    held against 1.809 mA in the transient). Cause: the buffer's gate net, behind its coupling MIM,
    was fed at its own transient voltage, but an operating point has no displacement current through
    the model's gate resistance, so the inner gate sat off by the drop the transient has there (the
    gm devices' GA and GB were already held at their inner gates for the same reason). Fix: every net
    inside the DUT that reaches one transistor alone, at its gate, is fed at that transistor's inner
    gate (scripts/pn_chain.tcl): held op 1.86%, pn_1m_dbc -123.84 against -123.63, a valid estimate
    (the same chain with its settling rerun).

## The drawn core, fourth pass (the banks' parasitics, PR5)

75. **The bank switches' own strips doubled the coupling across an off unit.** Magic's extraction of
    one 60 um switch alone gives 19.8 fF from drain to source with the generator's full Metal2 strips,
    and 8.7 fF with no Metal2 on them. An off unit's modelled x-to-y capacitance is about 20 fF.
    Fewer, wider fingers do not change it: 19.8, 19.9, 20.0 and 20.0 fF in 8, 4, 2 and 1 fingers,
    because the strips face each other along the whole width.
    Fix: Via1 and Metal2 on a fifth of each strip, the drains' at one end and the sources' at the
    other, each terminal's stubs leaving on its own side of the row; 9.35 fF (the secondary bank's
    8 um switch: 2.60 to 1.23 fF).
    Result: xa to xb 9.5 to 9.7 fF a unit in the core, against 24 to 28 fF.
    Contacts on 70% of the width (diffcov 70) would give 6.5 fF alone, 6.9 fF a C3 unit in the core,
    and lo FF -2.95% / hi FF -3.85% against the schematic (span 1.173 / 1.194; the same layout without
    it -3.36% / -4.46%). It was not taken, because the contacts' resistance is not in the C-only extraction.
76. **na and nb of one fine bit faced each other over about 400 um**, on neighbouring spines (sorted by
    name: n_f0a beside n_f0b) and on neighbouring tracks. Coupling 42 to 92 fF a bit, against Cs of
    8 fF a unit; fine cover 1.00 / 1.04 extracted against 1.61 / 1.74.
    Fix: in channels and among spines, a bank's a-side nodes first, other nets next, b-side nodes
    last, with 2.5 um where the two sides meet. The secondary bank's rows moved above the DA units, so
    its spines are about 100 and 170 um long.
    Result: na to nb 2.6 to 16.9 fF; fine cover 1.457 / 1.654 (lo / hi, typ, AC peaks at the EN
    operating point; README, Extraction).
    The rows of switches, resistors, Cs and gate units then took the bits smallest first, which cut
    the inner nodes' tracks by 15% (primary) and 9% (secondary). That gave fine cover 1.530 / 1.736,
    with the other peaks within 0.08%. The inner nodes' tracks and spines at 0.24 um (0.38 before)
    raised every peak by 0.05 to 0.13%: lo / hi FF -3.24% / -4.33%, fine cover 1.555 / 1.751.
    A trial with 0.9 um more between nodes of one side lowered every peak by 0.05 to 0.3% (more
    capacitance to VSS, channels taller, core 14 um wider and 45 um taller), so it was not kept; its
    fine cover rose to 1.50 / 1.78 only because its coarse steps grew.
77. **Compact drain units (groups plan) did not move the tank.** Each unit is a column of its DA
    capacitor, switch and DB capacitor, in three groups of seven above the gm row. It shortens the
    units' inner nodes (C0's xa 54 fF in all, against 75), but with the same routes the tank agrees
    with the mirror's within 0.11% at every code.
    Cause: the bit nets still join all their units and their resistors through tracks and spines.
    What is left of the shift is all on the inner nodes: a diagnostic copy with every capacitance on
    xa, xb, na and nb taken out reads +0.32% at lo 00 and +0.12% at lo FF against the schematic. With
    only the couplings between a unit's two nodes taken out it reads -1.74% / -2.09% at lo / hi FF
    (against -3.24% / -4.33%).
    The groups plan's routes as drawn count 65.8 / 56.5 pH and 0.134 / 0.207 ohm (the DA and DB bars
    side by side, each crossing the other's straps), and DA to DB gains 37 fF.
    Fix not made: the mirror stays drawn; the groups plan is in the script (`S(plan)`), DRC clean and
    LVS matching.
78. **The stacked parallel-strip drain routes (entry 65) cannot be counted under 10 pH with these
    units** (computed, not drawn).
    Cause: DB's TopMetal1 sheet is choked in every DA row, because each DA plate needs its own
    TopMetal1 island (its top plate reaches TopMetal1 by TopVia1) with 1.64 um round it. That leaves
    six lanes of about 2.6 um (15 um of 117).
    Counting: loop L = mu0 h sum(l / w), h 5.3 um. Crossing one DA row costs 8.7 pH of loop, and the
    run along a group to its farthest column about 13 pH, so 3 groups of 7 come to about 12 pH a side;
    5 groups of 5 are no better.
    The overlap of the two sheets is also a DA-to-DB capacitor: 13.0 aF/um2 (TopMetal2 over TopMetal1,
    the kit's extraction rules, typical), about 0.17 pF over 100 by 130 um, as large as XCFIX.
    Open: a unit arrangement whose DA islands leave DB's sheet wide lanes along the current's path,
    and XCFIX reduced by the overlap (a cell change).

## Control logic (issue 3, item 2: rtl/dco_ctrl.sv, its bench and flow)

79. **Enables decoded from a two-bit state could glitch.** The first sequencer kept its state in two
    bits (off, start, run, stop as 0 to 3) and decoded en_core as "not off" and en_lo as "run"
    through gates. From start (01) to run (10) both bits change, and a gate's output can pass through
    off (00) for an instant: a pulse on the tail's EN. Found on reading the RTL, before
    any run. Fix: the enables are bits of the state register themselves (off 000, start 001, run 011,
    stop 101), so each pin is a register's output; the flow's netlist is checked for it
    (`pin_cone_logic` 0: one register and no gate of two inputs in each DCO pin's fan-in).
80. **A refused BAND stopped the Verilator run.** The logic reports a refused BAND with `$error`;
    Verilator's default error limit of 1 turns the first into `$stop`, so the bench ended at its
    first refusal with no count printed (Icarus prints and goes on). Fix: the bench's binary runs with
    `+verilator+error+limit+1000`, and `scripts/ctrl_sim.tcl` counts the messages (three expected);
    the message sits in a simulation-only block apart from the registers.
81. **The bench expected the last word written, not the next one, after back-to-back writes.** With
    two writes on successive edges the pins take the first word one edge before the second: the check
    "each change goes to the word written" failed on a correct design. Fix: the bench keeps the words
    written in order and checks each change of the pins against the oldest one not yet seen.
82. **The pins of the bits that reset to 1 sit behind an inverter.** The mid code 0x88 resets C3 and
    F3 to 1; synthesis maps them as reset flops with an inverter on each side, so code[7] and code[3]
    reach their pins one inverter later than the others: after routing the eight code pins change
    within 173 ps of each other at the slow corner (70.5 ps fast), against a bank unit's settling of
    tens of ns. Kept: an inverter passes one edge as one edge (no glitch); the flow prints the window
    as `code_skew_ps`.

## The real-number model (issue 3, item 1)

83. **One large-signal factor does not carry the transistors' carrier to every code within 0.5%.**
    The carrier of a transient stands above the AC root of the coupled equation by a ratio that
    grows with code (typ, scripts/model_fit.tcl's AC fit and 28 ns transients at 2 ps, 2026-12-21):
    lo 00 1.0069, lo 44 1.0135, lo 88 1.0174, lo FF 1.0197; hi 00 1.0161, hi 44 1.0187, hi 88 1.0196,
    hi FF 1.0276. Each form below was fitted at 0x44 only and read at 00, 88, FF of both ranges (worst):
    a factor on f (hi 0x44) 1.17% (lo 00 +1.17, hi FF -0.87); on the drain's fixed C 0.90%; on the
    gate's fixed C 0.70%; on both 0.76%; on the gate's fixed C with each range's 0x44 0.51% (lo 00
    +0.51, lo 88 -0.21, the high range within 0.18%).
    Cause (a reading, not isolated by a run): the ratio follows the CM root's nearness to 2 f0. The
    tune benches at typ (the final sims) read cm_peak_ratio 0.883, 0.800, 0.730 at lo 00, 88, FF and
    0.825, 0.746, 0.671 at hi; lo 00, the nearest, has the least ratio. The second harmonic's current
    in the CM impedance pulls the carrier (the class-F2 restore), and the DM equation does not hold
    that term.
    Fix: the factor scales the gate side's fixed C (the gm pair's gates, whose capacitance over the
    large swing is less than at the EN op), with each range's 0x44 (KLS_LO, KLS_HI). Open: lo 00 at
    +0.51% at typ (row model_freq, 0.5%).
    At fast_cold (the bench 'model', `signoff sim ... model --corner fast_cold`) the ratio spreads
    further: lo 00 1.0090, lo 88 1.0223, lo FF 1.0298, hi 00 1.0201, hi 88 1.0286, hi FF 1.0476, with the
    jump at hi FF, the largest swing, where the drain clips (architecture, "Swing and stress budgets").
    The same forms, fitted at 0x44, read (worst): a factor on the drain's fixed C 1.84%, on the gate's
    1.24% (with each range's 0x44: lo 00 +0.61, lo FF -0.66, hi FF -1.24), on both 1.43%. The shift
    there depends on the swing as well as on the CM root, so no one factor of this equation meets 0.5%
    at fast_cold. A CM term (the CM root from the same AC runs) or the amplitude would each need a
    second fitted factor, which the plan does not allow; open (pending, model_freq). The bench's
    transient window is not the cause: hi FF at fast_cold, one 45 ns run at 2 ps, reads 4.311840 GHz
    over 18 to 28 ns (the bench's window) and 4.311823 GHz over 25 to 45 ns (the tune benches').
84. **A code written while running takes hundreds of ns to settle, not tens** (design failures, entry 9,
    read "some tens of ns"). One transient at typ, hi 0x00 to 0xFF written at 20 ns, 4 ps, 520 ns,
    against a fresh start at hi 0xFF on the same step (4.311236 GHz): +1.24% 20 ns after the write,
    +0.93% 80 ns after, within 0.5% from 161 ns, through the fresh start's value near 260 ns, -0.23%
    360 ns after, -0.18% 460 ns after. The reverse step (hi 0xFF to 0x00, 2 ps, 120 ns) reads +7.4% 6 ns after
    the write, +0.47% at 61 ns. Cause: the switch nodes' return through 50 kohm (entry 9) is the fast
    part; the slow tail and its undershoot come from nodes with longer time constants, not isolated
    here. Fix in the model: a code takes effect 160 ns after it is written (the 0.5% point of the
    slower direction). Open: the tail beyond 0.5%, for the loop around the DCO.
85. **The model's first carrier loop ran 1e5 cycles in minutes under Verilator** (jitter_tb: 2,000
    cycles 0.12 s, 5,000 in 2.1 s, 10,000 in 12.3 s; Icarus 1e5 cycles in about 10 s). Cause: each half
    period was a `fork` of the delay and the stop events with `join_any` and `disable fork`; in
    Verilator 5.046 the waiting branch was not ended, so each cycle left a process behind. Fix: no fork:
    the edges are plain delays to absolute times, and a stop (en falling, rst_phase rising) takes clk
    low at once and bumps a counter that ends the running cycle; the settling queue has its own
    process. 1e5 cycles: 0.17 s in Verilator. Also met: Icarus 13 rejects unpacked array parameters
    (the params file names each bit's C), and Verilator is two-state, so an x or z CODE cannot arise
    there (tests/model/badinput_tb.sv skips those cases under Verilator).

## Re-centring on the fourth layout (issue 2, item 5)

86. **On the fourth layout the extracted tank still sat below the rows at the top codes.** Design
    runs (scratch AC and transient decks, 2026-12-21, the merged extraction of the fourth layout):
    AC DM peaks at the EN operating point, typ, lo 3.228 / 3.771 and hi 3.395 / 4.034 GHz (00 / FF)
    against the schematic's 3.243 / 3.898 and 3.443 / 4.217. Read through the schematic's corner spread
    and transient-to-AC offsets (entry 68), the rows want at typ in these AC terms lo 00 <= 3.349,
    lo FF >= 3.858, hi FF >= 4.139 GHz: the top codes were 2.3 and 2.6% short. Trials on the extracted
    netlist: XCFIX 7.5 um (half its area) lo FF 3.829, hi FF 4.102; Lp x 0.94 lo 3.327 / 3.890, hi FF
    4.162 (the loop gain falls with L); XCFIX out lo 3.308 / 3.891, hi 3.486 / 4.172, spans 1.176 /
    1.197. Fix: XCFIX left out of bank_pri and of the layout (the plan names it the reserve for
    re-centring). Drawn and extracted again: AC lo 3.311 / 3.896, hi 3.490 / 4.179, fine cover 1.63 /
    1.82; transient at 2 ps (45 ns, 25 to 45 ns kept): lo 00 3.473 and hi 00 3.644 GHz at fast_hot,
    lo FF 3.886 and hi FF 4.225 GHz at slow_cold and 1.26 V, inside the rows by 0.8, 4.1, 0.9 and
    0.6%. Cost: none in loop gain (less C at the same L); the top of the high range keeps 0.6%.
87. **On the extraction the upper CM mode's loop gain exceeded 1.** tune_hi at slow_cold on the
    merged extraction (`signoff sim signoff/bhandclip.toml tune_hi --corner slow_cold`, 2026-12-21)
    read cm_loopgain 1.12 at 14.5 GHz (the schematic 0.84 at 16 GHz; scratch AC loop-gain decks:
    1.07 to 1.13 at codes 00, 88, FF, with or without XCFIX). Cause: the bank units' inner nodes add
    about 0.15 pF of CM capacitance a drain (core row cm_drain), which alone took the schematic to
    0.94 at 14.5 GHz (0.15 pF added at each drain), and the drawn devices' junctions and couplings
    the rest. Fix: a CM-only loss. The two secondaries' cold ends are one node (VB), where their DM
    currents cancel, and it carries no DC current; about 20 ohm of rsil between it and gbias's
    decoupling damps the gate side's CM alone: CM loop gain 0.58 (5 ohm), 0.28 (20 ohm), 0.18 (50 ohm)
    at slow_cold, and with 20 ohm 0.20 to 0.45 at every corner (fast_cold the largest), the DM loop
    gain unchanged (slow_cold lo 3.62, hi 4.15; scratch AC, both ranges, codes 00, 88, FF). Cost: the
    resistor's thermal noise (0.57 nV/rtHz) in VB's pushing, against the top resistor's 0.64.
88. **On the drawn core the buffer's input pair saw 1.686 V gate to bulk.** The stress bench at
    slow_cold, 1.26 V (`signoff sim signoff/bhandclip.toml stress --corner slow_cold`, 2026-12-21, the
    merged extraction with XCFIX out) read lv_pk 1.686 V at hi FF, on the buffer's XM1 and XM2, against
    the process's 1.65 V: the drains swing more there than on the schematic (XCFIX out, the drawn
    devices), and Cc of 28 fF passed 0.4 of it to the gates above VGB. Trials (scratch transients, hi
    FF, slow_cold, 1.26 V): VGB 60 mV lower (XRUP 2.3 to 3.5 kohm) 1.625 V; Cc 20 fF 1.582 V, and 1.488
    at fast_cold, 1.485 at slow_hot and 1.286 at fast_hot (1.26 V, 1.14 V at fast_hot), the clock at
    slow_hot 0.72 V pp at hi 00 and hi FF (0.76 to 0.79 with 28 fF), the divider dividing. Fix: Cc 20 fF
    (3.6 um square). The gm devices' peaks at hi FF, slow_cold, 1.26 V stay close to their limit: VGS
    3.289, VGD 3.271 V (the schematic 3.101, 3.034); the CM damping of entry 87 took 0.08 V off them.

## The chain on the extraction (issue 2, item 1)

89. **The held-op check failed the chain at hi 00, fast_hot, on an on fine switch.** The clean-clone
    `.ci/run` of 78f8d60 (rows on the extraction) stopped pn_hi_00 at fast_hot: "not a valid
    estimate: held op departs from the transient by 3.9252% (> 2%)", at the fine bit F2's switch
    (2.90 uA in the held op against 34.3 uA in the transient, at a scale of 0.80 mA, the current's
    amplitude over the cycle) and F3's (3.76%); every other chain of that run held within 1.9%. At
    hi 00 every fine unit is on, and an on switch carries its unit's capacitor current at a VDS of
    millivolts between two nodes (na, nb) that are fed at the transient's voltages and swing hundreds
    of millivolts: its held current follows the interpolation of those two voltages at the phase time,
    not the operating point. Its noise is set by its gate and node voltages, which are fed exactly.
    Fix: the check leaves out the bank switches (peaks::is_bank_switch), as it leaves out their
    drivers; it still covers the gm pair, the tail, the buffer and the divider.
90. **The bench 'model' stopped at four corners on the extraction.** The clean-clone `.ci/run` of
    78f8d60: "ngspice failed in ac.sp: Warning: singular matrix: check node
    n.xdut.xcore.xm59.nr1#i1" at fast_cold (the tail's rhigh), xm108's at slow_cold and fast_hot, and a
    gm-side node at slow_hot; typ ran. In each log "Dynamic gmin stepping completed" follows, and the
    analysis goes on. Cause: the fit's own log check took any line naming a singular matrix as a
    failure, where spice::run (design failures 59) fails only one that no completed stepping follows;
    ngspice also runs a line's end into the next message ("Reference value : 2.8e9Warning: singular
    matrix"), so a same-line test could not see it. Fix: the fit checks its logs as spice::run does.
    The four logs of that run pass the mended check.
91. **The logic's flow stopped under `make test`.** The clean-clone `.ci/run` of 88b8965 (and CI after
    the stop, on the same commit) ended SIGNOFF FAIL on the four rows of the bench ctrl_flow: "No rule
    to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc". Cause: `make test` became
    `make -j2` (the tcltests beside the sign-off), and the parent's job server reached the flow's
    make through MAKEFLAGS, so ORFS ran its steps in parallel, which its Makefile does not support;
    the flow had passed when run alone. Fix: scripts/ctrl_flow.tcl clears MAKEFLAGS, MFLAGS,
    MAKELEVEL and MAKEOVERRIDES before it calls the flow, which then runs as its own make.

## The drain split (issue 4 of the plan, RV7)

Design runs of this section (2026-12-22, the schematic cells, not the extraction): the AC part of the
tune benches (current into DA, Middlebrook's double injection in DM and CM at the EN operating point) at
codes 00, 88 and FF, and a transient of each code from the EN-low operating point at 4 ps (32 ns, 20 to
32 ns kept; the benches' 2 ps reads about 0.2% higher), one ngspice thread a run, scratch decks that
include cells/*.sp with the corner's kit sections as scripts/dco.tcl writes them. "rAC" is the lowest CM
impedance peak over twice the AC DM peak; "rb" the same root over twice the transient's carrier, as the
tune benches judge it (cm_peak_lo/hi, 0.85 to 1.15; aimed at 0.8755 to 1.1155, 3% inside).

92. **The first trial's sizes on the schematic: the CM ratio spread over 1.43 and lo 00 missed the
    loop gain.** Commit c9716fb's bank_pri with the tank's Lp at 0.3028 nH and the CM damping at 60
    ohm: rAC 0.785 (lo FF, slow_cold) to 1.177 (hi 00, fast_cold); DM loop gain at lo 00, slow_cold,
    2.71 (row 3). The ratio moves 17 to 21% across a range with f0 (the root moves under 2% with code)
    and 9 to 10% across the corners at one code: the root follows the MIM corner (+-5%) and, at
    fast_cold, the gm pair's CM loop (next entries), while f0 carries the gm devices' Cgs, which moves
    the other way. Fix: entries 93 to 97.
93. **A 60 ohm rsil damping left the EN-low operating point unsolved at slow_cold, and KLU found a
    wrong EN operating point with a wider gm pair.** With rsil 2 x 15.8 um in gbias, the transient's
    operating point failed ("Transient op failed, timestep too small") at slow_cold, low range, and the
    AC runs read a shifted EN point (lo 00 f0 3.40 against 3.26 GHz). With 24 gm fingers and KLU, the EN
    operating point at slow_cold ended after failed gmin and source stepping on T 0.341 V and NG 0.26
    V (the right point: T 0.062 V, NG 0.55 V), which the AC runs then used silently; the default sparse
    solver converges (dynamic gmin stepping) to the right one. Fix: the damping is rppd (6 x 2 um, 98
    ohm at typ); the design runs use the sparse solver and print V(T) at each EN point. The benches
    met it too: `signoff sim signoff/bhandclip.toml tune_lo --schematic --corner slow_cold` with KLU
    failed the transient's operating point at every code at 1.14 V ("Transient op failed, timestep
    too small") and then hung in the AC runs' operating point (stopped after 26 minutes; tune_hi at
    slow_cold likewise; their 1.26 V runs and the other corners converged). Fix: benches/tune.inc,
    benches/stress.sp and scripts/stress_scan.tcl take the default sparse solver. Not changed, not
    run here: the other decks and scripts that set KLU (startup, mc_startup, mc_ac, power, tune.tcl,
    ds_runs, model_fit, model_settle), of which startup and mc_startup run at slow_cold.
94. **A wider gm pair raises the ratio as well as the loop gain.** 24 fingers against 20 (scratch AC,
    slow_cold): lo 00 f0 3.340 against 3.400 GHz (the EN point's Cgs, reflected fourfold), the root
    unchanged (T is near AC ground in CM, entry 69), so rAC +2.4%; DM loop gain lo 00 3.17 against
    2.71. The hv ground switch twice as wide (240 um a unit) added 6% at lo 00 (its on resistance at VGS
    = VDD, slow_cold) and took the high range's root 1.1% lower (its off junction and overlap in series
    with the MIM). Taken: both.
95. **fast_cold put the high range's 00 ratio over the window; the gate side's CM damping moves it.**
    rb at hi 00: 1.131 to 1.168 at fast_cold against 1.07 to 1.10 at the other corners (AC root 8.2 to
    8.5 GHz against 7.4 to 8.1). At fast_cold (1.26 V, ff, -40 C) the pair's CM loop is strongest (T
    0.159 V at the EN point, DM loop gain 6 to 8) and the root sits where the gate side's CM resonance
    pulls it. Damping at VB, hi 00 fast_cold AC root: 30 ohm 9.09 GHz, 60 ohm 8.41, 100 ohm 8.23; hi
    00 slow_hot 7.54, 7.52, 7.48. Fix: about 100 ohm (rppd 6 x 2 um). Its noise at slow_hot, hi FF
    (final cells): v(VB) 1.625 nV/rtHz at 1 MHz (.noise at the EN operating point; this resistor 1.456,
    the divider's top 0.720), pushing +242 MHz/V (VB offset +-20 mV, two 45 ns transients at 4 ps):
    -131.1 dBc/Hz, -131.8 normalised to 4 GHz, within the plan's -130.
96. **The low range's span and the high range's CM ratio pull the coarse units apart (variants
    dropped).** The low range carries the BAND units and the ground units as fixed C, so its span is
    the smaller; the high range's larger span widens its ratio spread. Coarse units 9.3 um with BAND 8
    and the fixed MIM 14 um: hi rb 0.896 to 1.132, but lo 00 at fast_hot 3.524 GHz and lo FF at
    slow_cold 1.26 V 3.869 (span 1.098 against the rows' 1.10). Coarse 10.5 um, BAND 4, fixed MIM 14.3
    um, damping 80 ohm: lo FF 3.995 GHz at slow_cold 1.26 V (3.8% over its row), lo rb 0.889 to 1.120,
    but hi rb 0.899 to 1.168. Coarse 10.2 um, BAND 4, fixed MIM 14.6 um, ground unit 10 um, damping 98
    ohm: lo rb 0.885 to 1.100, hi rb 0.891 to 1.136, loop gain lo 00 slow_cold 3.26, but lo 00 at
    fast_hot 3.528 GHz (row 3.50). Taken: coarse 10.1 um and BAND 5. The tune benches on the
    schematic (`signoff sim signoff/bhandclip.toml tune_lo|tune_hi --schematic --corner C`, 2 ps, tail
    at 110 fingers except slow_cold, which ran after entry 97 with 90) read cm_peak_ratio 0.879 to
    1.091 (low range) and 0.871 (hi FF, slow_hot) to 1.113 (hi 00, fast_cold); with the tail at 90
    fingers (entry 97) hi at slow_hot reads 0.865 to 1.052 and at fast_cold 0.933 to 1.102 (less
    amplitude, a higher carrier). Inside the window, but hi FF at slow_hot 1.8% from its floor against
    the 3% aimed; lo 00 at fast_hot 3.4735 GHz, lo FF at slow_cold 1.26 V 3.964, hi 00 at fast_hot
    3.669, hi FF at slow_cold 1.26 V 4.325.
97. **The restored drain took VDG and the bank's off switches over their rows at slow_cold, 1.26 V.**
    `signoff sim signoff/bhandclip.toml stress --schematic --corner slow_cold --at vdd=1.26` with these
    cells and the tail at 110 fingers: VDG 3.515 V at hi FF (row 3.3; lo FF 3.262, lo E0 3.181, hi 80
    3.198), sw_pk and lv_pk 1.730 V (row 1.65); VGD 2.723, VGS 2.820, lv_jfwd 0.195 V; the hv ground
    switches 2.196 V across a terminal pair, VGD 1.862 V. Cause: with the CM root near 2 f0 the drain's
    second harmonic lifts its crest over VDD (TR1), and on the gm pair VDG + VGS does not depend on VB.
    Fix: the amplitude, through the tail: MT 90 fingers (MCC scaled with it to 220 um); at the EN
    operating point MT is in triode and the start-up loop gain barely moves, which the 24 gm fingers
    (entry 94) carry. Same bench, MT 90: slow_cold VDG 3.166 (hi FF), VGD 2.468, VGS 2.556, sw_pk 1.589,
    lv_jfwd 0.134, hv switches 2.077 / VGD 1.785 V; fast_cold VDG 2.879, VGD 2.236, VGS 2.315, sw_pk
    1.467, lv_jfwd 0.121, hv switches 1.949 / 1.694 V. tune_lo at slow_cold (sparse solver, MT 90):
    loopgain_en 3.057 (lo 00), lo FF 3.964 GHz at 1.26 V.

98. **The design runs of entries 94 to 97 carried a lopsided tank.** The sizing changed bank_pri's A
    sides alone: the units' DA capacitor XCA went 10.5 to 10.1 um and the fixed MIM XCGA 15.7 to 14.6 um
    while XCB and XCGB, each written "mirror of" the other, kept 10.5 and 15.7 um; every figure of
    entries 94 to 97 is of that tank (how far it moved them was not run). Found when the cells were merged with the drawing, whose table has one
    value a pair. Fix: XCB 10.1 and XCGB 14.6 um, as the comments meant; the figures on the drawn core
    come from runs after that (README, Results).
99. **The gm pair at 24 fingers failed LU.b (N+ active more than 20 um from a substrate tie).** With
    units of 12 fingers (A B B A) the middle units' active lay 20 to 21 um from the ties beside the end
    dummies (KLayout, `make drc`, at x = -7.9 and 7.3 um). Fix: a tie on the axis between the middle
    units, the middle gap widened 0.6 um (gm_ctap in layout/core.tcl's table); DRC and LVS clean.

## The core drawn once (issue 4 of the plan, RV1 to RV5)

Each checked by `make layout drc lvs` (KLayout DRC on one thread, netgen LVS through signoff/core.toml)
and, while the core was partly drawn, by LVS against a schematic of the drawn part under build/.

110. **The bank switches' sources came back unconnected (LVS: 101 lv NMOS against 19).** Cause: the
     generator reads the via coverage's anchor from the first character of its string ("+20" bottom,
     "-20" top, a bare number centred); the script computed it with `expr`, which returns +20 as the
     number 20, so the sources' Via1 sat in the middle of the strips, away from the script's Via2
     columns. Fix: the coverage passed as the strings "+20" and "-20".
111. **A bit's units did not match the schematic's one instance of m = n.** Cause: the schematic's
     units of one bit shared their inner nodes (x, y; na, nb), while the drawing keeps each unit's
     inner nodes inside its column (RV2, RV6). Fix: bank_pri and bank_sec write one instance a unit
     (the same circuit: the units are identical); the merged extraction now keeps 546 devices (130
     before), which the benches' cost will show.
112. **Every body came back on an untied substrate.** Cause: the first taps tied only dummies, through
     Metal1 islands with no path to the VSS port. Fix: the mirror's taps between its units climb to the
     VSS slab.
113. **VDD, VM and VL shorted in the primary bank's divider.** Cause: the three resistors' tops were
     level, and each one's Metal3 (then Metal2) stub to its rail crossed its neighbours' end pads. Fix:
     the tops stepped by 1.5 um and the rails' MIMs placed under the lowest resistor end.
114. **The bits' gate and bias lines merged between two rows of units.** Cause: two rows share one
     bundle of lines, and their columns stood at the same x, so one row's Metal2 stub down to its line
     overlapped the other row's stub up to another line. Fix: every second row is shifted by half a
     resistor pitch.
115. **GA and GB shorted.** Cause: GB's bar takes the gm pair's gate strap through a TopMetal1 pad,
     which lay under the secondary bank's lowest GA strap. Fix: the secondary bank starts above the
     gate straps' stacks.
116. **RF was bypassed (LVS: rhigh 0 against 1; IBIAS and NG one net).** Cause: the via pad taking NG
     off RF's last segment overlapped the IBIAS track on Metal3. Fix: the pad moved under the track.
117. **NB shorted to CN's bottom plate.** Cause: NB's stack up to CN's TopMetal1 stood inside the
     plates' Metal5. Fix: the stack beside the plates; the plates' Metal5 taken to the VSS slab.
118. **TopVia1 enclosure (TV1.d) at the slabs' ends.** Cause: Magic places TopVia1 cuts on a grid, so
     a cut can sit 0.2 um off its strip's centre. Fix: slabs 1.0 um beyond the outer strips.
119. **What the drawing does not meet yet (computed by `make layout`, not from an RC extraction).**
     DB's trunk 24.1 pH and 0.052 ohm, GA's 38.3 pH and 0.158 ohm (DA 1.0 pH, GB 5.5 pH; budget
     10 pH, 0.05 ohm): DA's and GA's bars meet a strap of their own net first, DB's and GB's after a
     row of units; a bank unit's wiring beyond its switch's contacts and Via1 (its Via2 on a fifth of
     each strip, the Via3 and Via4 arrays, the Metal5 tabs) 2.21 ohm against a primary unit's Ron of
     10.5 ohm and 16.6 against a fine unit's 80 (21%, budget 10%); the drawing script is 1,250 lines,
     not about 400. (The gm pair's gate straps, first Metal3 and Metal4 2.5 um wide, 10 mA against
     about 17 mA peak of gate current, became Metal3 to Metal5 3 um wide, 18 mA.) The core's CM
     capacitance (core_cm, typ) reads 1.716 pF a drain and 0.607 pF a gate extracted against 1.557
     and 0.505 on the schematic: the layout adds 0.159 pF (10%) and 0.102 pF (20%). Not fixed in this pass (the report of this step lists how).

Entries 120 to 124: the tank nets' wiring capacitance and the trunks, on 1f0cb8b's cells. Each figure
is `make layout` (trunks, area) or `make extracted` (signoff extract signoff/core_c.toml core) with
the capacitors of build/extracted/core.spice summed a net; each step `make drc lvs` clean. Before the
steps: DA 256.4 fF (114.3 to VSS, 38.5 to T, 30.4 to DB, 13.4 to GA), DB 289.4 (102.4 to VSS, 37.7 to
T, 15.1 to GB), GA 187.5 (105.2 to VSS, 29.5 to GB, 10.1 to T), GB 203.0 (105.8 to VSS, 9.8 to T).

120. **GA's trunk 37.5 pH and 0.155 ohm (budget 10 pH, 0.05 ohm).** Cause: the secondary bank sat
     above the gm pair's gate straps with GB's strap lowest, so GA's bar crossed a row of units (56 um)
     before its first strap. Fix: the array centred in height on the gate straps, GA's strap over its
     bottom row and GB's under it; the gate straps' order swapped (GA's upper), so each port lies
     18.2 um from its strap; bars 6 um wide (96 mA against about 23 mA): GA and GB 7.5 pH, 0.033 ohm.
     The bars moved from 16 um right of the mirror to 4 um right of the primary array (the gate
     straps' Metal3 to Metal5 run 24 um shorter: GA -5.7, GB -6.0 fF) and 5 um apart instead of 2.2
     (GA-GB 24.2 to 21.4 fF; a coupling between the sides counts twice in DM).
121. **The straps reached 3 um into their rows on TopMetal1 and TopMetal2.** Cause: the strap was
     drawn as the gap plus 3 um a side, over the resistors' ends and the lines beside the MIMs, while
     the MIMs' own TopMetal1 starts 0.6 um into the row. Fix: strap_in 1.0 um (straps 5.2 um and more
     of TopMetal1 and TopMetal2, 161 mA against about 76 mA peak): DA -18.0, DB -16.8, GA -14.9, GB
     -14.5 fF (DA-DB 30.4 to 25.5).
122. **The gm pair's drain islands faced the T slab across 1.8 um on four layers.** Fix: the drains'
     and T's via columns start 1.8 um off the fingers' middle (gm_in), 3.6 um apart: drain to T 38.5
     to 34.7 fF (DA), 37.7 to 34.2 (DB); Via2 0.16 mA a cut (8 a column, 0.4), TopVia1 0.43 mA (1.4).
123. **A TopMetal1 neck under the other net's bar broke DRC and LVS.** The DA-DB coupling (25 fF) is
     likely mostly each strap's TopMetal1 passing under the other net's TopMetal2 bar (11.8 um by 5.2
     to 9.8 um a crossing; not measured apart). A neck of 2.4 um there, made by erasing the strap's
     TopMetal1 over the bar's width plus 1 um, also erased the strap's reach over the MIMs under the
     bar: LVS lost two MIMs' top plates from DA, and DRC found TM1.a, TM1.b and MIM.e. Not kept; a
     neck has to stay inside the gap (only the line gaps, 7.8 um, leave room for TM1.b's 1.64 um notch).
124. **What the drawing does not meet yet.** DB's trunk 22.2 pH, 0.043 ohm: the primary rows
     alternate, so DB's first strap is a row (45.7 um) above the bars' foot while DA's is 4.5 um; a
     wider bar does not reach 10 pH (30 um: about 14 pH); feeding both from the array's middle or a DB
     strap under the lowest row is a floorplan change not made in this pass. After entries 120 to 122:
     DA 233.9 fF (110.4 to VSS, 34.7 to T, 25.0 to DB, 13.9 to GA), DB 268.2 (100.3 to VSS, 34.2 to T,
     19.9 to GB), GA 166.4 (102.7 to VSS, 21.4 to GB, 9.9 to T), GB 181.3 (97.4 to VSS, 10.0 to T):
     -9 to -11% a net. The rest to VSS is the straps' and bars' edges (TopMetal1 37 aF/um of edge in
     the kit's extraction rules, against 5.6 aF/um2 of area) along rows about 150 um long, and the
     gate straps; shorter rows (fewer columns, more rows, each net fed from the middle) are the next
     step. The units' inner nodes (item 3) were not shortened. Frequency (make tune's script,
     `tclsh scripts/tune.tcl --netlist extracted|schematic hi 0x00 tt`, 60 ns at 2 ps, one run each):
     schematic 3.677 GHz; extracted 3.486 (-5.2%) on 1f0cb8b's drawing, 3.504 (-4.7%) with 120 to
     122 but the bars not yet moved, 3.517 (-4.4%) with the bars moved. tune_hi was not rerun.

125. **The drawn core's merged extraction keeps every unit, and signoff refuses a fold of each bit's
    units.** Each unit's inner nodes are its own (RV2), so the parallel
    merge keeps every unit: 546 devices against 130. `make tune RANGE=hi CODE=0xFF CORNER=typ` on this
    drawing: 697 s wall (294 s user on a loaded machine). A fold of the units of one bit into one
    instance (their inner nets joined by colour refinement: 250 nets, 255 devices) read 437 s and a
    carrier 0.14% higher, but `signoff sim` then stops every run: "build/extracted/core_merged.spice is
    not an extraction of this cell: cap_cmim: 32 in the layout, 97 in the schematic (parallel ones as
    one)", since the schematic has each unit as drawn. The fold was taken back out; the cost stands
    (chain_cost in pending).

126. **Joining the bias resistors' segments in series moved the carrier 0.5%.** The drawing lays each
    long rppd as segments (350 rppd in the merged netlist against the schematic's 120); joining them
    (239 inner nets, their capacitance moved to the end that carries no RF) cut `make tune RANGE=hi
    CODE=0xFF CORNER=typ` from 452 to 280 s, and signoff accepted the netlist, but it read 4.02205 GHz
    and a drain swing of 0.8347 V against 4.04316 GHz and 0.8161 V unjoined (the tune_hi bench at typ
    in the clean-clone run of 8bb793b: 4.04318 GHz). The cause was not found in the time there was
    (the segments' heads, the capacitance's place along them, or couplings that then stay over 1 fF);
    not adopted. The cause, found later: entry 144.

## The core's resistance judged (issue 4 of the plan, RV1, RV2, RV8)

All figures below are at typ on the drawing of 290f8a3 (the old layout, whose cells, layout and
extraction agree), from the benches on the core alone under signoff/core.toml (`signoff sim
signoff/core.toml BENCH --corner typ`) unless a line says otherwise.

130. **`make extracted` would have merged an RC netlist.** `signoff extract CONFIG core` writes
    build/extracted/core.spice with the configuration's own parasitics; once signoff/core.toml
    extracts with wire resistance (parasitics = "rc": 5,297 resistors, 4,323 capacitors and 760
    devices on this drawing, against 125 floating-net resistors in the C-only netlist), that file
    would have replaced the C-only netlist that layout/pex_merge.tcl merges and the DCO's benches
    simulate. Fix: signoff/core_c.toml (kind analog, parasitics "c", no rows), which `make extracted`
    uses; its netlist equals the earlier C-only one byte for byte (cmp).
131. **The tail path carries a quarter of the schematic's current.** core_tail: 3.174 mA extracted
    against 12.689 mA on the schematic with EN high and T held at 0.207 V (tail_err_pct 74.99, row
    1%). Cause: RV1's wiring, read by a resistance solve of the RC extraction (scripts/rsolve.tcl,
    sources held, sinks grounded): T 2.41 ohm (the gm sources to ME's drains), ND 28.7 ohm (ME's
    sources to MT's drains), VSS 18.4 ohm (MT's sources to the VSS pin), about 49 ohm against the
    plan's 1 ohm. At this T an ohm in series costs 2.88% of the current (the schematic with 1 ohm
    added, ngspice at typ), so the row's 1% is about 0.35 ohm. Fix: the new drawing (the tail under
    the gm pair, wide straps with via arrays); the row stays.
132. **Every bank bit's on-state Q collapses on the RC extraction.** core_bitq: schematic 35.97 to
    35.98 (BAND, C3 to C0) and 27.74 (F3 to F0); extracted BAND -0.10, C3 -0.38, C2 0.20, C1 0.68,
    C0 1.23, F3 0.93, F2 1.72, F1 3.71, F0 3.90 (q_ratio_min -0.010, row 0.85; the two largest bits
    read negative: turning them on adds loss and takes capacitance away, their inner nodes' wiring
    standing well above the MIMs' reactance). Cause: RV2's inner-node wiring, read by the solve from
    a node's MIM terminals to its switch terminals: 58.6 to 153.8 ohm a node on BAND and C3 to C0 (C3
    124.5 and 75.4, C0 153.8 and 109.2), 65.8 to 100.7 ohm on F3 to F0, against a switch Ron of 1.3 to
    10.5 ohm. Fix: the new drawing (each unit a compact column); the row stays.
133. **The gates' CM capacitance read 24.6% under the schematic.** core_cm on the RC extraction:
    0.379 pF a gate against the schematic's 0.505 (the C-only extraction read 0.539), and the gate's
    AC conductance at 4 GHz +1.53 mS against the schematic's -0.096. Cause: 22.8 ohm from the GA pin
    to the twenty gm gates together (about 60 ohm to each alone: one contact and one via stack a
    finger) in series with the gate capacitance, so Im(Y)/w at 7.5 GHz falls. A negative "addition"
    would have met the row's lone max; signoff fails such a figure unless the bench lists it in
    as_printed, and core_cm does not, so the row catches wiring resistance that hides capacitance.
    The drains read +5.9% (0.563 pF against 0.531). Fix: the new drawing (gate straps with via
    arrays).
134. **The drains' ground capacitance has a Q of 3 at 2 f0.** core_gndq (8 GHz, gm pair off): 0.489
    pF a drain extracted against 0.497 on the schematic, Q 3.15 (BAND 0) and 3.23 (BAND 1) against
    22.3 and 22.2. Cause: this drawing has no ground capacitors yet (the drain split came after it);
    a drain's ground capacitance is the floating units' bottom-plate and switch-junction capacitance,
    reached through the same inner-node wiring as in 132. No row yet (the plan has no figure); the
    new drawing's figure is to be read against a bound proposed with it.
135. **Kilo-ohm resistors in the RC extraction are not wrong paths.** DA's 180 resistors have a
    median of 1.44 kohm and a largest of 36.7 kohm, and VSS holds resistors up to 6.7e14 ohm: these
    are the mesh terms of Magic's network reduction between the terminals of one strip, in parallel
    with low-resistance paths. The solve between terminals reads 31.9 ohm from the DA pin to each gm
    drain strip alone and 3.23 ohm to the ten together, in line with one contact and Via1 to Via4
    and TopVia1 a strip (process specification 2.14: about 9 ohm a Via1 to Via4); ND's 28.7 ohm
    against about 38 for 700 um of a 1.6 um Metal3 track alone (88 mohm/sq) with Metal4 beside part
    of it. No resistance on the paths the rows judge read clearly wrong, so no 'tool:' row stands;
    scripts/rsolve.tcl is kept for the new drawing.
136. **The bit Q bench did not reach its operating point.** core_bitq as first written, 22 copies of
    the core (11 extracted) in one deck: after ten minutes the operating point was still in gmin
    stepping. Cause: on the RC extraction ngspice's direct Newton attempt fails after its iterations
    and gmin stepping follows, and its cost grows faster than the circuit. Fix: four copies, the
    code stepped by alterparam (ten operating points: 248 s for the whole `signoff sim` at typ,
    extraction included), and `.options noopiter` in the four decks, which goes straight to gmin
    stepping: core_tail 9.6 s against 25.6 s, core_cm 110 s against 360 s, the same figures to
    eight digits.
137. **The stepped bench lost its reference.** core_bitq's first stepped run printed `RHS "(-i(vda_e)
    + i(vdb_e))/2 - yd_e" invalid` for every bit: a vector made by `let` lives in the plot of its
    analysis, and each new AC run makes a new current plot. Fix: the reference is read as ac1.yd_e,
    and the figures are gathered in the first plot (setplot ac1) before they are printed.
138. **On the new drawing the tail path still reads 2.5% low.** A scratch merge of this branch with
    the layout's drawing of c00b050 (LVS clean through signoff): core_tail at typ 12.374 mA extracted
    against 12.689 (tail_err_pct 2.49, row 1%). Cause: the resistance solve of its RC extraction
    reads T 0.351 ohm, ND 0.342 and VSS 0.268 (0.96 ohm, against 0.593 that layout/core.tcl
    prints for the same path from its own via and sheet figures), and at 2.88% an ohm the row's 1%
    leaves about 0.35 ohm: the plan's 1 ohm budget is three times looser than the row. Not fixed
    here: the drawing's straps and via arrays are the layout's.
    The same merge's other rows at typ: bit_q 0.525 (C3; 0.52 to 0.67 over the nine bits, the
    extracted Q 17.3 to 20.1 against the schematic's 27.7 to 36.0, BAND 10.0 against 15.2),
    cm_drain +13.7% (1.685 pF against 1.557), cm_gate +6.8% (0.540 against 0.505), and the ground Q
    9.67 / 18.65 at BAND 0 / 1 against 13.77 / 40.54 (ratio 0.46); core_bitq took 19.8 minutes there
    (ten operating points of a 1,013-device extraction with 6,570 resistors).

## Re-centring the tank on the drawing (issue 4 of the plan, TR5)

Design runs on scratch copies of 90d1f7c's tree (cells and layout/core.tcl's size table edited there,
`make layout` and `make extracted` in the copy, then a short bench of the tune decks' kind: 00 and FF
transients of 32 ns at 2 ps, frequency over 17 to 32 ns, and the AC figures at the EN operating point;
`signoff sim` at one corner a run). On 90d1f7c's own cells that bench reads what the CI run of 8bb793b
read (lo FF 3.7797 GHz at slow_cold, lo 00 3.4426 at fast_cold, hi FF 4.0088 at slow_cold, hi 00 3.593
at fast_cold). The limits bind at two corners: a range's top at slow_cold (1.26 V lowest), its bottom
at fast_cold. Corner-scaled, the low range needs its top over its bottom at least 3.85 / 3.50 = 1.100
from slow_cold to fast_cold and has 1.097; the high range needs 1.105 and has 1.116, 4.8% too low.

139. **Attempt 1: a larger coarse unit and a smaller Lp lose the low range's loop gain.** The coarse
    and BAND units' MIM from 10.1 to 11.95 um and their switch from 60 to 84 um (1.4 times the
    capacitance, the same Q), Lp 0.3028 to 0.2659 nH: lo FF 3.8459 GHz (slow_cold, 1.26 V), lo 00
    3.4131 (fast_cold), hi FF 4.1486 (slow_cold, 1.26 V), hi 00 3.591 (fast_cold): the spans are now
    1.127 and 1.155 against 1.100 and 1.105, and a further 1.8% up (Lp about 0.257 nH) would meet all
    four with 0.7% or more in hand. But the DM loop gain at the EN operating point fell from 3.30 to
    2.65 at lo 00, slow_cold (budget 3): Lp's 12% and the units' wiring, which did not grow with the
    switch (RV2: 21% of Ron before), took the tank's parallel resistance down. The CM root moved to
    0.891 to 1.091 of 2 f0 (window 0.85 to 1.15). Not adopted.
140. **Attempt 2: a wider gm pair buys the loop gain back at the range tops' cost.** As 139 with the
    gm pair at 28 fingers a side (24) and Lp 0.2634 nH: loop gain 3.01 at lo 00, slow_cold, but hi FF
    4.0579 GHz (slow_cold, 1.26 V), 2.2% under attempt 1: the four added fingers' gate capacitance
    reaches the drains through the 1:2 transformers at about four times its size, so the gain costs
    about 5% more tank capacitance, and the Lp that would restore the tops takes the gain back. Not
    adopted; the range-top rows stay open with the CI run's figures.
141. **Attempt 3: the span and the loop gain cannot both be had on this drawing.** Three more design
    runs (same bench): (a) coarse and BAND units at 1.2 times (MIM 11.05 um, switch 72 um), Lp 0.265
    nH, MT at 100 fingers (MCC 24): hi FF 4.2072 GHz, hi 00 3.710, lo FF 3.9315, lo 00 3.5391 (top at
    slow_cold 1.26 V, bottom at fast_cold), loop gain 2.96 at lo 00, slow_cold; (b) the same with MT
    at 90: hi FF 4.2249, loop gain 2.91, the drain swing at hi FF 6% under (a)'s, whose extra swing
    would cost VDG; (c) units at 1.3 times (11.5 um, 78 um), BAND 7 units (six a row, LVS and DRC
    clean through `signoff run signoff/core.toml --only drc,lvs`), Lp 0.265 nH: lo FF 3.7690, lo 00
    3.3986 (span 1.109 against 1.100 plus the margins), hi FF 4.1336, hi 00 3.6221, loop gain 2.64.
    Every setting that puts both range tops over their limits at slow_cold with their bottoms under
    theirs at fast_cold leaves the DM loop gain at the EN operating point between 2.5 and 2.95 at lo
    00, slow_cold, against the plan's 3 (DR1); the start-up row itself (50 ns) had 8.6 ns on the CI
    run's cells. Cause: the drawing's fixed capacitance, above all the gate nets' wiring (GA 166 fF,
    GB 181 fF, entry 124), which the 1:2 transformers bring to the drains at about four times its
    size: a smaller Lp has to pay for it, and the tank's parallel resistance falls with Lp. Next step
    (not made here): the gate nets' wiring shortened (the secondary bank's rows fed from their middle,
    entry 124), then the units and Lp of attempt (a) again. The range-top rows stay open with the CI
    run's figures.

## Latch-up ties
142. **The ground units' hv switches had N+ active more than 20 um from a substrate tie (LU.b).** Each
    pair of 24-finger switches (24.4 um each) had one tie, in the gap between them, so the outer 5 um
    of each switch lay 20 to 25.4 um from it, at both middle rows (four places, x = -149.6 to -98.8
    um). The kit's deck passes a shape that any part of it brings within 20 um of a tie, and so did
    not show it; the rule asks it of every part. Fix: a tie beyond each switch's outer end as well
    (gu in layout/core.tcl, 0.33 um outside the thick oxide); with it every N+ active outside the
    n-well lies within 20 um of a tie (KLayout's region operations on build/gds/core.gds, a one-off
    run), and `signoff run signoff/core.toml --only drc` and `--only lvs` pass. The C-only extraction
    moves by 0.3 fF on the switches' nodes and on VSSC, and by under 0.01 fF on DA and DB.

## CI time
143. **The clean-clone `.ci/run` of 7e6856f ran past CI's 7200 s.** `make test` took 13203 s on a
    clean clone here, against 5368 s for a9f0b30 (5716 s in CI) on the same drawing: the merged
    extraction has the same 546 devices and 599 capacitors, and its values moved by 0.3 fF at most.
    Cause: the machine. `make tune RANGE=hi CODE=0xFF CORNER=typ` took 592 s of user time here (an
    AMD EPYC of family 23, 8 virtual cores, one other run beside it) against 294 s in entry 125; a
    4 ns transient of the same circuit took 17.8 s alone, about 22 s each with four at once, 33.6 s
    each with eight and 66 s each with sixteen, so the eight cores give about 4.3 simulations' worth.
    On such a machine the sign-off needs about twice CI's time. Fix: not made (chain_cost, RV15).
    Two levers, measured on the 45 ns run of that circuit (hi FF, typ) outside the project: the
    fixture's kick, a trrandom source with a new value every 10 ps for the whole run, costs 36084 time
    points against 25109 when the kick ends at 8 ns (272 s against 176 s), but the carrier then read
    0.045% lower (4.041283 against 4.043116 GHz), so every frequency figure would move; and the 350
    rppd segments take about 40% of the device evaluation (an 8 ns run 46.5 s, 28.6 s with each
    segment as a plain resistor with its capacitance split to its ends, a profile and not a netlist
    to sign off).
144. **Joining the bias resistors' far segments keeps the figures but saves little, and one joined
    segment too many moves the swing 0.55%.** The drawing lays each 96 um bank bias resistor as three or four rppd
    segments (319 in 89 chains, 350 rppd in the merged netlist), and the kit's rppd is an r3_cmc
    device that puts half of its area and edge capacitance at each end: about 0.7 fF an end for a
    24 um segment, about 3 fF for one of 72 um (ngspice AC at 4 GHz on one device, typ). At the top
    codes of a range the units are off and each unit's inner node is held by its bias resistor alone,
    so the capacitance behind the first segment (12.5 kohm from the node, about 10 kohm of reactance
    at 4 GHz) is part of the off unit's loss. Scratch runs on the merged netlist of 7e6856f (hi FF
    and lo 00 at typ, 45 ns at 2 ps with the kick as a PWL over the first 8 ns, the swing the peak of
    v(DA,DB) over 35 to 45 ns, six to eight runs side by side): as drawn, hi FF 1.602144 V and
    4.041283 GHz in 227.7 s, lo 00 1.339803 V in 220.9 s; every chain joined into one device, its
    inner nets' capacitance at the static end, 1.651652 V (+3.09%) and 4.021673 GHz (-0.485%: the
    whole device's end capacitance now sits on the inner node, and the resistors' distributed loss is
    gone), 143 s, which is the 0.5% of entry 126; all but the segment at the inner node joined,
    1.593122 V (-0.56%) and 4.041600 GHz (+0.008%), 160 s, lo 00 +0.025%; all but the two segments
    at the inner node joined, 1.601803 V (-0.021%) and 4.041389 GHz (+0.0026%), 203 s (-11%), lo 00
    1.339865 V (+0.005%), 207 s (-6%). Fix: layout/pex_merge.tcl joins the segments of a chain of four
    or more from a static net beyond the two at the non-static end (50 chains, 350 rppd to 300,
    599 capacitors to 549 on this drawing); chains of three and chains between two static nets stay
    as drawn. The phase-noise chains, the longest runs, are listed first in signoff/bhandclip.toml
    (signoff starts the benches in that order). No cut in cost that keeps the figures halves the
    work: the kick ending early moves the carrier (entry 143), and the chain's settling, its
    injections and the tune decks' step follow their own accuracy rules (the chain's header, FC8).
    The clean-clone `.ci/run` of 9aa0532 (this join, the same drawing, on the machine of entry 143):
    the phase-noise chains took 3755 to 4611 core-seconds under load, pn_1m_dbc
    hi 00 typ -125.49 and fast_hot -124.68, hi FF typ -123.00 (the README's figures -125.53, -124.71,
    -123.01); tune_hi at typ hi FF 4.04323 GHz and a drain swing of 0.815865 V (4.04318 GHz and
    0.8161 V in entry 126's run), tune_lo at typ 3.35802 / 3.82587 GHz, fine cover 1.75635.
    The same rows failed as before, each in pending (the range tops 4.0088 GHz hi FF and 3.77976 lo FF
    at slow_cold, model_freq 0.7042% at slow_cold), SIGNOFF OPEN for both, exit 0; but `make test`
    took 12938 s against 13203, 2% less: under eight runs at once the segments were not what bounds
    the cost. Not fixed: the sign-off does not fit CI's 120 minutes on this machine (chain_cost).
145. **The units' bias resistors in rppd were most of the simulation's cost and a fifth of the
    arrays' width.** Each bank unit's 50 kohm bias resistors (a primary unit's two, a ground unit's
    one, a fine unit's two and its gate resistor) were 96 um of rppd, drawn as three or four
    segments (300 rppd in the merged netlist, each an r3_cmc device with its own thermal node): a
    profile of the 8 ns run of hi FF at typ put 14% of the time in r3_cmc's own code, and with every
    rppd of the merged netlist as a plain resistor (a scratch netlist, not a design) the 60 ns run of
    `make tune` took 94 s against 161 s. Fix: those resistors are rhigh, 20 um (one segment, or two
    in series where both ends lie at the column's DB end): 65 kohm at typ, 43 kohm at fast_hot, 95
    kohm at slow_cold, against the rppd's 49, 44 and 53 kohm (ngspice op on one device at each
    corner), so the off units' Q, which grows with R, is as before or higher at every corner but
    fast_hot (4% less); rhigh's area and capacitance are a fifth of the rppd's. The merged netlist
    has 151 rhigh and 31 rppd (182 r3_cmc against 310) and 368 devices against 496; the segment
    join of entry 144 had no chain left to join and is taken out. The unit columns narrow (8.4 um a
    primary unit, 12.6 um a fine unit): the core is 445 x 501 um against 558 x 501, and the tank
    nets' wiring capacitance falls (DA 209 against 234 fF, DB 248 against 268, GA 139 against 166,
    GB 147 against 181). The routes' trunks and the unit wiring are unchanged (make layout). Design
    runs (signoff sim, typ, this machine, with up to eight other simulations): tune_lo's 45 ns run
    of code 00 took 109 s against 131 s and a 28 ns run 60 s against 76 s; tune_lo at typ reads 00
    / FF 3.38754 / 3.87608 GHz against 3.35802 / 3.82587 (+0.9%, +1.3%: the wiring's capacitance),
    fine cover 1.7727 against 1.7564, DM loop gain at the EN op 3.42.
    Code-change settling (scripts/model_settle.tcl at typ, hi 00 to FF, on the schematic): within
    0.5% from 6.0 ns after the write against 6.1 with the rppd, within 0.2% from 394 against 413 ns.
    The core's rows on its RC extraction (the clean-clone `.ci/run` of a3b6660): tail_path as
    before (1.59 to 2.16%), gnd_q 0.610 to 0.697 against 0.573 to 0.606, cm_drain 15.7 to 17.3%
    against 13.4 to 14.9%: the layout's and the schematic's CM capacitance a drain both fall (at typ,
    units on, 1.604 to 1.559 pF extracted and 1.464 to 1.407 pF schematic, `signoff sim
    signoff/core.toml core_cm` on both drawings), the schematic's more, so the ratio rises; cm_gate
    3.3 to 4.5%, met. That run took 73 minutes on this machine (8 cores, AMD EPYC of family 25), the
    DCO's rows 4356 s, a phase-noise chain 1423 to 1706 core-seconds (eight of the ten read), and it
    failed one locked row (entry 146).
146. **With the rhigh bias resistors the gm devices' VDG went over 3.3 V.** The clean-clone `.ci/run`
    of a3b6660 read vdg_pk 3.3388 V at slow_cold, 1.26 V (hi FF), against 3.225 V on the rppd
    drawing: the tank's wiring capacitance fell and the swing rose (at that point the gate swings
    from -0.89 to 3.12 V and the drain from 0.54 to 2.44 V). Every other row that was met stayed met.
    Fix: the reference diode MD 4.3 um wide instead of 4, which lowers MT's current by the mirror
    ratio (x 209 against x 225). The stress deck at hi FF alone (slow_cold, 1.26 V; max of v(DA) -
    v(GA) over the 60 ns run, the node voltages, which read 27 mV under the bench's device-level
    figure at 4 um): 3.312 V at 4 um, 3.224 at 4.2 and 3.141 at 4.4; lo FF 2.968, 2.882, 2.800.
    The clean-clone `.ci/run` of 7109333 (this diode, the same machine, nothing else running): vdg_pk
    3.2064 V at slow_cold, 1.26 V (2.5072 to 2.9188 at the other corners), exit 0, SIGNOFF OPEN for
    both configurations, every failure on the pending list; `make test` 4232 s. The lower current
    moved hi FF's phase noise by up to 0.7 dB either way against the run of a3b6660 (the diode at 4
    um): typ -122.55 dBc/Hz against -122.81, slow_cold -123.13 against -123.82, fast_hot, the worst,
    -122.15 against -121.71; and it cost 0.04 of DM loop gain (lo at slow_cold 3.24 against
    3.28), and took the tail path's row from 1.59 to 2.16% to 1.23 to 1.91% (still open).

## The LO divider's bias and clock

147. **The divide-by-two ran at 1.48 instead of 2 at fast_hot, lo 00.** No row judged the division:
    the power bench printed lo_div at hi FF, typ only, and entry 146 checked only the rows. The tune
    benches now write the LO outputs and the buffer's clock at 00 and FF and print lo_div (rows
    lo_div_lo and lo_div_hi, 1.999 to 2.001, every corner). On 03e8033 tune_lo at fast_hot read lo_div
    1.4805 at lo 00 (clock 0.549 V pp at its least cycle, LO 0.365 V pp; FF divided, clock 0.606).
    Cause: entry 146 widened the reference diode MD to 4.3 um, and the k=1 copies XMB0 in buffer and
    div2 stayed at 4 um, so they and the buffer's and divider's tails carried about 7% less.
    Fix, in two parts. XMB0 is 4.3 um in both cells: tune_lo at fast_hot then read 1.99997 at lo 00,
    clock 0.565 V pp. That left little margin: div2 alone (design run: the cell with its own diode,
    a sine clock at CM VDD - 0.2 V, 50 fF a LO output, 30 ns at 2 ps) divides at fast_hot, 3.4735 GHz
    from 0.550 V pp of clock (0.545: 1.645), at slow_hot, 3.31 GHz and typ, 3.39 GHz from between 0.4
    and 0.5 V pp, so 0.565 held 3%. The buffer's loads went from 134 to 186 ohm (rppd 4 x 1.8 um to
    4 x 2.6 um). Design runs of the top at lo 00, fast_hot read a clock of 0.565, 0.676, 0.708 and
    0.764 V pp with loads of 1.8, 2.4, 2.6 and 3.0 um; 2.6 um gives 29% over 0.55 and keeps the clock
    CM at about VDD - 0.26 V.
    Runs of 8944a2d (`signoff sim` tune_lo and tune_hi at each corner; the 1.26 V runs of the high
    range at typ, slow_cold and slow_hot only, read from their files): lo_div 2.000001 to 2.000007 at
    00 and FF; the least clock 0.708 V pp (lo 00, fast_hot), then 0.734
    (hi 00, fast_hot) and 0.772 (lo 00, slow_hot). Under mismatch (mc_startup at fast_hot, lo 00, 30
    samples, a design run): every sample divides (lo_div 1.999999 to 2.000003), the clock 0.688 to
    0.733 V pp, 25% over 0.55 at the least. The phase-noise chains on 8944a2d read as the clean-clone
    run of 7109333 to 0.03 dB (hi 00 at typ -125.08 in both, hi FF at fast_hot -122.12 against
    -122.15); lo FF 3.837 GHz at slow_cold (3.838 before), hi FF 4.077 (4.077); power 22.58 mW at
    typ against 22.12, the copies' 7% back.

## The model's committed constants

148. **The committed model constants were an earlier drawing's, and missed 0.5% where a fresh fit
    met it.** The bench 'model' judged only the fit it made afresh at each corner; the committed
    model/params_*.svh, the constants a user gets, were the fit of the drawing before the drain split
    (Lp 0.35 nH against the tank's 0.3028 nH). The bench now runs the model with the committed files
    too (committed_err_pct, row model_committed, 0.5% at every corner). With those files, the bench on
    8944a2d read 3.03% at typ, 3.63 at slow_cold, 5.05 at slow_hot, 1.68 at fast_cold and 3.13 at
    fast_hot. Fix: the committed files are the ones that bench wrote at each corner, with the jitter
    constants from the chains run on 8944a2d (model_fit.tcl's table). They read as the fresh fit:
    0.277% at typ, 0.849 at slow_cold (missed, as model_freq), 0.386 at slow_hot, 0.169 at fast_cold,
    0.149 at fast_hot. `tests/model/run.tcl` at every corner: 10 of 10, once its two bad-input message
    checks named the codes that its bench has driven since the settling change (they failed with the
    old constants too).
