# bhandclip

bhandclip is a transformer-coupled LC digitally controlled oscillator (DCO) on IHP SG13G2 for the
local-oscillator path of a cellular base-station receiver. It covers 3.50 to 4.20 GHz in two ranges
(BAND), each tuned by four coarse and four fine capacitor bits (CODE = {C3..C0, F3..F0}), and gives
quadrature LO outputs at half the carrier from a CML divide-by-two. Its headline figure is -116 dBc/Hz
at 1 MHz from a 4 GHz carrier at the worst corner, after extraction (specification). The technique is a
class-F2 common-mode resonance: an sg13_hv NMOS pair cross-coupled through two 1:2 step-up
transformers clips the drain waveform, and the tank's common-mode peak near the second harmonic
restores it (the clip-and-restore oscillator).

This is the plan's first issue, a first cut: every block as transistors at the typical corner, every bench, and the
sign-off in CI. Nothing is drawn yet. What is not met or not built stands in `signoff/pending`.

## Block diagram

```
   VDD -- TA primary -- DA                        DB -- TB primary -- VDD
                        |  bank_pri (BAND, C3..C0)  |
   VB --- TA secondary -+------------------- GB     |     (TA: DA drives GB in phase,
   VB --- TB secondary -+---- GA                    |      TB: DB drives GA)
                        |     | bank_sec (F3..F0)   |
                       M1 (gate GA)            M2 (gate GB)        gm_pair: sg13_hv NMOS
                        +------------ T ------------+
                                      |
                                    tail: EN switch in the current path, lv mirror from IBIAS,
                                          cap_cmim-filtered mirror gate          <-- IBIAS 50 uA
   gbias: rppd divider, VB = 0.998 VDD, cap_cmim decoupling, feeds both secondaries' cold ends
   DA, DB --MIM--> buffer (CS, rppd loads) -- CKP, CKN --> div2 (CML /2) --> LOIP LOIN LOQP LOQN
```

Pins of `bhandclip` (cells/bhandclip.sp), in order: `VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0
LOIP LOIN LOQP LOQN`. A bit at 1 takes its capacitor out, so frequency rises with CODE; BAND = 1 is the
high range. One supply, 1.14 to 1.26 V, -40 to 85 C; the reference current (50 uA) flows into IBIAS.

## Results

All figures are on the schematic (no layout is drawn yet), from the clean-clone run of `.ci/run`
(`make test`, which ends with `signoff run signoff/bhandclip.toml`) on commit b0ce654, 2026-12-20,
verdict SIGNOFF OPEN; the phase-noise figures come from the next clean-clone run, on commit 3741480
(same cells, the chain at its 2 ps step; SIGNOFF OPEN, make test 2001 s). "Worst" is
the worst of the five corners (typ, slow_cold, slow_hot, fast_cold, fast_hot); the stress rows run at
1.26 V at each corner.

| row (specification) | limit | worst | at | typ | status |
|---|---|---|---|---|---|
| phase noise at 1 MHz, hi 00 / hi FF, normalised to 4 GHz (estimate) | <= -116 dBc/Hz | no estimate at the other corners | | -114.6 / -111.9 dBc/Hz (87 / 94 % flicker) | unmet at typ; open |
| low range reaches down (lo 00) | <= 3.50 GHz | 3.438 GHz | fast_hot | 3.350 GHz | met |
| low range reaches up (lo FF) | >= 3.85 GHz | 3.962 GHz | slow_cold | 4.014 GHz | met |
| high range reaches down (hi 00) | <= 3.80 GHz | 3.632 GHz | fast_hot | 3.555 GHz | met |
| high range reaches up (hi FF) | >= 4.20 GHz | 4.321 GHz | fast_cold | 4.356 GHz | met |
| fine span over the coarse steps, low / high range | >= 1 | 1.38 / 1.71 | slow_cold | 1.47 / 1.79 | met |
| largest non-harmonic tone, low / high range | <= -20 dBc | -58.4 / -58.4 dBc | fast_hot | -62.3 / -59.2 dBc | met |
| carrier against the AC main resonance, low / high | <= 10 % | 2.46 / 3.82 % | fast_cold | 1.69 / 2.25 % | met |
| start-up to 90% (slow_cold, fast_hot) | <= 50 ns | 10.8 ns | slow_cold | | met |
| gm VGD / VDG / VGS peak at 1.26 V | <= 3.3 V | 2.86 / 3.11 / 2.92 V | slow_cold | 2.62 / 2.87 / 2.70 V | met |
| power, hi FF, typ | <= 30 mW | | | 25.1 mW | met |
| model against transistors; model's fine cover | <= 0.5 %; >= 1 | | | | not built (issue 3) |
| stretch: phase noise at 1 MHz | <= -121 dBc/Hz | | | as above | stretch, unmet |
| stretch: FoM spread, typ | <= 2 dB | | | not run (`make fom`; not in CI, see Costs) | stretch |

