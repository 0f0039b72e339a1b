# bhandclip

bhandclip is a transformer-coupled LC digitally controlled oscillator (DCO) on IHP SG13G2 for the
local-oscillator path of a cellular base-station receiver. It covers 3.50 to 4.20 GHz in two ranges
(BAND), each tuned by four coarse and four fine capacitor bits (CODE = {C3..C0, F3..F0}), and gives
quadrature LO outputs at half the carrier from a CML divide-by-two. Its headline figure is -116 dBc/Hz
at 1 MHz from a 4 GHz carrier at the worst corner, after extraction (specification). The technique is a
class-F2 common-mode resonance: an sg13_hv NMOS pair cross-coupled through two 1:2 step-up
transformers clips the drain waveform, and the tank's common-mode peak near the second harmonic
restores it (the clip-and-restore oscillator).

This is issue 1's first cut: every block as transistors at the typical corner, every bench, and the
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
   gbias: rppd divider, VB = 0.97 VDD, cap_cmim decoupling, feeds both secondaries' cold ends
   DA, DB --MIM--> buffer (CS, rppd loads) -- CKP, CKN --> div2 (CML /2) --> LOIP LOIN LOQP LOQN
```

Pins of `bhandclip` (cells/bhandclip.sp), in order: `VDD VSS IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0
LOIP LOIN LOQP LOQN`. A bit at 1 takes its capacitor out, so frequency rises with CODE; BAND = 1 is the
high range. One supply, 1.14 to 1.26 V, -40 to 85 C; the reference current (50 uA) flows into IBIAS.

## Results

RESULTS_TABLE

## Use

    make tune                 # low range, code 0x5A, typical corner: frequency, drain and gate swing,
                              # peak voltages of every device and the worst by type
    make tune RANGE=hi CODE=0xFF CORNER=fast_cold
    make isf RANGE=hi CORNER=tt
    make pn RANGE=hi CODE=0xFF    # phase noise at 100 kHz, 1 MHz, 3 MHz: an estimate (ISF method)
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
