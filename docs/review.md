# bhandclip: the project's review table

Findings of the design review of the plan (DR1 to DR10) and the cases of its second review, each with
the test, run or figure that covers it in this project, and its status. "Open" items stand in
`signoff/pending` with their best figure. Figures name the run that made them; runs named "signoff sim"
are `signoff sim signoff/bhandclip.toml BENCH --corner CORNER` on the schematic (no layout exists yet).

## Design review (DR1 to DR10)

| id | finding | covered by | status (issue 1) |
|---|---|---|---|
| DR1 | gate bias below threshold, no start at slow_cold | `tune_lo`, `tune_hi` figure loopgain_en (Middlebrook's double injection at the loop probes VPRA/VPRB, EN operating point) at every corner, project rows loopgain_en_lo/hi (min 3); `startup` from the EN-low op with a seeded thermal-level kick | VB at 0.99 VDD (gbias), gm pair 2 x 200 um as m = 20 fingers: loop gain 3.72 (lo) and 3.75 (hi) at slow_cold (CI run of b0ce654); start-up 10.8 ns worst |
| DR2 | gate gain and amplitude budget | `stress` rows vgd_pk, vdg_pk, vgs_pk at every corner at 1.26 V, from EN through steady state, end codes of both ranges | see the results table |
| DR3 | the largest swing lies in no corner | the locked corner fast_cold; every bench runs it | covered |
| DR4 | thin-oxide fine switches overstressed | bank_sec units gate-MIM-node-MIM-ground with the switch across the lower MIM; `stress` figures sw_pk_v, lv_pk_v, lv_jfwd_v and project rows sw_pk, lv_pk, lv_jfwd; `make tune` prints every device's peaks | see the results table |
| DR5 | gate-side capacitance budget | gm pair sized first (Cgg about 0.49 pF), tank Lp 0.35 nH from it; the four range rows; `tune_*` figure mode2_ratio (project rows mode2_lo/hi, min 2.5) | the four range rows and mode2 rows are met (results table); the secondary's own resonance, estimated from Ls and about 0.58 pF on the gate side (a hand estimate, no bench prints it), is near 5.6 GHz, 1.27 f_max, under the plan's 1.4: the gate side also carries the fine bank's 0.1 to 0.19 pF |
| DR6 | the CM peak cannot sit at 2 f0 as planned | `tune_*` figures cm_peak_ratio (project rows cm_peak_lo/hi, 0.85 to 1.15) and cm_loopgain (rows cm_loopgain_lo/hi, under 1) | open: see second review case 1 |
| DR7 | enable steps slow bias nodes; settling judged too early | EN switch in the tail's drain path, VB and the mirror gate biased while EN is low; `startup` figures t90_ns and settle_err_pct (project row settle, 0.1%) | open: 0.41% at slow_cold, 0.27% at fast_hot (CI run of b0ce654) after a charge-compensating capacitor on the filtered gate (was 1.0% at fast_hot); the residual relaxes with the filter's 0.84 us (failures, entry 3) |
| DR8 | noise step mis-weights the tank, misses correlations | tcltests pn-series-r (4kT/Rp at f0, not 4kT/Rs) and pn-floating-r (a per-node sum would read 3 dB low) against the analytic phase noise within 1 dB; on the DCO the held operating point is checked against the transient's channel currents of 49 transistors (1.78% at typ, hi FF, limit 2%; 1.08 and 1.84% at typ in the CI run of 3741480) | covered by those tests and that check |
| DR9 | ISF linearity fails at the clipped phases | linearity on the whole ISF: DA's rms over every 4th phase repeated at 2 dq, within max(2%, 0.005); tcltest isf-double; the chain fails a run that breaks it | covered: 0.18 and 0.33% on the DCO at typ, hi 00 and hi FF (CI run of 3741480) |
| DR10 | simulation budget | each bench's header states its runs; measured costs are in the README; the CI log prints the time of `make test` | open: a tune corner costs 7 to 9 minutes, a phase-noise chain 25 at its 2 ps step (142 runs, about 10 s a short run on this design), against 6; the FoM bench (four chains) is left out of CI for it; the whole `make test` took 1446 s in the CI run of b0ce654 and 2001 s in that of 3741480 (chain at 2 ps) |

## Second review (cases found by reading the plan; nothing had been simulated)

| case | what | covered by | status (issue 1) |
|---|---|---|---|
| 1 | the bank's off capacitance breaks the CM resonance budget | bank units differential (Con/Coff 5.3 at typ, unit bench), the fixed part a differential MIM across DA-DB; unit Q on 46 at typ, 34 at slow_hot (>= 30) measured on one unit before the tank was sized; `tune_*` cm_peak_ratio, project rows cm_peak_lo/hi | the case held: the CM root sits at 0.645 to 0.708 of 2 f0 at every corner (CI run of b0ce654); the drain side's 0.53 to 0.59 pF to ground is within the plan, the gate side's about 0.4 pF is not (T's 1.5 pF through Cgs, and the fine bank); still open and listed |
| 2 | the extracted core leaves out the wiring between its blocks | not built yet (layout is issue 2); rule written into the plan of the drawn core: one drawn cell `core` holding gm_pair, tail, bank_pri, bank_sec and their routes up to the transformer terminals, LVS and extraction on it, and the phase-noise benches on its extracted netlist | not built yet, listed under `core` in signoff/pending |

