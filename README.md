# bhandclip

bhandclip is a transformer-coupled LC digitally controlled oscillator (DCO) on IHP SG13G2 for the
local-oscillator path of a cellular base-station receiver. It is specified for 3.50 to 4.20 GHz in two
ranges (BAND), each tuned by four coarse and four fine capacitor bits (CODE = {C3..C0, F3..F0}), and
gives quadrature LO outputs at half the carrier from a CML divide-by-two; on the present drawing the
top of each range falls short (lo FF 3.833 GHz, hi FF 4.077 GHz at slow_cold: Results). Its headline
figure is -116 dBc/Hz at 1 MHz from a 4 GHz carrier at the worst corner, after extraction
(specification). The technique is a class-F2 common-mode resonance: an sg13_hv NMOS pair cross-coupled
through two 1:2 step-up transformers clips the drain waveform, and the tank's common-mode peak near
the second harmonic restores it (the clip-and-restore oscillator).

The datasheet: [docs/datasheet.md](docs/datasheet.md) (pins, operating conditions, the rows, the
curves; `make datasheet` makes its runs and plots).

State: the plan's fourth issue, first part. The class-F2 drain split is in the cells (a fixed MIM a
drain and BAND-switched hv ground units, sized on the schematic), and the core (`core`: gm pair, tail
and both banks) is drawn once as an RF layout: DRC and LVS clean, a capacitance-only extraction that
every row of `signoff/bhandclip.toml` simulates (merged, with the layout's ladder of routes), and an
extraction with wire resistance on which `signoff/core.toml` judges the core's own rows (tail path,
each bit's Q, the layout's addition to the CM capacitance). The tank is not yet re-centred on this
drawing: its extraction runs below the schematic, so range rows that the schematic meets stand open
on it (Results). The units' bias resistors are rhigh since design failures 145 (a fifth of a
transient's cost and 20 to 34 fF of each tank net's wiring capacitance gone; the low range's top now
met but at slow process). Three re-centring attempts on the previous drawing (design failures 139 to 141:
larger coarse units, a smaller Lp, a wider gm pair or tail) met all four range limits only with the
start-up loop gain at 2.5 to 2.95 against the plan's 3; the gate nets' wiring capacitance, which the
1:2 transformers bring to the drains about four times over, is the next step. The real-number model (`model/bhandclip_dco.sv`), the control logic
(`rtl/dco_ctrl.sv`, its bench and its ORFS flow) and the datasheet are built; the model's constants and
the datasheet's figures are still those of the previous drawing. What is not met or not built stands
in `signoff/pending`, with its best figure.

Tools it needs: the machine's sign-off command `signoff` (it judges every row; only a run whose last
line reads SIGNOFF PASS is signed off), ngspice 45, Magic, netgen, KLayout, Icarus Verilog, Verilator,
Yosys, OpenROAD with OpenROAD-flow-scripts, and the IHP SG13G2 kit (Tools it needs, below).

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
                                          1 Mohm / 65 pF filtered mirror gate     <-- IBIAS 50 uA
   the drawn core `core` = gm_pair + tail + bank_pri + bank_sec, joined to the tank's terminals DA DB
   GA GB through the routes' L and R (cells/core_routes.sp, computed from the layout)
   gbias: rppd divider, VB = 0.998 VDD, cap_cmim decoupling, feeds both secondaries' cold ends
   DA, DB --MIM--> buffer (CS, rppd loads) -- CKP, CKN --> div2 (CML /2) --> LOIP LOIN LOQP LOQN
