# bhandclip datasheet

bhandclip is a transformer-coupled LC digitally controlled oscillator (DCO) on IHP SG13G2 for the
local-oscillator path of a cellular base-station receiver. It is specified for 3.50 to 4.20 GHz in
two ranges (BAND), each with four coarse and four fine capacitor bits (CODE = {C3..C0, F3..F0}), and
gives quadrature LO outputs at half the carrier from a CML divide-by-two; on the present drawing the
top of each range falls short (lo FF 3.833 GHz at slow_cold, 1.26 V and hi FF 4.077 GHz at slow_cold:
Limitations). Its
specified headline figure is -116 dBc/Hz at 1 MHz from a 4 GHz carrier at the worst corner, after
extraction. The technique is a class-F2 common-mode resonance: an sg13_hv NMOS pair cross-coupled
through two 1:2 step-up transformers clips the drain waveform, and the tank's common-mode peak near
the second harmonic restores it.

**State of this sheet.** Every figure below but the range tops' and the model's rows and the
Limitations, which are the present drawing's, is of the previous drawing's merged extraction, before the class-F2 drain split
and the core drawn once as an RF layout (the plan's fourth issue): the sheet has not been re-run on
this drawing, whose rows stand in the README's Results and in `signoff/pending` (datasheet). The pins
add none; the settling figure is this step's (code changes, below). Of that drawing: every figure is
of the drawn core's merged extraction (with the layout's routes), the netlist that the sign-off
simulated. The rows table is the clean-clone CI run named there; the curves come from one `make
datasheet-runs` on a clean clone of the same design (each table and plot names its run; the runs'
records, build/datasheet/run_RUN.txt, are not committed, and each PNG carries its run in its
metadata). `make datasheet` makes the runs and the plots again.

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

The transformers are lumped elements outside the drawn core (primary Q 15, secondary Q 22, k 0.75;
`cells/tank.sp`).

## Pins

The top subcircuit `bhandclip` (`cells/bhandclip.sp`), in this order:

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.14 to 1.26 V | the only supply |
| VSS | ground | 0 V | |
| IBIAS | input, current | 50 uA into the pin, from VDD | reference current; the tail, buffer and divider mirror it (diode to VSS at about 0.51 V, typ) |
| EN | input | CMOS, VDD levels | 1: on. 0: no current in the tail, buffer and divider; VB and the tail's filtered mirror gate stay biased |
| BAND | input | CMOS, VDD levels | 1: high range, 0: low range (6 primary units) |
| C3 C2 C1 C0 | input | CMOS, VDD levels | coarse bits, CODE[7:4]: 8, 4, 2, 1 primary units; 1 takes the units out |
| F3 F2 F1 F0 | input | CMOS, VDD levels | fine bits, CODE[3:0]: 8, 4, 2, 1 secondary (gate-side) units; 1 takes the units out |
| LOIP LOIN | output | CML, differential | in-phase LO at half the carrier |
| LOQP LOQN | output | CML, differential | quadrature LO at half the carrier |