## Review of the first cut (FC1 to FC8) and of the second revision (PR1 to PR5): issue 2, first step

Only the rows this step worked on; runs are `signoff sim` on the schematic (2026-12-21) unless named.

| id | finding | covered by | status (issue 2, first step) |
|---|---|---|---|
| FC1, PR3 | phase noise set by the tail's bias noise; the tail path needs >= 20 dB at slow_hot | `.noise` at NG (per device) at the EN op and pushing at MT's gate, hi FF, typ and slow_hot (design runs; README, phase-noise margin); the chain at typ | NG 0.26 nV/rtHz at typ and 0.25 at slow_hot at 1 MHz, against 3.55 for the first cut at both: -22.7 and -23.1 dB (RF 1 Mohm rhigh, 65 pF); the chain at typ: hi 00 -122.74, hi FF -121.68 dBc/Hz (first cut -114.6, -111.9) |
| PR3 | every term budgeted at slow_hot | pushing x density at slow_hot for NG, MT, VM, VB (README table) | NG -143.3, VM -142.4, VB -138.6 (top resistor 25 ohm; -132.6 before) met; MT's drain noise -128.6 against -130 open; hi FF at slow_hot about -119.6 by the plan's +3.4 dB on the chain's remainder (not a chain figure: the chain runs at typ only, FC4) |
| FC3, PR1 | the CM root sits at 0.65 to 0.71 of 2 f0 | `tune_*` cm_peak_ratio; AC at the EN op with parts idealised (design failures, entry 29) | open: differential fine units take it to 0.672 / 0.728 (hi / lo, typ); the tail's capacitance at T (1.87 pF at 8 GHz) holds the root near 5.8 GHz, an ideal tail source would put it at 7.51 GHz |
| DR7 | settling | `startup` settle_err_pct at slow_cold and fast_hot, now at reltol 1e-4 (design failures, entry 31) | met: 0.016 and 0.020 % (0.024 and 0.021 % on the cells before the VB and VL changes); the EN kick on NG nulled to within 0.65 mV at every corner by a MOS capacitor that tracks MT (entry 26) |
| FC2 | the thermal part 6 to 10 dB above Leeson | the chain at typ after the CM root moves | not done: the CM root did not move far enough |
| DR4, PR2 | lv switches and junctions with the second harmonic | `stress` lv_jfwd_v, sw_pk_v, lv_pk_v at every corner at 1.26 V | open by 1 mV: lv_jfwd 0.301 V at slow_cold (0.276 fast_cold) on bank_pri's on switches at lo 00, where the CM root now sits at 0.90 of 2 f0; the differential fine units' on nodes moved to a low rail VL = VDD/6 (they read 0.384 V at 0 V); sw_pk 1.590 V, lv_pk 1.601 V met (design failures, entry 32) |