```

Pins of `bhandclip` (cells/bhandclip.sp), in order: `VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0
LOIP LOIN LOQP LOQN`. A bit at 1 takes its capacitor out, so frequency rises with CODE; BAND = 1 is the
high range. One supply, 1.14 to 1.26 V, -40 to 85 C; the reference current (50 uA) flows into IBIAS.

## Results

Every row of `signoff/bhandclip.toml` simulates the core drawn once (this step's layout) through its
merged C-only extraction, with the layout's ladder of routes. "The CI run" is a clean-clone `.ci/run`
of bf573ee, 2026-12-25 09:45 to 10:27 UTC, on a machine of 8 cores (AMD EPYC of family 26) with no
other run beside it: SIGNOFF OPEN for the DCO and for the core, every failure on the pending list
(the four range tops, model_freq and model_committed at slow_cold; the core's tail path, CM
capacitance a drain and ground Q), exit 0, `make test` 2545 s. After bf573ee, 1601fcd takes the drains'
difference once in the start-up mismatch bench's post script (the same figures); its clean-clone
`.ci/run`, 10:38 to 11:21 UTC on the same machine, read the same failures, exit 0, `make test` 2575
s. The other commits after bf573ee change documents only. "Schematic"
is the design runs on the cells' schematics of the drain split (design failures 92 to 97;
`signoff sim ... --schematic`, tail at 90 fingers where it says so), before the bias resistors went
to rhigh. "Worst" is the worst corner.

| row (specification) | limit | extraction: worst (at) | extraction: typ | schematic | status |
|---|---|---|---|---|---|
| phase noise at 1 MHz, hi 00 / hi FF, normalised to 4 GHz (estimate) | <= -116 dBc/Hz | hi 00: -124.03 (fast_hot); hi FF: -122.12 (fast_hot) | -125.08 / -122.56 | not run | met: 6.1 dB in hand at the worst |
| low range reaches down (lo 00) | <= 3.50 GHz | 3.481 GHz (fast_cold) | 3.393 GHz | 3.4735 (fast_hot) | met (0.5%) |
| low range reaches up (lo FF) | >= 3.85 GHz | 3.833 GHz (slow_cold, 1.26 V); 3.838 at 1.14 V, 3.844 at slow_hot | 3.886 GHz | 3.964 (slow_cold, 1.26 V) | missed by 0.4% at slow process (pending: re-centring) |
| high range reaches down (hi 00) | <= 3.80 GHz | 3.638 GHz (fast_cold) | 3.558 GHz | 3.669 (fast_hot) | met (4.3%) |
| high range reaches up (hi FF) | >= 4.20 GHz | 4.077 GHz (slow_cold); 4.082 at 1.26 V | 4.115 GHz | 4.325 (slow_cold, 1.26 V) | missed by 2.9% (pending: re-centring) |
| fine span over the coarse steps, lo / hi | >= 1 | 1.725 (slow_cold) / 1.825 (slow_cold) | 1.771 / 1.877 | 1.43 to 1.71 | met |
| no other tone within 20 dB, lo / hi | <= -20 dBc | -58.24 (fast_cold) / -58.59 (typ) | -58.71 / -58.59 | -58 to -64 | met |
| carrier at the main resonance (AC), lo / hi | <= 10 % | 6.25 / 7.14 % (fast_cold) | 4.39 / 4.88 % | at most 8.3 | met |
| start-up to 90% (slow_cold, fast_hot) | <= 50 ns | 8.86 ns (slow_cold); 8.72 (fast_hot) | | | met |
| gm VGD / VDG / VGS peak at 1.26 V | <= 3.3 V | 2.498 / 3.206 / 2.572 V (slow_cold) | 2.274 / 2.859 / 2.370 | 2.468 / 3.166 / 2.556 (slow_cold) | met, 94 mV in hand on VDG (design failures 146) |
| power, hi FF, typ | <= 30 mW | | 22.58 mW | | met |
| model against transistors (end and mid codes) | <= 0.5 % | 0.849 % (slow_cold); slow_hot 0.386, fast_cold 0.169, fast_hot 0.149 | 0.277 % | | missed at slow_cold (pending, model_freq) |
| the model's fine cover over all 15 steps | >= 1 | 1.775 (slow_hot) | 1.829 | | met |
| stretch: phase noise at 1 MHz | <= -121 dBc/Hz | hi FF -122.12 (fast_hot); hi 00 -124.03 | | | met |
| stretch: FoM spread, typ | <= 2 dB | | not measured (the bench 'fom' is not in CI; not run on this drawing) | | open (fom_spread) |

The class-F2 drain split on the drawn core (the CI run): the lowest CM peak over twice the carrier
reads 0.903 to 1.067 (low range) and 0.894 to 1.080 (high range) over the five corners and the end and
mid codes, inside the plan's 0.85 to 1.15; the CM loop gain 0.053 to 0.084. The drain's second
harmonic (h2_dbc, h2_phase_deg: the code whose phase is furthest from 0 of 00, 88 and FF) reads -11.4
to -14.8 dBc at 93 to 172 degrees to the fundamental; at FF, where the root sits near 2 f0, the
schematic's design runs read 24 to 42 degrees (design failures 96), at 00, where the root sits above 2
f0, 100 to 176 degrees: the clip is flattened at the upper codes of each range and not yet at the
lower ones. The rows judge the root's place; the phase is a printed figure.

Phase-noise sources at 1 MHz, hi FF, normalised to 4 GHz (the CI run; the extracted core's names: xm0 is
the tail device MT, xm23 and xm28 the gm devices): MT -125.68 dBc/Hz at typ (white near f0 -129.79,
true 1/f -127.64), -125.63 at fast_cold, -127.68 at slow_hot; the gm devices -130.59 / -130.77 at typ.
MT misses the plan's -130 a term at every corner (pending, mt_noise), the total meets the row with 6.1
dB in hand.

The design figures of the plan (the project's own rows; the CI run, extraction):

| figure | budget | extraction | status |
|---|---|---|---|
| DM loop gain at the EN operating point (DR1), lo / hi, slow_cold | >= 3 | 3.24 / 3.97 (least at slow_hot, 1.89 / 2.37, a corner the plan does not budget) | met |
| the same under mismatch, typ, 30 samples | >= 3 | 3.355 to 3.462 / 3.902 to 4.080 | met |
| fine cover under mismatch, typ, 30 samples, AC resonances | >= 1 | 1.924 to 1.936 / 2.028 to 2.041 | met |
| start-up under mismatch, slow_cold, 30 samples | <= 50 ns | 8.54 to 9.50 ns | met |
| CM peak over 2 f0 (DR6, RV7), lo / hi | 0.85 to 1.15 | 0.903 to 1.067 / 0.894 to 1.080 | met |
| CM loop gain (DR6), lo / hi | < 1 | 0.067 / 0.084 at most | met |
| second DM mode over f0, lo / hi | >= 2.5 | 2.779 / 2.766 at least | met |
| the divide-by-two divides (lo_div: carrier over the I output), 00 and FF of both ranges | 1.999 to 2.001 | 2.000002 to 2.000007 at every corner; least clock 0.708 V pp (lo 00, fast_hot; 0.772 at slow_hot) against the 0.55 V pp div2 needs at fast_hot (design failures 147) | met |
| the same under mismatch, lo 00, 30 samples | 1.999 to 2.001 | slow_cold (row lo_div_mc): 1.999998 to 2.000006, clock 0.973 to 1.064 V pp; fast_hot (a design run, `signoff sim` on 8944a2d): 1.999999 to 2.000003, clock 0.688 to 0.733 V pp | met |
| amplitude settling over 200 ns (DR7) | <= 0.1 % | 0.0055 % (slow_cold), 0.0104 % (fast_hot) | met |
| bank switches' / every lv device's peak terminal pair (DR4), 1.26 V | <= 1.65 V | 1.545 / 1.545 V (slow_cold) | met |
| lv junction forward bias, 1.26 V | <= 0.3 V | 0.110 V (slow_cold) | met |
| the drain split's hv ground switches, 1.26 V (TR1; printed) | process specification 2.4 | terminal pair 1.943 V, junction 0.088 V forward at most | within the hv NMOS's ratings |
| control logic: bench failures, setup and hold slack, DRC (rows ctrl_*) | 0, >= 0, >= 0, 0 | 0 (with the model, one settling figure); 12.294 ns; 0.1239 ns; 0 (the routed netlist's bench 0) | met |

The core alone (`signoff/core.toml`, the extraction with wire resistance; the CI run): the tail path's
current 1.66% under the schematic's at typ (1.23 to 1.91% over three corners; row 1%: open), the
layout's addition to the CM capacitance 15.7 to 17.4% a drain (row 5%: open; 13.4 to 14.9% with the
rppd bias resistors, whose capacitance sat in both figures, design failures 145) and 3.4 to 4.4% a
gate (met); the drains' ground capacitance's Q at 2 f0 0.610 to 0.697 of the schematic's (row gnd_q,
proposed 0.85: open); each bit's Q not judged in CI (its bench runs past the time-out; pending,
bit_q).

Costs (DR10, PR4), from the CI run (8 cores, nothing else running): a phase-noise chain 742 to 940
core-seconds; the DCO's rows (its check spec) 2536 s, the core's 381 s beside them; `make test` 2545 s,
the whole `.ci/run` 42 minutes. On a machine of family 25 the clean-clone run of 7109333 (the
buffer's and divider's bias before design failures 147) took 1242 to 1581 core-seconds a chain and
4232 s for `make test`, 71 minutes in all: PR4's 600 core-seconds a chain is met on neither machine
(pending, chain_cost), its 60 minutes only on the faster one. The units' bias resistors in rhigh
(design failures 145: 182 r3_cmc devices in the merged netlist against 310) took about a fifth off
each transient; the clean-clone run of a3b6660 (rhigh, the diode at 4 um) on the family-25 machine
took 73 minutes. On a machine that runs these simulations at about half the speed, the
clean-clone run of 9aa0532 (the rppd drawing) took 12938 s for `make test` (design failures 143, 144):
with a fifth off, the sign-off would still run past CI's 120 minutes on such a machine.

## Layout (drawn core)

`core` (`cells/core.sp`) instantiates the four drawn leaves: `gm_pair`, `tail`, `bank_pri` and
`bank_sec`. Every capacitor of more than one unit is written as units (`m`, at most 30 um a side, the kit
generator's limit), and every bank unit is its own instance, as drawn: a unit's inner nodes are its own.
Pins: `VDD VSS IBIAS EN NB BAND C3..C0 F3..F0 DA DB GA GB T VSSC`; VSSC is the return of the drains'
ground capacitors (the drain split's fixed MIMs and ground units), joined to VSS outside the core
through the drawn return's L and R. `layout/core.tcl` draws the core once, as an RF layout, from the
kit's Magic generators: a size table at its top, then each group at coordinates that follow from the
table (RV5). Its header gives the floorplan and these figures, which `make layout` prints (computed
from the drawn geometry with the kit's typical sheet and via resistances, not from an RC extraction):

- Area 445 x 501 um (`make layout`; signoff's core.area_um2 2.230e5; 558 x 501 um with the units' bias
  resistors in rppd, design failures 145).
- The gm pair on the axis, A B B A units of twelve fingers with a substrate tie on the axis between the
  middle units, a dummy at each end; drains up to TopMetal1
  islands and DA's and DB's TopMetal2 bars; sources (T) down a slab to the tail right under it: ME, then
  MT with MD on its centroid between two dummies, MD's source on its own (Kelvin) line to the VSS port.
  The tail path's wiring (T to the VSS port through ME and MT): 0.605 ohm (budget 1 ohm).
- The banks: rows of unit columns (DA MIM, switch, DB MIM; GA Ca, switch with Cs beside, GB Ca), the
  resistors beside each unit (its bias resistors rhigh, 20 um in one segment or two in series; the
  primary units' gate resistors rppd), every bit on a common centroid (the primary
  bank's two odd bits, BAND and C0, share the two middle slots); a substrate tie beside every switch,
  the ground units' hv switches (24 um of N+ active each) one at each outer end and one between the
  pair, so that each part of the N+ active lies within 20 um of a tie (LU.b). A unit's wiring beyond
  its switch's contacts and Via1: 2.20 ohm a primary unit and 16.5 a fine unit, 21% of Ron (budget
  10%: open). The secondary bank sits centred on the gm pair's gate straps, GA's strap above GB's.
- Routes (`cells/core_routes.sp`, written by the script): a trunk a tank net from its port to the first
  strap of its net, DA 0.99 pH 0.0042 ohm, DB 22.2 pH 0.0426 ohm, GA and GB 7.51 pH 0.0334 ohm (budget
  10 pH and 0.05 ohm: DB open), and the return VSSC to VSS, 6.66 pH 0.199 ohm.
  The gm drains' own stacks are not in the ladder (the core has no separate drain pins).
- Current (process specification 2.15, 85 C): every track and via of T, ND, VSS within its figure
  (worst via ME's Via2 to Via4 at 0.08 mA a cut; worst track a strip's own Metal1 and Metal2 at 0.41
  against 0.66 mA); the tank's bars and straps and the gate straps within theirs (script header).

Checks (`make drc lvs pex` on this commit's cells): KLayout DRC clean; LVS by netgen clean (2 of 2);
the merged extraction keeps 368 devices (each bank unit its own, 151 rhigh and 31 rppd among them,
design failures 145; a fold of each bit's units is refused by signoff, design failures 125). Design
failures 99 and 110 to 125 list what the drawing met and what it does not meet yet. Extracted wiring
capacitance a tank net (C-only, summed; design failures 120 to 124, 145): DA 209 fF, DB 248, GA 139,
GB 147, 75 to 87 fF of each to VSS.

![core layout](docs/core_layout.png)

`docs/core_layout.png` is made by `layout/core_png.py` (KLayout's view of build/gds/core.gds, with a
50 um scale bar and the pins' names) in `make layout`.

## Extraction: the rows on the previous drawing (issues 2 and 3 of the plan, kept as the design record)

This section and the next (Phase-noise margin) describe the drawing before this one and the cells before the drain
split; their figures are those runs', not this drawing's.

Every row now simulates the merged extraction (signoff/bhandclip.toml: the core's `layout` and
`extracted` keys; `make signoff` draws, checks and extracts the core first). Three changes came with
the move, each a design failure met on the extraction (design failures 86 to 88):
- Re-centring: XCFIX, the plan's reserve, is left out. On the fourth layout the extracted tank read
  lo FF and hi FF 2.3 and 2.6% under what the rows need; without XCFIX the range ends read, by
  transient at 2 ps, lo 00 3.473 and hi 00 3.644 GHz at fast_hot, lo FF 3.886 and hi FF 4.225 GHz at
  slow_cold and 1.26 V (scratch decks of benches/dut.sp on the merged extraction, 2026-12-21): inside
  the rows by 0.8, 4.1, 0.9 and 0.6%.
- Common-mode damping: on the extraction the upper CM mode (about 14.5 GHz) read a CM loop gain of 1.12
  at slow_cold (`signoff sim signoff/bhandclip.toml tune_hi --corner slow_cold`); the secondaries' joined
  cold ends now reach gbias's decoupling through 20 ohm of rsil, which only CM sees: 0.20 to 0.45 at every
  corner (scratch AC loop-gain decks, codes 00, 88, FF of both ranges).
- The buffer's coupling capacitors 28 to 20 fF: its input pair read 1.686 V gate to bulk at hi FF,
  slow_cold, 1.26 V (the stress bench), against 1.65 V; now 1.582 V.

`make pex` (and `make extracted`) writes the netlist that the benches simulate once `core` gets its
layout key: signoff's C-only extraction of the core, with its identical parallel devices merged into m,
one capacitor a pair of nets, its floating pieces of metal taken out by the star-mesh transform, and
the couplings that carry no signal split to ground, each net keeping its capacitance: those under
1 fF, those between two static nets (bias, drive and digital nets) and those to a stiff net (a digital
pin, NG, NB); EN's buffers keep theirs (`layout/pex_merge.tcl`: 759 devices to 130, 1752 capacitors to
259, 124 floating nets out, 854 small and 57 static or stiff couplings split; design failures 55, 63,
64). The top (`cells/bhandclip.sp`) already
places the core behind its routes (`cells/core_routes.sp`), and the benches, the chain and the stress
scan tell the devices apart by their nets, so the same benches run on both.

What the extraction did, where it ran:
- Fourth pass (this commit's cells and layout, typ). The tank's shift, measured with a deck of
  benches/dut.sp at en_ac = 1 with IACA's acmag 1 and `ac lin 2001 2.8e9 5e9`. Each figure is the
  peak of |v(DA) - v(DB)| (parabolic), in GHz, with `cells/core_routes.sp` in the deck. Two things
  are derived from the peaks:
  - span: FF / 00;
  - fine cover: the least over the coarse codes 0, 7 and 14 of (f(c:F) - f(c:0)) / (f(c+1:0) - f(c:0)).

  "Third pass" is the extraction of that pass's layout, run on this deck.

  | range, code | schematic | third pass | this commit (mirror) | groups plan (its own routes) |
  |---|---|---|---|---|
  | lo 00 | 3.2421 | 3.2261 (-0.50%) | 3.2278 (-0.44%) | 3.1635 (-2.42%) |
  | lo 0F | 3.2927 | 3.2505 (-1.28%) | 3.2714 (-0.65%) | 3.2029 (-2.73%) |
  | lo 70 | 3.4787 | 3.3932 (-2.46%) | 3.4211 (-1.66%) | 3.3628 (-3.33%) |
  | lo 7F | 3.5444 | 3.4225 (-3.44%) | 3.4751 (-1.96%) | 3.4124 (-3.72%) |
  | lo 88 | 3.5521 | 3.4428 (-3.08%) | 3.4838 (-1.92%) | 3.4243 (-3.60%) |
  | lo EF | 3.8489 | 3.6307 (-5.67%) | 3.7303 (-3.08%) | 3.6749 (-4.52%) |
  | lo FF | 3.8974 | 3.6641 (-5.99%) | 3.7710 (-3.24%) | 3.7167 (-4.63%) |
  | hi 00 | 3.4423 | 3.3742 (-1.98%) | 3.3948 (-1.38%) | 3.3348 (-3.12%) |
  | hi 7F | 3.8017 | 3.6044 (-5.19%) | 3.6913 (-2.90%) | 3.6344 (-4.40%) |
  | hi 88 | 3.8072 | 3.6172 (-4.99%) | 3.6888 (-3.11%) | 3.6363 (-4.49%) |
  | hi FF | 4.2169 | 3.8763 (-8.08%) | 4.0343 (-4.33%) | 3.9891 (-5.40%) |
  | span lo / hi | 1.202 / 1.225 | 1.136 / 1.149 | 1.168 / 1.188 | 1.175 / 1.196 |
  | fine cover lo / hi | 1.614 / 1.737 | 1.002 / 1.040 | 1.555 / 1.751 | 1.414 / 1.588 |

  The groups plan's routes (65.8 / 56.5 pH) lower its whole tank. With the mirror's routes in the deck
  it reads within 0.11% of the mirror at every code (lo FF 3.7696, hi FF 4.0303 GHz; span 1.168 /
  1.187; fine cover 1.598 / 1.797).
- Third pass (that pass's cells and layout, typ; `signoff sim` on an uncommitted copy of
  signoff/bhandclip.toml with the layout key, beside the schematic's; the rows stay on the schematic).
  The tank's shift: a deck of benches/dut.sp at en_ac = 1 with IACA's acmag 1 and `ac lin 3501 2.5e9
  6e9`, the peak of |v(DA) - v(DB)| (parabolic), extracted against schematic:

  | range, code | schematic | extracted | shift |
  |---|---|---|---|
  | lo 00 | 3.2413 GHz | 3.2252 GHz | 3.2278 (-0.44%) | 3.1635 (-2.42%) 
  | lo FF | 3.8968 GHz | 3.6639 GHz | 3.7710 (-3.24%) | 3.7167 (-4.63%) 
  | hi 00 | 3.4415 GHz | 3.3735 GHz | 3.3948 (-1.38%) | 3.3348 (-3.12%) 
  | hi FF | 4.2169 GHz | 3.8767 GHz | 4.0343 (-4.33%) | 3.9891 (-5.40%) 

  The shift is largest where the units are off: with the couplings across the bank switches (a unit's
  xa to xb, na to nb) split to ground in a diagnostic copy of the netlist, lo FF reads -4.41% and hi FF
  -5.84% (hi 00 -1.54%); the rest holds the inner nodes' capacitance to ground, which an off unit puts
  in series with its capacitor on each side (not isolated by a run; design failures 66). The carrier in the power bench
  (hi FF, 40 to 60 ns): 3.9236 GHz extracted against 4.3107 GHz (-8.98%), p_mw 23.600 against 24.840.
- Cost of the merged netlist (design failures 63): the phase-noise chain pn_hi_ff at typ on it, 95
  runs, chain_core_seconds 1013.8 (signoff 1045 s of CPU in all; settling 308.9 s), pn_1m -125.29
  dBc/Hz, settled 0.010%; on the schematic, run after it on the same machine, 681.0 (settling 199.5 s),
  pn_1m -122.42: 1.49 times, or about 1.35 a simulated period (the chain simulates whole periods, and
  the extracted tank runs 9% lower), against 2119 to 2283 on the first merge (the CI run of b1a4fd2).
  Power bench (hi FF, 60 ns; ngspice alone, CPU seconds, schematic and extraction run one
  after the other, three pairs at 08:12 to 08:19 on the shared machine): 59.8 / 72.8, 54.6 / 70.1,
  50.8 / 65.3 s, 1.22 to 1.29 times, and with the default sparse solver (the chain's) 49.3 / 58.4 s,
  1.18 (the first merge: 97.0 s beside the schematic's 61.3, 1.58); splitting couplings up to 5 fF
  instead of 1 fF moved the carrier by -0.21% and was not kept; signoff
  sim power typ 46.6 s on the schematic, 66.7 s with the layout key (which extracts and compares the
  core again, about 8 s). Counted rather than timed: 58011 Newton iterations and 16431 time points on
  the extraction against 51260 and 15085 (1.13 and 1.09), 877 rejected points against 20, the same with
  the wiring capacitance left out, and 316 rejected points with pre_layout = 1 on the extracted devices
  (a diagnostic: it counts the gate's fringe twice): the extra steps are the extracted devices' model
  branch, which the extraction needs, not the merge's.
- `signoff sim ... tune_hi --corner typ` on the first cut's cells with the first layout (02:28, 2 ps):
  hi 00 3.409 GHz, hi FF 3.919 GHz (schematic 3.563, 4.365), fine cover 0.867, DM loop gain at the EN
  op 1.86, CM peak 0.684 of 2 f0: the layout's capacitance (about 0.16 pF a drain, 7.3 pF of wiring in
  all) and that layout's routes (17 to 39 pH) lower the tank by 10%. Re-centring (XCFIX, Lp) and the route budget
  (PR5) come first in the next step.
- The CI run of b1a4fd2 (this commit's cells and layout, rows on the extraction): pn_hi_ff -125.35
  dBc/Hz at typ and -125.34 at slow_hot (settled 0.012 and 0.0017%, temperature check at slow_hot
  +0.0032% and -0.0002%); pn_hi_00 -124.53 at slow_hot, not valid (held op 3.87%); at typ, fast_hot,
  slow_cold and fast_cold the chain stopped (restart pairing, a singular matrix at -40 C; design
  failures 58 and 59, whose fixes were measured and left for the next step); its tune runs hit the
  30-minute limit at 9 of 11 codes under the load of the run (the benches now carry `minutes = 90`).
  The run was stopped at 75 minutes, with mc_ac, mc_startup, power and stress not reached.
- The core alone (`signoff run signoff/core.toml`, in CI): DRC clean, LVS 117 devices and 19 ports,
  7.39 pF of wiring; CM capacitance 0.692 to 0.722 pF a drain and 0.541 to 0.548 pF a gate (rows open).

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
| lv junction forward bias, 1.26 V | <= 0.3 V | 0.219 | 0.301 (slow_cold), 0.276 (fast_cold) | stress: open by 1 mV (bank_pri's on switches at lo 00; design failures, entry 53) |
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
with this step's -0.66 GHz/V (-116.4); the gap is not explained (design failures, entry 46). What
changed, per cell: `tail` (RF rhigh 1 Mohm, CF 48 MIM units of 30 um, MT 1100 um, MOS charge
compensator MCC on its own EN inverter in place of the 0.72 pF MIM), `gbias` (top resistor 25 ohm:
VB 0.998 VDD; decoupling as 15 units of 30 um), `bank_sec` (differential fine units with a MIM across
the switch; their on nodes at a low rail VL = VDD/6), `bank_pri` and `bank_sec` (one unit subcircuit, one instance a bit with n = unit count),
`gm_pair` (comment only), `benches/startup.sp` (reltol 1e-4), `benches/stress_post.tcl` (finds the
switches inside the unit instances). Still open: the CM root (the tail's 1.9 pF at T holds it near
5.8 GHz; design failures, entry 50), MT's own noise term, lv_jfwd by 1 mV at slow_cold, and every
corner but typ in the chain.

## Logic (the plan's issue 3, item 2: `rtl/dco_ctrl.sv`)

`dco_ctrl` drives the DCO's digital pins from one reference clock, 50 MHz (20 ns; the flow's
constraint). It holds the tuning word and BAND, and sequences the enables: the core first, then the
buffer and divider, and the reverse on disable. Synthesisable SystemVerilog, one module.

| port | dir | what |
|---|---|---|
| `clk` | in | reference clock, 50 MHz |
| `rst_n` | in | asynchronous reset, active low: code 0x88 (the mid code), BAND 0, both enables 0 |
| `enable` | in | the host's request: 1 runs the DCO |
| `wr`, `wdata[8:0]` | in | host write port, synchronous to `clk`: `wdata` = {BAND, C3..C0, F3..F0} taken on an edge with `wr` = 1 |
| `en_core` | out | to the core's EN (tail) |
| `en_lo` | out | to the buffer's and divider's enable (see the proposal below) |
| `band`, `code[7:0]` | out | to BAND and {C3..C0, F3..F0} |
| `ready` | out | running, and the last code has had its settling time |
| `band_refused` | out | one cycle: a write's BAND was refused |

- Code: a write lands in a staging register; on the next edge the pin register loads the whole word,
  so the eight bank bits change on one clock edge and the DCO never sees a mixed word. Each pin is a
  register's output with at most a buffer or an inverter after it (the flow's netlist is checked for
  this, `pin_cone_logic`); after routing the eight pins change within 173 ps of each other at the
  slow corner (70.5 ps fast), `code_skew_ps`. A code reaches the pins two edges (40 ns) after its write.
- Enable: `en_core` on the edge after `enable` rises; `en_lo` 8 reference cycles later (160 ns),
  well past the core's start-up (t90 9.28 ns at the worse of slow_cold and fast_hot, Results), so the
  divider is never clocked by a carrier still growing. On disable `en_lo` goes off on the next edge
  and `en_core` 2 cycles (40 ns) later, so the divider stops before its carrier. An enable dropped
  during the 160 ns turns the core off on the next edge; one raised while stopping waits for the core
  to be off. The enables are bits of the sequencer's state register, so neither can glitch and `en_lo`
  is never on without `en_core`. The delays are parameters (ON_CYC 8, OFF_CYC 2).
- BAND: taken only while the core is off and stays off on that edge (`enable` 0). Otherwise the band
  held so far stays, `band_refused` is 1 for one cycle, and the simulation prints an `$error`; the
  code of that write is still taken.
- `ready` falls for 9 reference cycles (180 ns) after each code reaches the pins: the first edge past
  the DCO's code-change settling, 170 ns (`rtl/bhc_timing.svh`, the figure the model takes too: RV9;
  the transistors within 0.5% from 161 ns, design failures 84).

Proposal for the top (no cell changed): `cells/bhandclip.sp` has one EN for the tail, buffer and
divider. To use `en_lo`, the top would get a second pin, EN_LO, to the buffer's and divider's EN,
with EN to the tail alone; until then `en_core` drives EN and `en_lo` is unused.

Figures (commit of this section; `signoff sim signoff/bhandclip.toml ctrl_sim` and `... ctrl_flow`,
both no_corners, rows judged at typ; the same runs as `make ctrl-sim` and `make ctrl-flow`):

| row | figure | limit | value |
|---|---|---|---|
| ctrl_failures | ctrl_sim.failures | <= 0 | 0 (Verilator 0 of 110 checks, Icarus 0 of 111: its enable monitor wakes once more; Verilator's lint with -Wall clean) |
| ctrl_setup | ctrl_flow.setup_slack_ns | >= 0 | 12.319 ns (slow, 1.08 V, 125 C; fast 13.186) |
| ctrl_hold | ctrl_flow.hold_slack_ns | >= 0 | 0.1036 ns (fast, 1.32 V, -40 C; slow 0.1905) |
| ctrl_drc | ctrl_flow.drc_violations | <= 0 | 0 (detailed router 0, the kit's KLayout deck 0) |
| ctrl_gate | ctrl_flow.gate_failures | <= 0 | 0 (the bench on the routed netlist, 108 checks) |

The flow also prints `code_skew_ps` 173.0 (above), `pin_cone_logic` 0 and `antenna_nets` 0, with no row.

The bench (`tests/rtl/dco_ctrl_tb.sv`, by `scripts/ctrl_sim.tcl`) checks the reset word; that each
change of the code pins goes, on a clock edge and in one step, to the next word written (back-to-back
writes included); the enable order and both delays in cycles, an enable dropped during start-up; BAND
taken while off and refused while running, while stopping and on the edge where the core comes on
(the script counts the three `$error` messages too); and reset while running. A bench that hangs
fails by count of cycles. The same bench runs on the routed netlist (6_final.v, `+define+GATE`) in
Icarus with the kit's cell models, without delays; it reads the code bus 1 ps after each change,
once the cells' delta cycles have settled.

The flow (`flow/dco_ctrl/`, by `scripts/ctrl_flow.tcl`) is ORFS on ihp-sg13g2 with CORNERS slow fast
and a 0.1 ns hold margin, clock-tree leaves of 8, the tracks on the cells' grid (0.48 by 0.42 um)
with a global-routing adjustment of 0.3, fill cells without decap, no metal fill; 173 cells on a 110
by 110 um die, 70 s to 4 min (NUM_CORES 2, the machine shared). Slack is read by OpenSTA on
6_final.odb with the flow's extraction, one corner a session; DRC is the detailed router's count plus the kit's
KLayout deck (run_drc.py, one thread, main and extra rules, no density: the chip's fill sets that),
about 2 minutes. The flow's GDS has its pins on the metal's drawing datatype as well as the pin
datatype (the platform's layer map), so the deck sees them as drawn.

The logic against the model: `tests/rtl/ctrl_model_tb.sv` puts `dco_ctrl` in front of
`bhandclip_dco` (model/bhandclip_dco.sv) and checks, in each band, that a code written while running
moves the model's period to that code's own (its period from a fresh start, the code written while
off), within 0.01%, with no period during the change outside the two codes' span (an intermediate
code would show), at 0x00, 0x77, 0x88, 0xF0, 0xFF. `scripts/ctrl_sim.tcl` builds it in both
simulators and adds its failures to `failures` (a missing model is an error): 0 in Verilator and 0 in
Icarus (the CI run of 78f8d60, README Results).

## Model (issue 3, item 1)

`model/bhandclip_dco.sv` is a real-number SystemVerilog model of the DCO for chip-level PLL
simulation. It runs in Icarus (`iverilog -g2012`, 13.0) and in Verilator (`--binary --timing`,
5.046), `timescale 1ns/1fs`. Its ports:

| port | dir | what |
|---|---|---|
| `en` | in | EN: 1 runs the carrier; 0 stops it at once (clk low, period_ns 0) |
| `band` | in | BAND: 1 the high range; latched at en's rise, changed only while en = 0 |
| `code[7:0]` | in | CODE = {C3..C0, F3..F0}; a bit at 1 takes its capacitor out |
| `rst_phase` | in | 1 holds the carrier at phase 0 (clk low); released, the first rising edge comes half a period later |
| `clk` | out | the carrier as a clock |
| `period_ns` | out | the present period in ns, jitter included (0 while en = 0) |

Parameters: `SEED` (default 1), the fixed seed of the jitter draws; `PARAMS` is not used (the
constants come by define, below).

**Equation.** The carrier is the lower root of the plan's coupled-resonator equation,
(1 - k^2) Lp Ls Cp Cs w^4 - (Lp Cp + Ls Cs) w^2 + 1 = 0, with Cp = CP_FIX + each drain bit's (BAND,
C3..C0) on or off C, and Cs = KLS CS_FIX + each fine bit's (F3..F0) on or off C, per side in
differential mode. Lp, Ls and k are the tank's `.param` line (`cells/tank.sp`). The capacitances
come from AC runs of the transistors at the EN operating point at the same corner, the tune benches'
set-up (`scripts/model_fit.tcl`, whose header says how):
- CS at code 0x00 from the secondaries' own resonance, primaries opened.
- CP from the main DM resonance with that CS.
- Each bit from the main resonance with that bit alone toggled, the other side's C held.

So each bit's C is the equation's own root's, with the routes' L, the Miller coupling across Cgd and
the buffer's load folded in. The AC runs give only a bit's on minus off C, so the off C sits in the
fixed part. KLS is the one large-signal factor, on the gate side's fixed C (the gm pair's gates), fitted
so that the equation meets a transient at 0x44 of each range (KLS_LO, KLS_HI; design failures 83
says why each range's).

**Jitter.** Each period is 1/f + N(0, c/f), where c = L(1 MHz) (1 MHz)^2 / f^2. Here L is the chain's
estimate normalised to 4 GHz, so c = L_4G (1 MHz)^2 / (4 GHz)^2 holds at every carrier. c moves
linearly with frequency between hi 00's and hi FF's figures and is held beyond them; the low range
takes the high range's c at the same carrier (no chain ran on it). The draws are `$dist_normal` from a
seed variable started at SEED, so each simulator repeats its own sequence (Icarus and Verilator
differ). The params file holds L at hi 00 and hi FF of its corner, from the phase-noise chains
pn_hi_00 and pn_hi_ff on the drawn core's merged extraction (`signoff sim signoff/bhandclip.toml
pn_hi_00 pn_hi_ff` at each corner on 8944a2d, 2026-12-25):

| corner | hi 00 | hi FF | c at hi 00 / hi FF |
|---|---|---|---|
| typ | -125.08 | -122.56 dBc/Hz | 1.94e-20 / 3.47e-20 s |
| slow_cold | -126.78 | -123.24 | 1.31e-20 / 2.96e-20 |
| slow_hot | -125.58 | -123.53 | 1.73e-20 / 2.77e-20 |
| fast_cold | -125.72 | -122.58 | 1.67e-20 / 3.45e-20 |
| fast_hot | -124.03 | -122.12 | 2.47e-20 / 3.84e-20 |

**Code changes.** A code written takes effect 170 ns after the write (`BHC_T_SETTLE_NS`, from
`BHC_SETTLE_NS` of `rtl/bhc_timing.svh`, which the logic's `ready` shares), at the
first rising edge after that. The figure is measured by `tclsh scripts/model_settle.tcl` at typ (hi
0x00 to 0xFF written while running, 4 ps, 520 ns, against a fresh start at hi 0xFF; design failures
84): +1.24% 20 ns after the write, within 1% from 66 ns, within 0.5% from 161 ns, then a slow
undershoot to -0.23%. The reverse step is within 0.5% from about 60 ns. The first valid code ever
written takes effect at once. Start-up (about 9 ns) is not modelled: the carrier starts at its
frequency at EN.

**Bad input** ends in `$error` and computes no frequency from it:
- CODE with an x or z bit while en = 1: refused; the carrier keeps the last valid code.
- CODE with an x or z bit at en's rise: the carrier waits for a valid code.
- BAND changed while en = 1: refused; the latched range stays.
- x or z on BAND at en's rise, or on en or rst_phase.

Verilator is two-state, so an x or z CODE cannot arise there, and it stops at its first `$error`
unless run with `+verilator+error+limit+N`.

**Constants** come from the generated include `model/params_<corner>.svh` (written by
`scripts/model_fit.tcl`, which its first line names). `+define+BHC_CORNER_SLOW_COLD` (and
`_SLOW_HOT`, `_FAST_COLD`, `_FAST_HOT`) picks another corner; `+define+BHC_PARAMS=\"path\"` picks
any file that the fit wrote. With no define the corner is typ. Give `-I model`.