The LO outputs are the divider's rppd-loaded latches (280 ohm a side, a design value of 0.56 V swing
a side about VDD - 0.3 V, from the cell's sizing comments); every bench loads each by 50 fF.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.14 to 1.26 V (1.20 V typical) |
| temperature | -40 to 85 C |
| reference current into IBIAS | 50 uA (the corners' iref) |
| load on each LO output | 50 fF to VSS |
| corners (locked) | typ: tt, 1.20 V, 27 C; slow_cold: ss, 1.14 V, -40 C, wcs; slow_hot: ss, 1.14 V, 85 C, wcs; fast_cold: ff, 1.26 V, -40 C, bcs; fast_hot: ff, 1.14 V, 85 C, bcs; the tops of the ranges also at slow_cold and 1.26 V |

## Rows: every locked row at its worst corner

The drawn core's merged extraction with the layout's routes. Run: the clean-clone `.ci/run` of
e2df2cb, 2026-12-21, on the previous drawing; the range tops' rows and the model's row are the present drawing's, from
the clean-clone `.ci/run` of bf573ee, 2026-12-25 (README, Results). Margin: how far the worst figure sits
inside its limit.

| row | limit | worst (corner) | margin | status |
|---|---|---|---|---|
| pn_hi_00: phase noise at 1 MHz, hi 00, normalised to 4 GHz (estimate) | <= -116 dBc/Hz | -124.49 (fast_cold) | 8.49 dB | met |
| pn_hi_ff: the same, hi FF | <= -116 dBc/Hz | -120.67 (fast_cold) | 4.67 dB | met |
| f_lo_bottom: lo 00 | <= 3.50 GHz | 3.470 GHz (fast_hot) | 30 MHz | met |
| f_lo_top, f_lo_top_hv: lo FF | >= 3.85 GHz | 3.833 GHz (slow_cold, 1.26 V) | -17 MHz | missed (pending) |
| f_hi_bottom: hi 00 | <= 3.80 GHz | 3.647 GHz (fast_hot) | 153 MHz | met |
| f_hi_top, f_hi_top_hv: hi FF | >= 4.20 GHz | 4.077 GHz (slow_cold) | -123 MHz | missed (pending) |
| fine_cover_lo / fine_cover_hi: fine span over the coarse steps | >= 1 | 1.523 (slow_hot) / 1.477 (fast_cold) | 0.523 / 0.477 | met |
| fine_cover_model: the same over all 15 steps (model) | >= 1 | 1.107 (slow_hot) | 0.107 | met |
| tone_lo / tone_hi: no other tone within 20 dB | <= -20 dBc | -58.73 (fast_cold) / -58.86 (slow_hot) | 38.7 / 38.9 dB | met |
| mode_lo / mode_hi: carrier at the main resonance | <= 10 % | 3.55 / 4.78 % (fast_cold) | 6.45 / 5.22 points | met |
| startup: EN to 90 % amplitude (slow_cold, fast_hot) | <= 50 ns | 9.30 ns (fast_hot) | 40.7 ns | met |
| vgd_pk / vdg_pk / vgs_pk: gm devices at 1.26 V | <= 3.3 V | 3.215 / 3.271 / 3.289 V (slow_cold) | 85 / 29 / 11 mV | met |
| power: hi FF, typ | <= 30 mW | 24.12 mW (typ) | 5.88 mW | met |
| model_freq: model against transistors | <= 0.5 % | 0.849 % (slow_cold) | -0.349 points | missed (pending) |
| stretch pn_hi_00_stretch / pn_hi_ff_stretch | <= -121 dBc/Hz | -124.49 / -120.67 (fast_cold) | 3.49 / -0.33 dB | hi FF missed at fast_cold |
| stretch fom_spread: FoM at the end codes, highest less lowest, typ | <= 2 dB | 1.75 dB (typ; `make datasheet-runs`, below) | 0.25 dB | met |

## Supply pushing

![Supply pushing](img/pushing.png)

Frequency at the mid code 0x88 of both ranges against VDD, typ (process tt, 27 C), each point a
45 ns transient from the EN-low operating point at the tune benches' 2 ps step, the frequency from
the rising crossings of v(DA) - v(DB) over 25 to 45 ns; MHz/V is the least-squares line.

| range, code | 1.14 V | 1.20 V | 1.26 V | pushing | IDD at 1.20 V, running |
|---|---|---|---|---|---|
| lo 0x88 | 3.6651 GHz | 3.6571 GHz | 3.6514 GHz | -114.2 MHz/V | 20.27 mA |
| hi 0x88 | 3.9017 GHz | 3.8931 GHz | 3.8871 GHz | -121.8 MHz/V | 20.18 mA |

The slope bends: -133 / -143 MHz/V from 1.14 to 1.20 V and -95 / -100 MHz/V from 1.20 to 1.26 V
(lo / hi). Figure and table: the run "push" of `make datasheet-runs JOBS=3` on a clean clone of commit 78f8d60, 2026-12-21 14:35 to 15:45 UTC, on the extracted core (build/extracted/core_merged.spice, the sign-off's netlist); plot by scripts/ds_plot.py.

## Frequency against code

![Frequency against code](img/f_code.png)

Both ranges at typ, slow_cold and fast_hot: lines the real-number model's frequency at every code
(`model/bhandclip_dco.sv` with the corner's constants, fitted to AC runs of the extracted core by
`make model CORNER=...`), dots the transistors' transients at 0x44, where the fit places its one
factor a range. The model reads up to 1.94% off the transistors at the end and mid codes (row
model_freq, missed; README, Model): the rows table holds the transistors' own range ends. Figure: the
run "fcode" of `make datasheet-fcode` on a clean clone of the final design, 2026-12-21 16:15 UTC, from
the tables of `make model` at those corners (16:01 to 16:15 UTC); plot by scripts/ds_plot.py.

## Phase noise against offset, and FoM

![L(f) against offset](img/pn_offset.png)

L(f) from 10 kHz to 10 MHz at 20 points a decade, normalised to 4 GHz like the rows: the phase-noise
chain's estimate (ISF by charge injection and .noise at 32 held states along the cycle; not a
periodic-steady-state noise analysis) with its curve written over a `.noise` sweep
(`scripts/pn_chain.tcl --curve "dec 20 1e4 1e7"`); at 100 kHz and 1 MHz it equals the chain's printed
figures. FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), with L at the code's own carrier
and P the whole IP's supply power over the chain's settled window (`scripts/fom.tcl`), typ.

