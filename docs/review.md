# bhandclip: the project's review table

Findings of the design review of the plan (DR1 to DR10) and the cases of its second review, each with
the test, run or figure that covers it in this project, and its status. "Open" items stand in
`signoff/pending` with their best figure. Figures name the run that made them; runs named "signoff sim"
are `signoff sim signoff/bhandclip.toml BENCH --corner CORNER`; issue 1's on the schematic.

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

Issue 2 changed these rows' coverage or status (the CI run of 516073e, 2026-12-21, a clean-clone
`.ci/run`, SIGNOFF OPEN, rows on the core's schematic):
- DR1: met. The bench's double injection took the probe's return current with the wrong sign and
  read the loop gain at a zero-phase point near 5 GHz (design failures 61; tcltest loopgain.test on a
  known loop). Corrected: 3.41 (lo) and 3.94 (hi) at slow_cold; under mismatch (rows loopgain_mc_lo
  and loopgain_mc_hi, bench `mc_ac`, 30 fixed-seed samples at typ) 3.37 to 3.40 and 3.88 to 3.94;
  start-up under mismatch (startup_mc, 30 samples at slow_cold) 8.31 to 9.92 ns. The least loop gain
  is at slow_hot (1.79 / 2.11), which the plan does not budget; the chains start there.
- DR4: met. The fine units are differential with their on nodes at VL = VDD/6 (design failures 53),
  bank_pri's on nodes at VL = VDD/10 (design failures 67): lv_jfwd 0.283 V at slow_cold, 1.26 V
  (bank_pri's off units at lo FF), sw_pk and lv_pk 1.630 V at fast_cold.
- DR5: `tune_*` print the secondaries' own resonance (sec_res_ghz, sec_res_ratio) instead of a hand
  estimate (PR2 below)
- DR6: cm_loopgain read with the corrected sign and only where the loop's phase falls through zero
  (design failures 61, 73): 0.983 / 0.984 at fast_cold, at the upper CM mode near 16 GHz, met with
  little margin; cm_peak_lo/hi open after three attempts (second review case 1, FC3).
- DR7: met on the schematic, settle_err 0.020% at slow_cold in the CI run, after the MOS charge
  compensator and the startup bench at reltol 1e-4 (design failures 52); the chain's settling runs
  at reltol 1e-4 too (design failures 62); on the extraction not reached
- DR10: see PR4 below

## Second review (cases found by reading the plan; nothing had been simulated)

| case | what | covered by | status (issue 1) |
|---|---|---|---|
| 1 | the bank's off capacitance breaks the CM resonance budget | bank units differential (Con/Coff 5.3 at typ, unit bench), the fixed part a differential MIM across DA-DB; unit Q on 46 at typ, 34 at slow_hot (>= 30) measured on one unit before the tank was sized; `tune_*` cm_peak_ratio, project rows cm_peak_lo/hi | the case held: the CM root sits at 0.645 to 0.708 of 2 f0 at every corner (CI run of b0ce654); the drain side's 0.53 to 0.59 pF to ground is within the plan, the gate side's about 0.4 pF is not (T's 1.5 pF through Cgs, and the fine bank); still open and listed |
| 2 | the extracted core leaves out the wiring between its blocks | not built yet (layout is issue 2); rule written into the plan of the drawn core: one drawn cell `core` holding gm_pair, tail, bank_pri, bank_sec and their routes up to the transformer terminals, LVS and extraction on it, and the phase-noise benches on its extracted netlist | not built yet, listed under `core` in signoff/pending |

## Review of the first cut (FC1 to FC8) and of the second revision (PR1 to PR5)

Issue 2 of the plan. "Schematic" runs are `signoff sim signoff/bhandclip.toml BENCH --corner CORNER`
or `make` targets on the cells of this step, 2026-12-21; "the extraction run" is the clean-clone run of
`.ci/run` on b1a4fd2 with every row on the core's extraction, stopped at 75 minutes (README, Results
and Extraction). At that step the rows in CI simulated the core's schematic; the last part of this file gives the statuses on the extraction.