The committed files are this drawing's fit: each is the file that the bench 'model' wrote at its
corner (`signoff sim signoff/bhandclip.toml model` on 8944a2d with the bench of 4583c7b, 2026-12-25),
and the row model_committed judges the committed files against the transistors in every sign-off
(figures below). `make model CORNER=...` writes the same file afresh from `scripts/model_fit.tcl`.

Use in a PLL bench:

    bhandclip_dco #(.SEED(7)) dco (.en(en), .band(band), .code(code), .rst_phase(rst),
                                   .clk(lo_clk), .period_ns(lo_period_ns));

    iverilog -g2012 -I model -DBHC_CORNER_SLOW_HOT -o pll.vvp model/bhandclip_dco.sv pll_tb.sv
    verilator --binary --timing -j 2 -Imodel +define+BHC_CORNER_SLOW_HOT model/bhandclip_dco.sv pll_tb.sv

Change BAND only with en = 0. Wait 170 ns after a code write before reading the new frequency (the
control logic's `ready` does).

**Figures on the extraction** (the rows' netlist; the bench 'model' on 8944a2d, 2026-12-25, which
also wrote the committed files, so model_committed reads as model_freq): freq_err_pct 0.277% at typ,
0.849 at slow_cold (missed; pending, model_freq and model_committed), 0.386 at slow_hot, 0.169 at
fast_cold and 0.149 at fast_hot; the model's fine cover 1.775 to 1.901. The fit's check against the AC
roots reads 0.036 to 0.095% at worst over the corners. Each corner's fit and check cost 579 to 636 core-seconds (two
ngspice at a time, beside other runs).