| range, code | f0 | L(1 MHz) at f0 | normalised to 4 GHz | L(100 kHz), L(3 MHz), 4 GHz | P | FoM | estimate |
|---|---|---|---|---|---|---|---|
| lo 00 | 3.3649 GHz | -127.92 dBc/Hz | -126.42 dBc/Hz | -97.89, -137.12 | 24.69 mW | -184.54 dBc/Hz | valid: settled 0.014 %, held op within 1.00 % |
| lo FF | 3.9868 GHz | -125.69 | -125.66 | -96.89, -136.48 | 24.09 mW | -183.88 | valid: 0.007 %, 1.16 % |
| hi 00 | 3.5545 GHz | -127.42 | -126.39 | -97.76, -137.14 | 24.51 mW | -184.54 | valid: 0.017 %, 0.89 % |
| hi FF | 4.2922 GHz | -123.96 | -124.57 | -95.25, -135.54 | 24.12 mW | -182.79 | valid: 0.025 %, 1.42 % |

FoM spread (stretch row fom_spread, highest less lowest, typ): 1.75 dB against 2 dB, met. The largest
source at 1 MHz at every end code is the tail device MT (-131.2 to -132.4 dBc/Hz at 4 GHz), then the
gm devices (-131.5 to -133.3). Figure and table: the run "pn" of `make datasheet-runs JOBS=3` on a clean clone of commit 78f8d60, 2026-12-21 14:35 to 15:45 UTC, on the extracted core (build/extracted/core_merged.spice, the sign-off's netlist): four chains (`scripts/fom.tcl`),
8,128 core-seconds. The sign-off's own chains (the rows table) read hi 00 -126.42 and hi FF -124.39
at typ, against -126.39 and -124.57 here.

## Start-up

![Start-up](img/startup.png)

hi FF at typ, the startup bench's set-up: the EN-low operating point, EN up at 1 ns, a seeded
thermal-level kick, 262 ns at 4 ps with reltol 1e-4. Top: v(DA) - v(DB) over the first 16 ns and each
cycle's amplitude (half its peak-to-peak between two rising crossings); bottom: the amplitude over the
whole run as its 20-cycle mean against the settled amplitude. At hi FF, typ: 90 % of the settled
amplitude (1.643 V, half the peak-to-peak of v(DA) - v(DB)) at 4.10 ns after EN; the 20-cycle mean
stays within 0.1 % of it from 10.7 ns on. Figure: the run "startup" of `make datasheet-runs JOBS=3` on a clean clone of commit 78f8d60, 2026-12-21 14:35 to 15:45 UTC, on the extracted core (build/extracted/core_merged.spice, the sign-off's netlist); plot by scripts/ds_plot.py.
The row (slow_cold and fast_hot, worst of lo 00 and hi FF) is in the rows table.

## Standby current

IDD from VDD with EN low (the EN-low operating point), hi FF; the reference current into IBIAS (50 uA,
drawn from VDD in the benches) is part of it, and the gate-bias divider (gbias) and the banks' mid-rail
dividers are not switched by EN. Each operating point checked against a 20 ns transient with EN held
low (within 1 %), since an operating point that failed over to a transient one would not be the one
meant. "Enabled, before start-up": the EN operating point (DC, not oscillating).

| corner | VDD | temperature | IDD, EN low | of it, IBIAS | IDD enabled, before start-up |
|---|---|---|---|---|---|
| typ | 1.20 V | 27 C | 186.4 uA | 50 uA | 15.16 mA |
| fast_hot | 1.14 V | 85 C | 193.8 uA | 50 uA | 14.71 mA |
| fast_hot | 1.26 V | 85 C | 209.0 uA | 50 uA | 17.57 mA |

Running, for comparison: 20.18 mA at hi 0x88 and 20.27 mA at lo 0x88, typ, 1.20 V (the pushing runs,
25 to 45 ns); 24.12 mW at hi FF over the chain's settled window. Table: the run "standby" of `make datasheet-runs JOBS=3` on a clean clone of commit 78f8d60, 2026-12-21 14:35 to 15:45 UTC, on the extracted core (build/extracted/core_merged.spice, the sign-off's netlist).

## Code map

- BAND selects the range: 1 the high range, 0 the low (6 primary units in or out).
- CODE = {C3, C2, C1, C0, F3, F2, F1, F0}: CODE[7:4] the coarse bits on the primary (drain) side,
  weights 8, 4, 2, 1 units of about 0.135 pF a side each; CODE[3:0] the fine bits on the secondary
  (gate) side, weights 8, 4, 2, 1 units. A bit at 1 takes its units out, so the frequency rises with
  CODE; 0x00 and 0xFF are the end codes of a range.
- The fine span covers every coarse step it was checked at (rows fine_cover_lo, fine_cover_hi: the
  least of (f(c, F) - f(c, 0)) / (f(c + 1, 0) - f(c, 0)) at the coarse steps 0 to 1, 7 to 8 and 14 to
  15): any frequency inside a range is reached by a coarse code and a fine code, with the fine range
  overlapping the next coarse step.
- Mid code 0x88 (C3 and F3 set): the reset value the plan gives the control logic, and the pushing
  runs' code.
- Code-change settling: a code changed while running is not settled for some tens of ns. A unit
  switched off leaves its switch nodes at 0 V; the swing then forward-biases the switch junction and
  the nodes return to VDD/2 through the units' bias resistors (65 kohm of rhigh at typ; design failures, entry 9, with 50 kohm: 22 ns after a switch to hi FF the
  carrier read 4.452 GHz where a fresh start settles at 4.380 GHz). Measured at typ (hi 00 to FF
  written while running; `scripts/model_settle.tcl`, design failures 84): within 1 % from 66 ns and
  within 0.5 % from 161 ns after the write. The model takes a code 170 ns after its write, and the
  control logic's `ready` rises 180 ns after the code reaches the pins (one settling figure for both,
  `rtl/bhc_timing.svh`): a loop that reads the frequency at `ready` reads the new code's.