| id | finding | covered by | status (issue 2) |
|---|---|---|---|
| FC1 | phase noise set by the tail's bias noise, not by 1/f | the tail's filter: RF 1 Mohm rhigh and CF 65 pF (48 MIM units), a MOS charge compensator; `.noise` at NG per device and pushing at MT's gate (design runs, README "Phase-noise margin"); the chain's attribution (pn_1m_top1..5_dbc, the largest named on its `#` lines) and `make push` (frequency pushing of the largest low-frequency source against the chain's share, fails beyond 2 dB) | NG 0.26 nV/rtHz at 1 MHz at typ and 0.25 at slow_hot, -22.7 and -23.1 dB under the first cut (PR3's 20 dB met); the chain on the schematic at every corner (the final sims): hi 00 -122.93 (typ), -124.31 (slow_cold), -123.58 (slow_hot), -120.11 (fast_cold), -122.43 (fast_hot); hi FF -122.43, -124.51, -123.02, -118.30, -121.56, every one a valid estimate (first cut at typ: -114.6, -111.9); on the first layout's extraction hi FF -125.35 at typ and -125.34 at slow_hot (README, Extraction) |
| FC2 | the thermal part 6 to 10 dB above Leeson | the chain's pn_1m_white_dbc and pn_f0_top1..5_dbc | open: the CM root did not reach 2 f0 (FC3), so the restored drain was not tried; on the extraction at hi FF the white part near f0 reads -127.02 (typ) and -126.11 (slow_hot) of -125.35 and -125.34 |
| FC3 | the CM root at 0.65 to 0.71 of 2 f0 | `tune_*` cm_peak_ratio (rows cm_peak_lo/hi); the core's own CM capacitance rows (signoff/core.toml, cm_drain and cm_gate) | open after three recorded attempts (design failures 69 to 72): at the EN operating point T is a resistor of about V(T)/I, so the gate sees nearly its whole Cgs in CM; the tail's channel and EN switch reach 0.734 to 0.976, smaller inductors 0.826 to 1.097 at a DM loop gain of 2.44, a 2 f0 trap inductor between T and the tail puts every corner in the window but is no block of the specification and breaks two lv stress rows (not adopted); the CI run 0.720 to 0.743 (lo) and 0.663 to 0.678 (hi) |
| FC4 | no phase-noise figure off typ (snload rebuilds at 27 C) | the chain runs at 27 C with each device's offset (`trise` on the kit's MOS, rppd and rhigh, `dtemp` on R; none on cap_cmim, tc 3.6 ppm/K), and checks it against a plain .temp transient, failing beyond 0.05% in frequency or 0.5% in amplitude (temp_check_freq_pct, temp_check_amp_pct); tcltest trise.test; `make tempcheck` | covered: `make tempcheck` hi FF on the first cut's cells, fast_cold -0.0021% / -0.0002%, slow_hot +0.0025% / +0.0001%; the chain restarts within 1.3e-5 of a period at those corners; in CI at every corner on the extraction at slow_hot +0.0032% and -0.0002% |
| FC5 | "flicker" was filtered white noise, its path inferred | per-device .noise output averaged over the phases: pn_1m_top1..5_dbc and pn_f0_top1..5_dbc, true 1/f apart (pn_1m_flicker_dbc) from the low-frequency excess of white sources (pn_1m_lf_excess_dbc), all devices in pn/attribution.tsv; `make push` | covered: on the first cut at hi FF typ the largest source was the filter's rppd, -113.16, true 1/f 13% of L; pushing read -112.55 (0.62 dB from the chain's share; hi 00 0.56 dB) |
| FC6 | stress worst at mid codes the bench did not run | `stress` runs lo E0 and hi 80 besides the end codes, and prints each code's VDG; `make stress-scan` (scripts/stress_scan.tcl) scans every coarse code at both fine ends | covered: the bench runs lo E0 and hi 80 besides the end codes, the scan's largest VDG (lo E0 3.0565 V, hi 80 3.0567 V at slow_cold, 1.26 V, in the scan); the CI run: VDG 3.044 V at slow_cold, 1.26 V |
| FC7 | range worst cases outside the corners | the lock's fast_hot at 1.14 V and rows f_lo_top_hv, f_hi_top_hv (slow_cold at 1.26 V) | on the schematic every range row is met at its worst corner (the CI run; README, Results); on the extraction of this step's layout the tank sits -0.4% (lo 00) to -4.3% (hi FF) off (AC at typ; design failures 75 to 78): re-centring is the next step (pending, core_extracted) |
| FC8 | the tune benches' step read the carrier low | every tune code at 2 ps, measured against 1 ps in benches/tune.inc's header | covered: hi FF typ 2 ps -0.009% against 1 ps (4 ps -0.217%); on the core with its routes 2.5 ps read -0.058% and 3 ps -0.076%, so 2 ps stays |
| PR1 | the CM budget rests on an uncalibrated equation | the root read from the tune benches' AC (cm_peak_ratio) and the core's CM capacitance bench | open with FC3; the measured root, not the equation, sized the fine units; the attempts of FC3 were judged on the benches' AC root |
| PR2 | stress rises with the gate gain and the second harmonic | `tune_*` print the secondaries' own resonance (sec_res_ghz, sec_res_ratio: primaries open, drains at AC ground); the stress rows at the codes of largest swing, second harmonic included in the transient | the secondary's own resonance is printed by the tune benches (sec_res_ghz, sec_res_ratio); stress on the schematic in the CI run: VDG 3.044 V, VGD 3.034 V, VGS 3.101 V at slow_cold, 1.26 V, with the second harmonic of the partly restored CM; on the extraction not reached |
| PR3 | no PN margin at the worst corner | each term by pushing x density at slow_hot (README, "Phase-noise margin"); the chain at slow_hot in CI | NG -143.3, VM -142.4, VB -138.6 met; MT's drain noise -128.6 against -130, open; the chain at slow_hot on the extraction -125.34 at hi FF (valid), -124.53 at hi 00 (not valid: held op 3.87%) |
| PR4 | the CI budget does not close | chain levers (8 ps settling then 2 ps, 12 cycles for DA and T, injections at the 16 even phases with the odd interpolated), each measured within 0.3 dB (scripts/pn_chain.tcl header); the per-bench ledger in the README | open: a chain costs 1112 to 1628 core-seconds on a less loaded machine (1594 to 1958 in the CI run) against 600, after its settling went to reltol 1e-4 (design failures 62); `make test` took 4904 s in the CI run; the merged extraction costs 1.2 to 1.5 times the schematic (design failures 63); measured costs in the README |
| PR5 | route L and R in no netlist | `layout/core.tcl` computes each route's L (straight conductor) and R (sheet resistance) to the farthest unit into cells/core_routes.sp (generated), which every bench places between the tank and the core | open: DA / DB 28.6 / 25.5 pH, GA / GB 21.0 / 14.5 pH against 10 pH; R 0.039 / 0.035 ohm met on the drains, 0.086 / 0.069 ohm on the gates against 0.05 (this step's layout); counted as straight conductors no arrangement of the drain units gets under about 10 pH (design failures 65), and stacked TopMetal sheets over these units read about 12 pH (design failures 78) |
| second review, case 2 | the extracted core leaves out the wiring between its blocks | `core` drawn (layout/core.tcl), DRC, LVS and C-only extraction in signoff/core.toml; every row of signoff/bhandclip.toml on its extraction | covered: DRC clean, LVS 117 devices and 19 ports, 7.29 pF of wiring; the rows' figures on it in CI |