The phase-noise chain gives an estimate at typ only: there the restart repeats the settled crossings
within 2e-6 of a period, its settling window reads 0.01 and 0.03 %, the held operating points stay
within 1.9 % of the transient's device currents and doubling the charge moves the ISF's rms by 0.2 to
0.3 %. At the four other corners its restart check finds the restored runs 0.10 to 0.24 of a period
off, because ngspice's snapshot (snload) rebuilds the devices at 27 C (the tank resistor reads its 27 C
value after snload at fast_cold), so those corners give no figure. Flicker noise, through the mean of
the gate's ISF (about -0.13), is most of L(1 MHz). The earlier run at a 4 ps step read -117.3 and
-111.4 dBc/Hz at typ; 4 ps is too coarse for this ISF (see Costs).

Design figures of the plan (the project's own rows in `signoff/bhandclip.toml`), same run:

| figure | budget | worst | at | status |
|---|---|---|---|---|
| DM loop gain at the EN operating point (DR1), lo / hi | >= 3 at slow_cold | 3.72 / 3.75 | slow_cold | met |
| CM peak over 2 f0 (DR6, second review case 1), lo / hi | 0.85 to 1.15 | 0.699 / 0.645 | fast_hot / slow_hot | open |
| CM loop gain (DR6), lo / hi | < 1 | 0.90 / 0.90 | typ | met |
| second DM mode over f0, lo / hi | >= 2.5 | 2.97 / 2.96 | slow_hot | met |
| amplitude settling over 200 ns (DR7) | <= 0.1 % | 0.41 % | slow_cold (fast_hot 0.27 %) | open |
| bank switches' / every lv device's peak terminal pair (DR4) | <= 1.65 V | 1.569 / 1.591 V | fast_cold / slow_cold, 1.26 V | met |
| lv junction forward bias | <= 0.3 V | 0.219 V | slow_cold, 1.26 V | met |
| divider: carrier over LO frequency, hi FF, typ (power bench) | 2 | | | 1.99999 |

Costs (DR10), wall seconds of one run on the 8-core machine with up to seven others beside it (from an
earlier signoff run of the same benches on 2026-12-20): tune_lo and tune_hi 410 to 550 s a corner (11
transients of 28 or 45 ns and 12 AC sweeps), stress 400 to 590 s a corner (4 transients of 60 ns and
the peak scan of every device), startup about 700 s a corner (2 transients of 262 ns), power 86 s. The
plan's 6 core-minutes for a tune corner is exceeded by up to half. The phase-noise chain (pn_hi_00,
pn_hi_ff) makes 142 runs: about 1000 core-seconds at typ at a 4 ps step (the CI run above) and about
1480 at the 2 ps step it now takes by default (25 minutes; 4 ps misses the ISF by 0.5 to 0.8 dB),
against the plan's 6 core-minutes (1650 and 1890 core-seconds at typ in the second CI run). The FoM
bench would be four such chains, so CI does not run it. The whole `make test` took 1446 s in the
first CI run and 2001 s in the second.

## Phase-noise margin (issue 2, first step: tail filter, settling, VB, fine units)

The figures above are the first cut's. On the cells of this step (schematic, same benches; runs of
2026-12-21 with `signoff sim signoff/bhandclip.toml BENCH --corner CORNER` unless said otherwise).
Runs marked (a) used the cells before the last two changes (VB's top resistor, bank_sec's low rail
VL), (b) before VL only; VL changes only the on state of the fine units.