**Figures on the schematic** (the model's own commit, before the tank was re-centred on the
extraction). The bench 'model' (`signoff sim signoff/bhandclip.toml model --corner CORNER`, schematic
with the layout's routes, 2026-12-21) fits at the corner, runs transients at 00,
88, FF of both ranges at 2 ps (28 ns from the EN-low op, carrier over 18 to 28 ns), and runs the model
in Icarus at every code:

| corner | lo 00 | lo 88 | lo FF | hi 00 | hi 88 | hi FF | freq_err_pct (0.5) | fine_cover (1) | KLS lo / hi | cost |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | +0.510 | -0.214 | -0.029 | +0.036 | +0.179 | +0.028 % | 0.5096 (missed) | 1.5825 (met) | 0.9371 / 0.9270 | 687 core-s, 351 s wall |
| slow_cold | +0.454 | -0.355 | -0.271 | +0.111 | +0.158 | +0.010 | 0.4538 (met) | 1.5449 (met) | 0.9656 / 0.9478 | 626 core-s, 324 s wall |
| slow_hot | +0.356 | -0.083 | +0.606 | -0.049 | +0.458 | +1.167 | 1.1668 (missed) | 1.4959 (met) | 0.9155 / 0.9126 | 762 core-s, 393 s wall |
| fast_cold | +0.606 | -0.362 | -0.662 | +0.182 | -0.091 | -1.239 | 1.2386 (missed) | 1.7045 (met) | 0.9264 / 0.9079 | 701 core-s, 357 s wall |
| fast_hot | +0.254 | -0.042 | +0.265 | -0.043 | +0.216 | +0.204 | 0.2648 (met) | 1.5998 (met) | 0.9242 / 0.9221 | 660 core-s, 340 s wall |

The model's fine cover meets 1 at every corner (least 1.496, slow_hot). model_freq meets 0.5% at
slow_cold and fast_hot and misses it at three corners, each time at the end codes:
- typ: by 0.01% at lo 00.
- slow_hot: hi FF reads +1.17%.
- fast_cold: hi FF reads -1.24%.

The transistors' carrier stands above the equation's AC root by 0.7% (lo 00, typ) to 4.8% (hi FF,
fast_cold). That ratio rises with code, and at hi FF it also moves with the swing (largest at
fast_cold, least at slow_hot). One factor at 0x44, the plan's, cannot follow both (design failures
83; pending, model_freq). The cost of each corner's fit and check stays within 800 core-seconds (wall
seconds of each ngspice run, two at a time, beside the other sessions' runs). At five corners the bench
adds about 3,440 core-seconds to `make test`.