## The rows on the extraction, and issue 3 (this step)

Runs: the clean-clone `.ci/run` of e2df2cb, 2026-12-21, every row on the core's merged extraction
("the CI run"; SIGNOFF OPEN, README, Results). These statuses replace the ones above
where they differ.

| id | status now |
|---|---|
| DR1 | met on the extraction: 3.63 (lo) / 4.16 (hi) at slow_cold; under mismatch 3.607 to 3.650 / 4.126 to 4.190; start-up under mismatch 7.76 to 9.10 ns |
| DR2 | met: VGD / VDG / VGS 3.215 / 3.271 / 3.289 V at slow_cold, 1.26 V, hi FF (11 mV in hand on VGS) |
| DR4 | met: sw_pk 1.520 V, lv_pk 1.582 V (the buffer's input pair, after its Cc went 28 to 20 fF: design failures 88), lv_jfwd 0.141 V |
| DR6 | CM loop gain met: 0.446 at fast_cold, 0.21 to 0.35 elsewhere, after the secondaries' joined cold ends were given 20 ohm to VB's decoupling (the extraction read 1.12 before: design failures 87); cm_peak open after three attempts (now 0.65 to 0.70 of 2 f0 at fast_cold, the upper mode elsewhere) |
| DR7 | met: settle 0.027% (slow_cold), 0.007% (fast_hot); every chain settled within 0.053% |
| DR10, PR4 | open: a chain 1270 to 1786 core-seconds in the CI run, against the plan's 600; `make test` 5089 s (85 minutes, within CI's 120, against the plan's 60), the tcltests beside the sign-off |
| FC1, FC2, PR3 | phase noise met at every corner on the extraction: hi 00 -124.49 and hi FF -120.67 dBc/Hz at fast_cold, the worst; MT leads at typ (-129.32) and fast_cold (-124.29, its 1/f part -126.26); at slow_hot every term is under -130 (mt_noise open at typ and fast_cold) |
| FC3, PR1 | open (cm_peak, cm_drain 0.670 to 0.703 pF, cm_gate 0.536 to 0.543 pF) |
| FC4 | covered: the chain's temperature check held at fast_hot and slow_hot on the extraction (fast_hot hi 00: +0.0055% in frequency, +0.0047% in amplitude) |
| FC7 | met on the extraction: lo 00 3.470 GHz and hi 00 3.647 GHz at fast_hot, lo FF 3.927 and hi FF 4.262 GHz at slow_cold and 1.26 V, after XCFIX came out (design failures 86) |
| PR5 | open: routes 28.4 / 25.4 pH (DA / DB), 21.0 / 14.5 pH (GA / GB) |
| second review, case 2 | covered: every row simulates the drawn core's extraction (signoff/bhandclip.toml, the core's layout and extracted keys) |
| issue 3, model | built: model_freq missed (1.18 to 1.94% at four corners, 1.26 at typ; pending), fine_cover_model met (1.107 to 1.197), its own jitter test 1.0074 / 1.0176 of c in Icarus / Verilator (`make model`) |
| issue 3, logic | built, rows met: bench failures 0 (with the model), setup 12.319 ns, hold 0.1036 ns, DRC 0 |
| issue 3, datasheet | built: docs/datasheet.md with its plots from `make datasheet-runs` and `make datasheet-fcode` on clean clones of the final design |