| row or figure | limit | first cut | this step | run |
|---|---|---|---|---|
| phase noise at 1 MHz, hi 00 / hi FF, typ (estimate) | <= -116 (stretch -121) dBc/Hz | -114.6 / -111.9 | -122.74 / -121.68 | `make pn RANGE=hi CODE=0x00` and `CODE=0xFF`, `CORNER=typ` (2 ps; settled 0.031 / 0.018 %, held op within 1.05 / 1.78 %); hi FF (b), where every fine unit is off |
| same at slow_hot, hi FF (estimate, not the chain) | <= -116 | | about -119.6 | the typ chain's remainder + 3.4 dB (plan) plus each measured term at slow_hot, table below |
| amplitude settling over 200 ns (DR7), slow_cold / fast_hot | <= 0.1 % | 0.41 / 0.27 % | 0.016 / 0.020 % | startup (bench now at reltol 1e-4) |
| start-up to 90 %, slow_cold / fast_hot | <= 50 ns | 10.8 ns | 8.99 / 9.63 ns | startup |
| hi 00 / hi FF, typ | <= 3.80 / >= 4.20 GHz | 3.555 / 4.356 | 3.543 / 4.352 | tune_hi typ --at vdd=1.2 |
| hi FF at slow_cold, 1.14 / 1.26 V | >= 4.20 GHz | | 4.321 / 4.306 | tune_hi slow_cold, (b) |
| lo 00 / lo FF, typ | <= 3.50 / >= 3.85 GHz | 3.350 / 4.014 | 3.324 / 4.009 | tune_lo typ --at vdd=1.2 |
| lo 00 at fast_hot (1.14 V) | <= 3.50 GHz | 3.438 | 3.442 | tune_lo fast_hot, (b) |
| lo FF at slow_cold, 1.14 / 1.26 V | >= 3.85 GHz | 3.962 (1.14 V) | 3.949 / 3.926 | tune_lo slow_cold, (b) |
| fine cover lo / hi, slow_cold | >= 1 | 1.38 / 1.71 | 1.67 / 1.72 | tune_lo, tune_hi slow_cold, (b) (typ 1.60 / 1.74) |
| DM loop gain at the EN op (DR1), lo / hi, slow_cold | >= 3 | 3.72 / 3.75 | 3.76 / 3.78 | tune_lo, tune_hi slow_cold, (b) |
| CM peak over 2 f0, lo / hi, typ | 0.85 to 1.15 | 0.699 to 0.708 / 0.645 to 0.651 (five corners) | 0.728 / 0.672 | tune_lo, tune_hi typ --at vdd=1.2 (slow_cold 0.742 / 0.679, fast_hot lo 0.719): open |
| gm VGD / VDG / VGS peak, slow_cold, 1.26 V | <= 3.3 V | 2.86 / 3.11 / 2.92 | 2.881 / 3.116 / 2.943 | stress slow_cold (fast_cold 2.583 / 2.885 / 2.646) |
| bank switches' / every lv device's peak pair, 1.26 V | <= 1.65 V | 1.569 / 1.591 | 1.590 / 1.601 | stress slow_cold |
| lv junction forward bias, 1.26 V | <= 0.3 V | 0.219 | 0.301 (slow_cold), 0.276 (fast_cold) | stress: open by 1 mV (bank_pri's on switches at lo 00; design failures, entry 32) |
| power, hi FF, typ | <= 30 mW | 25.1 | 25.2 mW | power typ, (a) |

Phase-noise terms at 1 MHz, hi FF, normalised to 4 GHz (dBc/Hz): pushing K (a DC step of one source in a
settled transient) times the `.noise` density at the EN operating point; L = 10 log10(K^2 S / (2 df^2)).

| term | K (typ / slow_hot) | first cut, typ | this step, typ | this step, slow_hot | plan's budget |
|---|---|---|---|---|---|
| tail bias at NG (RF, the diode) | -0.66 / -0.43 GHz/V | 3.55 nV/rtHz: -116.4 | 0.26 nV/rtHz: -139.1 | 0.25 nV/rtHz: -143.3 | <= -130 |
| MT's drain noise | -13.3 / -12.2 GHz/A | 54 pA/rtHz: -126.7 | 55 pA/rtHz: -126.5 | 48 pA/rtHz: -128.6 | <= -130 |
| bank_pri's VM | +9.4 / +8.8 MHz/V | 12.3 nV/rtHz: -142.5 | unchanged | 13.4 nV/rtHz: -142.4 | <= -132 |
| bank_sec's VM | +2.75 MHz/V | 17.8 nV/rtHz: -149 | unchanged | | <= -132 |
| VB | -201 / -254 MHz/V | 1.28 nV/rtHz: -135.6 | 0.64 nV/rtHz: -141.6 | 0.72 nV/rtHz: -138.6 | <= -134 |
| the rest (tank, gm pair, others), from the chain | | | -123.7 | about -120.3 (+3.4 dB, plan) | |

The chain's -111.9 of the first cut agrees with the review's pushing at NG (-1.0 GHz/V, -112.2), not
with this step's -0.66 GHz/V (-116.4); the gap is not explained (design failures, entry 25). What
changed, per cell: `tail` (RF rhigh 1 Mohm, CF 48 MIM units of 30 um, MT 1100 um, MOS charge
compensator MCC on its own EN inverter in place of the 0.72 pF MIM), `gbias` (top resistor 25 ohm:
VB 0.998 VDD; decoupling as 15 units of 30 um), `bank_sec` (differential fine units with a MIM across
the switch; their on nodes at a low rail VL = VDD/6), `bank_pri` and `bank_sec` (one unit subcircuit, one instance a bit with n = unit count),
`gm_pair` (comment only), `benches/startup.sp` (reltol 1e-4), `benches/stress_post.tcl` (finds the
switches inside the unit instances). Still open: the CM root (the tail's 1.9 pF at T holds it near
5.8 GHz; design failures, entry 29), MT's own noise term, lv_jfwd by 1 mV at slow_cold, and every
corner but typ in the chain.

## Use

    make tune                 # low range, code 0x5A, typical corner: frequency, drain and gate swing,
                              # peak voltages of every device and the worst by type
    make tune RANGE=hi CODE=0xFF CORNER=fast_cold
    make isf RANGE=hi CORNER=tt
    make pn RANGE=hi CODE=0xFF    # phase noise at 100 kHz, 1 MHz, 3 MHz: an estimate (ISF method)
    make fom                  # FoM at the end codes of both ranges and its spread (four chains;
                              # not in CI, see Costs; checked so far only with a stand-in chain)
    make test                 # the tcltests, then the sign-off: signoff run signoff/bhandclip.toml

RANGE is lo or hi, CODE 0x00 to 0xFF, CORNER one of typ, slow_cold, slow_hot, fast_cold, fast_hot
(the specification's corners) or tt, ss, ff (that process at 1.20 V and 27 C). A bad value ends with a
one-line error that names the valid ones. `make layout lvs pex` (issue 2) and `make model` (issue 3) are
not built yet and say so.

## Tools it needs

- `signoff`, the machine's sign-off command: `make test` ends with `signoff run
  signoff/bhandclip.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
  means every failing item is on the pending list `signoff/pending`, which CI prints.
- ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 with tcltest, GNU make.
  `.ci/run` installs the Debian packages among them (tcl, make) where they are missing.

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `gm_pair`, `tail`, `gbias`, `bank_pri`, `bank_sec`, `buffer`, `div2` (leaf cells), `tank` (lumped transformers), `bhandclip` (top) |
| `benches/` | plain ngspice decks (`tune_lo`, `tune_hi`, `stress`, `startup`, `power`) with their fixture `dut.sp` and Tcl post scripts |
| `scripts/` | Tcl: the ISF and phase-noise chain (`isf.tcl`, `pn.tcl`, `pn_chain.tcl`, `fom.tcl`), `tune.tcl`, shared helpers |
| `tests/` | tcltests of the ISF and phase-noise chain and of bad input |
| `signoff/` | `bhandclip.limits.toml` (an equal copy of the locked rows), `bhandclip.toml` (benches, cells, the project's own design rows), `pending` |
| `docs/` | `review.md` (the review table, DR1 to DR10 and the second review), `failures.md` (design failures met, cause and fix) |
