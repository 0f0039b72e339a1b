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
   gbias: rppd divider, VB = 0.99 VDD, cap_cmim decoupling, feeds both secondaries' cold ends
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

## Use

    make tune                 # low range, code 0x5A, typical corner: frequency, drain and gate swing,
                              # peak voltages of every device and the worst by type
    make tune RANGE=hi CODE=0xFF CORNER=fast_cold
    make isf RANGE=hi CORNER=tt
    make pn RANGE=hi CODE=0xFF    # phase noise at 100 kHz, 1 MHz, 3 MHz: an estimate (ISF method),
                                  # with each device's share (attribution)
    make push RANGE=hi CODE=0xFF  # after make pn: frequency pushing of the largest low-frequency
                                  # source against the chain's share of it (within 2 dB)
    make tempcheck CORNER=fast_cold   # the chain's temperature check alone (27 C with offsets
                                      # against a plain .temp transient)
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