Model against transistors at typ, in GHz: lo 00 3.2818 / 3.2652, lo 88 3.6073 / 3.6151, lo FF 3.9730 /
3.9742, hi 00 3.4996 / 3.4984, hi 88 3.8889 / 3.8820, hi FF 4.3296 / 4.3284. The equation against its
own AC roots at 00, 88 and FF of both ranges reads within 0.123% (hi FF), and a bit's toggle differs
by up to 0.28% between the ranges. lo 00 misses 0.5% by 0.01% (design failures 83).

`make model` (CORNER=typ) runs `scripts/model_fit.tcl` (24 AC sweeps and the two 0x44 transients,
163 to 176 core-seconds at typ), then `tests/model/run.tcl`, about 2 minutes:
- `jitter_tb` in Icarus and in Verilator: the accumulated jitter's variance over lags of 1 to 100
  periods, over 1e5 cycles at hi FF, against c. At typ the slope reads 1.0074 of c in Icarus and 1.0176
  in Verilator (limit 0.9 to 1.1).
- `badinput_tb`: the refusals and their messages.
- `table_tb`: the 512 frequencies, identical in both simulators, written to
  `build/model/<corner>/table.csv` (`band,code,f_model_ghz,f_tran_ghz`; f_tran_ghz at 0x44, where the
  fit's transients ran). The bench writes the same table with its eight transients to its run folder.

## Use

    make tune                 # low range, code 0x5A, typical corner: frequency, drain and gate swing,
                              # peak voltages of every device and the worst by type
    make tune RANGE=hi CODE=0xFF CORNER=fast_cold
    make tune NETLIST=schematic   # tune, isf, pn, tempcheck and stress-scan simulate the sign-off's
                                  # netlist (the core's merged extraction with its routes) unless
                                  # NETLIST=schematic; the first line printed names the netlist (RV8)
    make isf RANGE=hi CORNER=tt
    make pn RANGE=hi CODE=0xFF    # phase noise at 100 kHz, 1 MHz, 3 MHz: an estimate (ISF method),
                                  # with each device's share (attribution)
    make push RANGE=hi CODE=0xFF  # after make pn: frequency pushing of the largest low-frequency
                                  # source against the chain's share of it (within 2 dB)
    make tempcheck CORNER=fast_cold   # the chain's temperature check alone (27 C with offsets
                                      # against a plain .temp transient)
    make fom                  # FoM at the end codes of both ranges and its spread (four chains;
                              # not in CI, see Costs; the datasheet's runs make the same figures)
    make stress-scan RANGE=lo CORNER=slow_cold   # peak gm stress at every coarse code, both fine
                                                 # ends, 1.26 V: finds the stress bench's codes
    make ctrl-sim             # the control logic's bench in Verilator and Icarus, and the logic
                              # against the model: failures
    make ctrl-flow            # the control logic through ORFS on ihp-sg13g2 to GDS: setup and hold
                              # slack, DRC (3 to 6 minutes)
    make datasheet            # the datasheet's runs (scripts/ds_runs.tcl: supply pushing, start-up,
                              # standby current, L(f) and FoM at the four end codes, typ; CSVs under
                              # build/datasheet/), then its plots (scripts/ds_plot.py, docs/img/*.png,
                              # matplotlib in a venv under build/); JOBS=2 workers at once,
                              # PN_CODES="hi 0xFF" for fewer chains; datasheet-runs and
                              # datasheet-plots apart; datasheet-fcode: the frequency-against-code plot
                              # from the model's tables (make model at typ, slow_cold and fast_hot
                              # first; it fails without them)
    make test                 # the tcltests beside the sign-off (make signoff): the core drawn and
                              # extracted afresh, signoff run signoff/core.toml, then
                              # signoff run signoff/bhandclip.toml on the extraction

RANGE is lo or hi, CODE 0x00 to 0xFF, CORNER one of typ, slow_cold, slow_hot, fast_cold, fast_hot
(the specification's corners) or tt, ss, ff (that process at 1.20 V and 27 C). A bad value ends with a
one-line error that names the valid ones.

    make model                # the real-number model at typ: its fit on the cells the sign-off
                              # simulates (model/params_typ.svh; run make pex first), then its tests
                              # in Icarus and Verilator and its table (Model, above)
    make model CORNER=fast_cold

    make layout               # draw the core: build/gds/core.gds, cells/core_routes.sp, docs/core_layout.png
    make drc                  # the core's KLayout DRC with the kit's deck (signoff run signoff/core.toml --only drc)
    make lvs                  # Magic extraction and netgen against cells/core.sp (--only lvs)
    make pex                  # C-only extraction (--only pex), then `make extracted`: the netlist the
                              # DCO's benches simulate, build/extracted/core_merged.spice (signoff
                              # extract, then layout/pex_merge.tcl merges the parallel fingers into m
                              # and splits couplings under 1 fF to ground)

## Tools it needs

- `signoff`, the machine's sign-off command: `make test` ends with `signoff run
  signoff/bhandclip.toml`, whose last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN
  means every failing item is on the pending list `signoff/pending`, which CI prints.
- ngspice 45 with OSDI and KLU, the IHP SG13G2 kit under `$PDK_ROOT`, Magic, netgen, KLayout with its
  Python module (in `$PYTHON_EXE`, for the layout's picture and the kit's DRC script), Tcl 8.6 with
  tcltest, GNU make; for the logic Verilator 5 and Icarus Verilog (Debian packages `verilator` and
  `iverilog` where the image lacks them), Yosys, OpenROAD and OpenROAD-flow-scripts under
  `$FLOW_HOME` with its ihp-sg13g2 platform. `.ci/run` installs the Debian packages among them (tcl,
  make, iverilog, verilator) where they are missing and fails on any other that is missing.
- For the datasheet's plots only (`make datasheet-plots`, not in CI): Python's venv module in
  `$PYTHON_EXE`; the Makefile installs matplotlib from PyPI into build/venv.

## Files

| path | what |
|---|---|
| `cells/` | one block a file, hand-written SPICE: `gm_pair`, `tail`, `gbias`, `bank_pri`, `bank_sec`, `buffer`, `div2` (leaf cells), `tank` (lumped transformers), `bhandclip` (top), `core` (the drawn core); `core_routes.sp` is generated by `layout/core.tcl` |
| `layout/` | `core.tcl` (Magic: draws the core, writes cells/core_routes.sp), `core_png.py` (its picture), `core_cm.sp` (the core's common-mode capacitance bench), `pex_merge.tcl` (the extraction as the benches simulate it) |
| `benches/` | plain ngspice decks (`tune_lo`, `tune_hi`, `stress`, `startup`, `power`, and the mismatch benches `mc_ac`, `mc_startup`) with their fixture `dut.sp` and Tcl post scripts |
| `scripts/` | Tcl: `ctrl_sim.tcl` and `ctrl_flow.tcl` (the logic's bench and flow); the ISF and phase-noise chain (`isf.tcl`, `pn.tcl`, `pn_chain.tcl`, `trise.tcl`, `push.tcl`, `fom.tcl`), `tune.tcl`, `stress_scan.tcl`, the datasheet's runs (`ds_runs.tcl`), the model's fit, bench, simulation and settling run (`model_fit.tcl`, `model_bench.tcl`, `model_sim.tcl`, `model_settle.tcl`), shared helpers (`spice.tcl`, `bench.tcl`, `peaks.tcl`, `dco.tcl`) |
| `model/` | `bhandclip_dco.sv` (the real-number model) and its generated constants `params_<corner>.svh` |
| `tests/model/` | the model's tests (`jitter_tb.sv`, `badinput_tb.sv`, `table_tb.sv`, runner `run.tcl`) |
| `tests/` | tcltests of the ISF and phase-noise chain, of bad input, of the extraction's merge (`pex_merge.test`) and of the benches' loop gain on a known loop (`loopgain.test`) |
| `rtl/` | `dco_ctrl.sv`: the control logic (Logic) |
| `flow/dco_ctrl/` | its ORFS configuration on ihp-sg13g2: `config.mk`, `constraint.sdc`, the tracks and the global router's adjustment |
| `tests/rtl/` | `dco_ctrl_tb.sv` (the logic's bench) and `ctrl_model_tb.sv` (the logic against the model) |
| `signoff/` | `bhandclip.limits.toml` (an equal copy of the locked rows), `bhandclip.toml` (benches, cells, the project's own design rows), `core.toml` (the drawn core alone: DRC, LVS, extraction, its CM capacitance rows), `pending` |
| `docs/` | `datasheet.md` (the datasheet), `img/` (its plots, made by `scripts/ds_plot.py`), `review.md` (the review table: DR1 to DR10, the second review, FC1 to FC8, PR1 to PR5), `failures.md` (design failures met, cause and fix), `core_layout.png` (made by `make layout`) |
