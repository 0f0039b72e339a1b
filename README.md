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
sign-off in CI. The drawn core (issue 2) has its first layout, checked on its own (see Layout); the
rows below are still judged on the schematic. What is not met or not built stands in `signoff/pending`.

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

All figures are on the schematic (the core's layout is not yet in `signoff/bhandclip.toml`), from the clean-clone run of `.ci/run`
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

## Layout (drawn core)

`core` (`cells/core.sp`) holds the four drawn leaves: `gm_pair`, `bank_pri` and `bank_sec` as instances
of their own cells, and the tail written out (`core_tail`) because its two large filter capacitors
exceed the 30 um a side that the kit's `cap_cmim` generator draws: XCF is 16 units of 28.75 um, XCN 4 of
18 um (same area), drawn and compared unit by unit. Pins: `VDD VSS IBIAS EN NB BAND C3..C0 F3..F0 DA DB
GA GB T`. `layout/core.tcl` draws it with the kit's Magic generators in about 25 s; its sizes and counts
are a table at its top.

- Rows of devices, fingers vertical, each row centred on one axis; a Metal3 channel above and below
  each row, one track a net, every terminal a Metal2 stub to its track; a net on more than one track
  gets a Metal4 spine on the left. No general router: the channel order is the net list's.
- The tank rows are mirrored about the gm row: DA units, GA units, the gm row, GB units, DB units.
  Each row of one net's capacitor units sits under one TopMetal1 strap (TopMetal2 too on the drain
  side), with a dummy unit at each end (both plates tied to the substrate beside it); a TopMetal2 bar
  at the centre of each net's units joins its straps and carries the port (the transformer terminal)
  at its middle. The drain-side units stand on a common centroid: each bit's units in point-mirrored
  pairs about the array's centre (the one unit of C0 on it), DB's rows the mirror of DA's.