## How to use it

1. Apply VDD and the reference current into IBIAS with EN low. VB and the tail's filtered mirror gate
   bias up while EN is low; the mirror gate's filter (1 Mohm, pole about 2 kHz: a time constant of
   about 80 us) sets how long that takes at power-up. Neither is switched by EN, so later enables do
   not wait for it.
2. Set BAND and CODE with EN low. Change BAND only with EN low: every run here sets it with the DCO
   stopped, the model refuses a BAND change while enabled, and the control logic (`rtl/dco_ctrl.sv`)
   takes BAND only while the core is off.
3. Raise EN: the tail, buffer and divider turn on together; the amplitude reaches 90 % within
   9.30 ns at fast_hot, the worst of the row's corners (row startup), and its 20-cycle amplitude
   changes by at most 0.027 % over the last 200 ns of a 262 ns run (the plan's settle figure, DR7; the
   CI run).
4. Tune with CODE while running, allowing the code-change settling above, with all bank bits changed
   on one edge (the control logic retimes the tuning word so: its eight code pins change within 173 ps
   of each other after routing, README, Logic).
5. Lower EN to stop: the standby current above remains.

## Layout

![Drawn core](core_layout.png)

The drawn core (`core`: gm pair, tail, both banks), 389 x 1057 um, from `layout/core.tcl` (`make
layout`, which makes this picture); KLayout DRC clean, LVS by netgen (README, Layout). The transformers,
gbias, buffer and divider are not drawn.

## Limitations (from the pending list, signoff/pending)

Figures of the present drawing (the units' bias resistors in rhigh, the reference diode 4.3 um wide),
from the clean-clone `.ci/run` of bf573ee (README, Results) unless a bullet names another run.

- Neither range reaches its top: lo FF 3.833 GHz against 3.85 GHz, hi FF 4.077 GHz against 4.20 GHz,
  both at slow_cold (f_lo_top, f_hi_top and their 1.26 V rows; lo FF is met at typ, fast_cold and
  fast_hot). The extraction runs below the schematic, which meets both; three re-centring attempts
  on the previous drawing met the range tops only with the start-up loop gain under the plan's 3.
- The real-number model reads up to 0.849% off the transistors at slow_cold against 0.5% (model_freq
  and model_committed; met at the other corners, 0.149 to 0.386%). The
  committed constants are this drawing's fit at each corner.
- The core's rows with wire resistance: the tail current 1.23 to 1.91% under the schematic's against
  1% (tail_path), the layout's addition to a drain's CM capacitance 15.7 to 17.4% against 5%
  (cm_drain), the drains' ground Q at 2 f0 0.610 to 0.697 of the schematic's against the proposed
  0.85 (gnd_q); each bit's Q is not judged in CI (bit_q).
- The DB trunk reads 22.2 pH against the plan's 10 pH (core_routes); a unit's wiring is 21% of its
  switch's Ron against 10% (core_units); both are `make layout`'s count.
- The tail device's own noise term misses the plan's -130 dBc/Hz a term at every corner (-125.63 to
  -127.68 at 1 MHz, hi FF; mt_noise); the total meets its row with 6.1 dB in hand.
- A phase-noise chain costs 742 to 940 core-seconds on the CI run's machine (1242 to 1581 on a slower
  one) against the plan's 600 (chain_cost); the FoM
  spread is not measured on this drawing (fom_spread).
- The control logic's en_lo (buffer and divider enable after the core) has no pin on the top, whose pin
  list has one EN (dco_ctrl).
- The plan's other items (sec_res, core_mirror, core_script, recentre, datasheet) stand in the list.