## Review of the drawn core, the model and the logic (RV1 to RV15), and of the third revision (TR1 to TR5)

The plan's fourth issue (the drain split, the core drawn once, its resistance judged), first part.
"The CI run" is the clean-clone `.ci/run` of this step (README, Results, names it); "design runs" are
the entries of docs/failures.md named beside them. "Open" items stand in `signoff/pending`; "later"
items belong to the plan's fifth issue (the model and logic for PLL use, the release documents, CI's
cost).

| id | finding | covered by | status |
|---|---|---|---|
| RV1 | the tail's current on narrow tracks: drop and electromigration | the tail right under the gm pair on slabs of Metal3 to TopMetal1 with via arrays (layout/core.tcl); `make layout` prints the tail path's wiring; row tail_path of signoff/core.toml (bench layout/core_tail.sp: the tail current at T held at its oscillation mean, extracted with wire resistance against the schematic, within 1%); scripts/rsolve.tcl solves an extracted net's resistance | the drawing's own count 0.61 ohm (budget 1 ohm); tail_path 1.59 to 2.16% over three corners against 1% (the CI run: open) |
| RV2 | the bank switches far from their capacitors | each unit a column (DA MIM, switch, DB MIM; GA Ca, switch, GB Ca) with its resistors beside it; row bit_q of signoff/core.toml (layout/core_bitq.sp: each bit's on-state Q at 4 GHz, extracted over schematic, >= 0.85) | bit_q not judged in CI: its bench ran past the time-out at every corner in the CI run (open, bit_q; 0.525 at typ on the drawing's first pass); a unit's wiring beyond its switch's contacts and Via1 is 2.20 ohm a primary unit, 16.5 a fine unit, 21% of Ron against 10% (the drawing's count: open, core_units) |
| RV3 | the route figures leave out the vias | cells/core_routes.sp as a ladder (TR2): a trunk a tank net with every via layer counted, and the drains' ground return VSSC | DA 1.0 pH / 0.004 ohm, GA and GB 7.5 pH / 0.033 ohm met; DB 22.2 pH / 0.043 ohm open (core_routes); the gm drains' own stacks are not in the ladder (the core has no pins of their own) |
| RV4 | the mirror and the fine bank unmatched | MD on MT's centroid between two dummies with a Kelvin VSS line; every bank bit on a common centroid (layout/core.tcl) | drawn; MD is 4.3 um wide (design failures 146), not MT's 10 um finger (the mirror ratio would change: open, core_mirror) |
| RV5 | the layout script is a general place-and-route engine | layout/core.tcl rewritten: a size table, each group at coordinates that follow from it, straps drawn explicitly; no channel router, spine engine, placement search or GDS writer of its own | drawn once, DRC and LVS clean; 1,277 lines against the plan's about 400 (open, core_script) |
| RV6 | the model's miss is the layout's bit-to-bit coupling | each unit's inner nodes its own and a few um long (RV2); the model's pair terms and the large-signal factor | the drawing: done; the model is refitted in the plan's fifth issue (later; model_freq open) |
| RV7 | class-F2 not realised | the drain split in bank_pri (a fixed MIM a drain on the return VSSC, two BAND-switched hv ground units a drain), Lp 0.3028 nH, the CM damping 98 ohm of rppd (gbias); `tune_*` print h2_dbc and h2_phase_deg; rows cm_peak_lo/hi, cm_loopgain_lo/hi; cm_drain and cm_gate now the layout's addition to the schematic's CM capacitance (<= 5%) | on the schematic (design failures 92 to 97) every corner's cm_peak_ratio inside 0.85 to 1.15 and the drain's second harmonic at 24 to 42 degrees at FF; on the drawn core (the CI run): cm_peak_ratio 0.904 to 1.063 (lo) and 0.895 to 1.076 (hi) at every corner, CM loop gain at most 0.072, the drain's H2 at 86 to 166 degrees at the code furthest from 0 (the lower codes, whose root sits above 2 f0): met; cm_drain 13.4 to 14.9% against 5% (open), cm_gate 4.1 to 4.6% (met) |
| RV8 | the tools simulate the schematic silently | `make tune`, `isf`, `pn`, `tempcheck` and the stress scan simulate the sign-off's netlist by default and name it in their first line; NETLIST=schematic; tune at 2 ps; tcltest tune.test | covered: `make tune RANGE=hi CODE=0xFF CORNER=typ` read within 0.001% of the tune_hi bench's frequency on the previous drawing |
| RV9 | `ready` before the frequency | rtl/bhc_timing.svh: one settling figure (170 ns) for the logic's `ready` (SETTLE_CYC, the first edge past it: 9 cycles) and the model; tests/rtl/ctrl_model_tb.sv judges at `ready` with no further wait | covered: `make ctrl-sim` failures 0; with SETTLE_CYC 4 in a copy the model bench read 20 failures in each simulator |
| RV10 | the model's code change is a pure delay | | later |
| RV11 | jitter follows L(1 MHz) only | | later |
| RV12 | tests that cannot fail | tests/model/badinput_tb.sv reads each case after the settling, with bad codes whose x or z bits read either way differ from the held code; tests/rtl/dco_ctrl_tb.sv runs the logic at its default parameters and checks that a code is not on the pins one edge after its write | covered for the bad-input test and the logic bench: in copies, the logic with its pins loaded on the write's own edge read 16 failures, and with ON_CYC 2 as its default 6; code skew and pin cone are ctrl_flow's figures; the jitter test is later |
| RV13 | en_lo drives no pin | | later (dco_ctrl in pending) |
| RV14 | the README is a design notebook | | later; this step updates its state, results and layout |
| RV15 | CI cannot survive a smaller machine | `make test` runs the core's sign-off beside the DCO's | open (chain_cost); a fold of each bit's units into one instance in the merged netlist (546 to 255 devices, `make tune` hi FF typ 437 against 697 s) is refused by signoff as no extraction of the cell, and was taken back out; the clean-clone `.ci/run` of 7e6856f ran past CI's 120 minutes on a machine at about half the speed (`make test` 13203 s, design failures 143); the far segments of the long bias resistors joined in the merged netlist (design failures 144, figures within 0.03%), and the clean-clone run of 9aa0532 on the same machine still took 12938 s; the units' bias resistors in rhigh (design failures 145: 300 rppd segments to 151 rhigh, 182 r3_cmc devices against 310, a fifth off each transient, the diode widened for VDG, 146): the clean-clone run of 7109333 took `make test` 4232 s on a machine of family 25 (8 cores, nothing else running); on the half-speed machine the sign-off would still run past 120 minutes |
| TR1 | the drain split's stress budgeted on the gm pair alone | the hv ground switches (240 / 0.6 um a unit, off node at VDD); stress prints hv_sw_pk_v, hv_sw_vgd_pk_v, hv_sw_jfwd_v and tells them apart from the gm devices by drain and source in either order (scripts/peaks.tcl, tcltest peaks.test); MT 90 fingers for the amplitude | the CI run: VDG 3.225 V, sw_pk 1.543 V, lv_jfwd 0.117 V, the hv switches' terminal pair 1.943 V at slow_cold (the worst), every corner met |
| TR2 | one lump of routes would stop the netlist's oscillator | the ladder (RV3) | covered |
| TR3 | the CM root judged on an ideal ground | the return VSSC's L and R in the ladder (6.7 pH, 0.199 ohm); layout/core_gndq.sp prints the ground capacitance's Q at 2 f0 (no row: the plan has no figure) | printed (gnd_q in pending) |
| TR4 | 10% of Ron sits on the contact and via floor | the drawing's count leaves out the switch's own contacts and Via1; row bit_q judges each bit's Q | open with RV2 |
| TR5 | the order of work forced rework | cells first (design failures 92 to 98), then the drawing, then the rows on the new extraction | the rows on the new extraction at every corner in the CI run: the range tops and model_freq at slow_cold open (the tank runs 4 to 9% below the schematic on this drawing); re-centring on it is the next step |
| documents | the openings of the README and datasheet, the datasheet's rows and Limitations stated the range tops met and the committed model constants as this drawing's | each states the present drawing's misses; the committed constants are this drawing's fit (row model_committed) | covered |
| LO divider | no row judged the division; it failed at fast_hot, lo 00 after MD widened | rows lo_div_lo, lo_div_hi, lo_div_mc; bias copies follow MD; buffer loads 186 ohm | met: least clock 0.708 V pp against 0.55 (design failures 147) |
| model constants | the committed params were an earlier drawing's fit, up to 5% off | row model_committed; refitted at each corner with this drawing's chains | met but slow_cold, 0.849% (pending; design failures 148) |