- gm pair: A B B A units of 10 fingers of 10 um x 0.6 um (one instance a finger after extraction, as the
  schematic's m = 20), a dummy unit at each end; drains DA and DB as TopMetal1 and TopMetal2 bands over
  the fingers, the sources T as a Metal4 band between them, gates on TopMetal1 straps (GA above, GB
  below). The EN switch units sit at both ends of the gm row on the same T band.
- Tail mirror: 8 units of 14 fingers about the diode, a dummy at each end. Bank switches in one row a
  bank (dummies at the ends), weights by unit count; resistors in rows; a substrate tap before any
  NMOS placed more than 15 um past the last tap, an n-well tie beside each PMOS.
- Magic writes rppd without EXTBlock (111/0): the script writes those rectangles into a small GDS of
  their own and places it, read with `gds readonly true`, in the top cell.

Checks (`signoff run signoff/core.toml`; commit of this section, 2026-12-21): KLayout DRC with the
kit's deck, no violation; LVS, 195 devices and 19 ports match; extraction 6.63 pF of wiring
capacitance; area 232,000 um2 (270 x 861 um, most of it the banks' 96 um rppd rows and the tail's
filter capacitor). Verdict SIGNOFF OPEN: the two rows below are on `signoff/pending`.

Route parasitics (PR5): extraction is capacitance only, so `layout/core.tcl` computes each tank net's
route from its port to its farthest unit (straight-conductor L, sheet-resistance R with the typical
TopMetal sheet resistances of the kit's extraction rules) and writes them as lumped elements into `cells/core_routes.sp` (generated;
to go between the tank and the core in the benches once the core's layout key is set):

| side | L | R | budget |
|---|---|---|---|
| DA / DB | 38.5 / 37.3 pH | 0.048 / 0.048 ohm | <= 10 pH, <= 0.05 ohm |
| GA / GB | 25.7 / 16.5 pH | 0.15 / 0.11 ohm | <= 10 pH, <= 0.05 ohm |

The drain routes meet the resistance budget and miss the inductance budget by nearly four times: the
DA units are three rows of seven 11.7 um plates, each row about 106 um long, and the path from the
bar's middle to the farthest unit runs 39 um of bar and 51 um of strap. The gate routes miss both: their straps over the
gm row are 5 um of TopMetal1 alone (TopMetal2 there would meet the drain bars), and GA's runs 39 um
from its bar, offset from the axis by the drain bar, to the outer A unit; 0.15 ohm is about a tenth of
the secondary's own series resistance (1.6 ohm at Qs = 22, 4 GHz). GA is longer than GB because the A
units are the outer ones of A B B A.

Common-mode capacitance of the core alone (bench `layout/core_cm.sp`, 7.5 GHz, drains or gates
driven together with the other side held, largest of all bits 0 and all bits 1; rows `cm_drain`,
`cm_gate` of `signoff/core.toml`):

| figure | budget | extracted, 3 corners | schematic, typ |
|---|---|---|---|
| a drain | about 0.55 pF | 0.711 to 0.743 pF (typ 0.728) | 0.545 pF |
| a gate | about 0.22 pF | 0.619 to 0.639 pF (typ 0.628) | 0.613 pF |

Both are open: the gate side's 0.61 pF is the schematic's own (Cgs in series with T, the fine units;
second review case 1), and the layout adds 0.18 pF a drain and 15 fF a gate. Of the drain's, the
extracted netlist puts about 0.13 pF of wiring on DA itself (38 fF to VSS, 25 fF to T under the drain bands, 20 fF to GA, 44 fF to
the bank's inner nodes); the rest comes through the devices' drawn geometry and the units' inner nodes,
not yet split. The gate's AC conductance at 4 GHz reads 0.17 mS a side extracted against 0.03 mS on
the schematic (the gate's susceptance is 15.6 mS), not yet explained; the gm fingers come back as 20
instances of 10 um a side, as in the schematic.

![core layout](docs/core_layout.png)

`docs/core_layout.png` is made by `layout/core_png.py` (KLayout's view of build/gds/core.gds) in
`make layout`.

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
one-line error that names the valid ones. `make model` (issue 3) is not built yet and says so.

    make layout               # draw the core: build/gds/core.gds, cells/core_routes.sp, docs/core_layout.png
    make drc                  # the core's KLayout DRC with the kit's deck (signoff run signoff/core.toml --only drc)
    make lvs                  # Magic extraction and netgen against cells/core.sp (--only lvs)
    make pex                  # C-only extraction, the netlist other checks simulate (--only pex)

## Tools it needs

- `signoff`, the machine's sign-off command: `make test` ends with `signoff run
  signoff/bhandclip.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
  means every failing item is on the pending list `signoff/pending`, which CI prints.
- ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 with tcltest, GNU make.
  `.ci/run` installs the Debian packages among them (tcl, make) where they are missing.

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `gm_pair`, `tail`, `gbias`, `bank_pri`, `bank_sec`, `buffer`, `div2` (leaf cells), `tank` (lumped transformers), `bhandclip` (top), `core` (the drawn core); `core_routes.sp` is generated by `layout/core.tcl` |
| `layout/` | `core.tcl` (Magic: draws the core), `core_png.py` (its picture), `core_cm.sp` (the core's common-mode capacitance bench) |
| `benches/` | plain ngspice decks (`tune_lo`, `tune_hi`, `stress`, `startup`, `power`) with their fixture `dut.sp` and Tcl post scripts |
| `scripts/` | Tcl: the ISF and phase-noise chain (`isf.tcl`, `pn.tcl`, `pn_chain.tcl`, `fom.tcl`), `tune.tcl`, shared helpers |
| `tests/` | tcltests of the ISF and phase-noise chain and of bad input |
| `signoff/` | `bhandclip.limits.toml` (an equal copy of the locked rows), `bhandclip.toml` (benches, cells, the project's own design rows), `core.toml` (the drawn core alone: DRC, LVS, extraction, its CM capacitance rows), `pending` |
| `docs/` | `review.md` (the review table, DR1 to DR10 and the second review), `failures.md` (design failures met, cause and fix) |
