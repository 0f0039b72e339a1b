#!/usr/bin/env tclsh
# pn_chain.tcl: the ISF and phase-noise chain on the DCO at one range and code (architecture, "Phase
# noise estimate: ISF and noise"; DR8 to DR10). Called by make isf, make pn, the pn_* benches and
# scripts/fom.tcl.
#
#   tclsh scripts/pn_chain.tcl --range lo|hi --code 0x00..0xFF [--corner NAME] [--isf-only 1] [--out DIR]
#       [--step-ps 2] [--settle-ns 230] [--dq 2e-14] [--lin-phases 8] [--pulse-frac 0.01] [--power 1]
#       [--reuse-settle 1] [--coarse-ps 8] [--fine-ns 20] [--node-cycles "xdut.da=12 xdut.t=12"]
#       [--temp-check-ns 25] [--temp-check-only 1] [--curve "dec 20 1e4 1e7"] [--cells FILE]
#       [--netlist signoff|schematic|extracted]
#
# Under signoff (a command bench; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set,
# cwd the project root): the kit header is $SIGNOFF_HEADER, the cells $SIGNOFF_NETLIST, the output
# folder $SIGNOFF_DIR, and --corner is not given. Otherwise: the header of --corner (default typ)
# from dco.tcl, the cells of --netlist (RV8; dco::netlist): signoff, the default, as the sign-off
# simulates them (the merged extraction of the core once it has its layout, and the other leaves'
# schematics, one file as signoff's netlist is), schematic (cells/*.sp) or extracted; or --cells, one
# file holding every leaf cell. Output in build/pn/RANGE_CODE_CORNER (with _schematic or _extracted
# for another --netlist). The first line printed names the netlist. ngspice runs in the output
# folder, which gets the kit's .spiceinit (OSDI models).
# --curve SWEEP (e.g. "dec 20 1e4 1e7"): pn.tcl also writes the whole estimated curve L(df) over that
# .noise sweep into OUT/pn/curve.csv (scripts/ds_runs.tcl, the datasheet); the printed figures do not
# change.
#
# Steps (each ngspice run counted in chain_runs and chain_core_seconds):
# 0. The cells are copied into out/cells and the circuit includes the copies: every run restarts
#    from a snapshot of the settled circuit, which only loads into that same circuit, and a cell
#    edited while the chain runs would otherwise reach the later runs.
#    The fixture's trrandom kick is replaced by a seeded Gaussian PWL of the same size and step over
#    the first 20 ns (see below): it ends long before the snapshot, so restored runs and the
#    unperturbed continuation see the same circuit.
#    Temperature (FC4): ngspice's snload rebuilds the circuit at 27 C whatever the deck's .temp, so
#    the chain's circuit runs at 27 C (.temp 27, also in a copy of signoff's header) with each
#    device's own offset dt = T_corner - 27 C in the cell copies (trise.tcl): trise on the kit's MOS
#    and rppd, dtemp on ngspice's R (the tank's series R, tc1 3.8e-3/K). No offset: cap_cmim (tc1
#    3.6e-6/K, tc2 2e-9/K^2, inside the kit's subcircuit: at -40 C its C moves by -0.023%, f0 by about
#    +0.012% where the MIM is all of the tank's C), the windings' plain C and L (no tc). The corner's
#    temperature: SIGNOFF_TEMP under signoff (the header's .temp must agree), else dco.tcl's corner.
#    Check, at a corner away from 27 C: the same 25 ns transient of the DCO from the EN-low op, same
#    kick and step, once plain at the corner's .temp (circuit_plain.cir, cells_plain) and once at
#    27 C with the offsets; frequency and amplitude of v(DA,DB) over the last 20 cycles:
#    temp_check_freq_pct and temp_check_amp_pct, limits 0.05% and 0.5% (exit 3, no estimate).
#    Measured (make tempcheck, hi 0xFF, 2 ps, 2026-12-21):
#      fast_cold (-40 C, dt -67 K): 4.321036 GHz 1.825283 V plain, 4.320946 GHz 1.825279 V offsets:
#        -0.0021% and -0.0002%
#      slow_hot (85 C, dt +58 K): 4.402343 GHz 1.440307 V plain, 4.402454 GHz 1.440309 V offsets:
#        +0.0025% and +0.0001%
#    (the residual, 2e-5, is about the MIM's tc1 x 67 K / 2, the part with no offset).
#    Whole chains at those corners (hi 0xFF, 2026-12-21): fast_cold restarts within 1.3e-5 of a
#    period (0.10 to 0.24 of a period before the offsets), settle_err_pct 0.0044, pn_1m_dbc -105.09
#    (the tail filter's rppd -105.99 of it), 1130 core-seconds; its held op reads 2.03% off (the
#    buffer's M1 at phase 0, limit 2%), so it exits 2 (not a valid estimate). slow_hot restarts
#    within 6.2e-6, settle_err_pct 0.071, held op 1.48%: pn_1m_dbc -117.79 (rppd -120.02 of it),
#    1135 core-seconds, a valid estimate. Under signoff (signoff sim signoff/bhandclip.toml pn_hi_ff
#    --corner slow_hot: its header's .temp 85 copied as .temp 27, 129 trise and 4 dtemp in the cell
#    copies) the same figures: temp check +0.0025% and +0.0001%, pn_1m_dbc -117.79.
# 1. Node capacitances for q_max = C V_amp: one .op and .ac at 4 GHz at the EN operating point with
#    the tank's inductors made 1 H (open at 4 GHz): C = Im(Y)/w of the node, DA and GA driven in
#    antiphase with DB and GB (the per-side capacitance of the differential mode), T alone. Only the
#    printed ISF scale depends on them: the noise weights Gamma/q_max are dphi/dq.
# 2. isf.tcl: settle from the EN-low op (230 ns at the coarse step, 8 ps; the settle check's two
#    20-cycle windows 200 ns apart read there), then 20 ns at the fine step (2 ps) from the coarse
#    stage's snapshot with its largest step set to 2 ps (isf.tcl), snapshot at a rising crossing of
#    v(DA,DB), one plain restored run for the restart check (1e-4 of a period), one reference run and
#    32 injection runs (dq in a T/100 pulse) for each of xdut.da, xdut.ga, xdut.t (DB and GB
#    mirrored, half a period later): 22 periods a run for GA, 14 for DA and T (--node-cycles, below);
#    the reference and injection runs carry all 32 pulses' corners so that they take the same
#    steps. Linearity (DR9) judged on the rms over every 4th phase of DA, repeated at 2 dq (8 runs
#    instead of 32).
# 3. pn.tcl (unless --isf-only): at each of the 32 phases DA DB GA GB T are held by ideal sources
#    whose currents, weighted by Gamma/q_max, make the output. Every other node (the bank switch
#    nodes x, y, n, the switch gates, the buffer's gates, VB, NB, the tail's filtered gate NG, the
#    divider, the MIM models' inner nodes: 241 at hi 0xFF) is fed in DC only, through 100 H: the op
#    then sits at the transient's node voltages, while at the noise frequencies those nodes are free,
#    so the noise of devices behind a capacitor reaches the tank instead of flowing into a holding
#    source. xdut.gat and xdut.gbt follow GA and GB through the loop probes. GA and GB are held at the
#    gm devices' inner gate voltage (#gp, behind the model's gate resistance): an op carries no
#    displacement current, and holding the outer gate left M1 and M2 19% off their transient current
#    at the fastest phases; with the inner gate they are within 0.7%.
#    The held-op check (pn.tcl, 2%) compares the channel current [ids] of the gm pair, tail, buffer
#    and divider transistors with the transient's. Not covered: the static CMOS that holds the bank
#    switch gates and the tail's EN buffer (40 devices, whose channels carry only microamperes coupled
#    through the gates they hold; 5 to 11% off), the bank switches (on, their current at a VDS of
#    millivolts follows the interpolation of two fed nodes: design failures 89), the device models'
#    other inner nodes (only through the currents), resistors, capacitive currents, junction currents.
#    Attribution (FC5, pn.tcl): every .noise carries a points-per-summary count, so each device's
#    contribution is read at every phase and averaged as the total is: pn_1m_white_dbc (near f0),
#    pn_1m_flicker_dbc (the true 1/f sources: PSP's flicker, r3_cmc's body 1/f, R's 1overf),
#    pn_1m_lf_excess_dbc (white sources' density at 1 MHz over their density near f0: a white source
#    behind a low-pass filter), the five largest contributors at 1 MHz (pn_1m_top1_dbc ..
#    pn_1m_top5_dbc) and near f0 (pn_f0_top1_dbc .., the white part as L at 1 MHz), all normalised as
#    pn_1m_dbc; the "# pn_1m_topN:" lines name each and split it. pn/attribution.tsv holds them all;
#    scripts/push.tcl (make push) checks the largest low-frequency one by frequency pushing.
#
# Step, measured on this machine (hi 0xFF, typ, cells of 19:35, dq 2e-14 C, pulses T/100; ngspice 45,
# one thread, 2 to 10 other simulations on the 8 cores):
#   step  isf_rms_da      isf_rms_ga      isf_rms_t        pn_1m_dbc         f0_ghz  core-s  lin %  restart
#   1 ps  0.1291          0.3371          0.00736          -114.71           4.3921  2772    0.22   1.3e-6
#   2 ps  0.1284 -0.05dB  0.3388 +0.04dB  0.00730 -0.07dB  -114.65 +0.06dB   4.3900  1480    0.12   7.3e-6
#   4 ps  0.1222 -0.48dB  0.3388 +0.04dB  0.00674 -0.76dB  -114.70 +0.01dB   4.3812  1031    0.03   4.9e-5
# 2 ps is the largest step whose figures all stay within 0.3 dB of 1 ps: the default. (At 4 ps, on
# the cells of 20:21, DA's ISF was ragged by about +-0.05 and the linearity check failed: 4.5% at
# dq 5e-15, 7.3% at 2e-14, 3.6% with pulses T/32.)
# Budget (DR10, PR4: <= 600 core-seconds a chain). Before this cut the chain made 142 runs (1
# capacitance, names, settling, restart check, reference, 96 injections, 8 linearity, 33 noise): about
# 1480 core-seconds at 2 ps when measured first, 1856.5 on 2026-12-21 with 10 to 16 other simulations
# on the 8 cores (the settling run 482 s, a run of 22 periods 12.6 s). Levers, each measured on hi 0xFF
# at typ against that run (core-seconds are wall seconds of the ngspice runs, so they grow with the
# machine's load):
#   - settling at 8 ps up to 230 ns (the settle check's windows read there), then 20 ns at 2 ps from
#     the coarse snapshot (isf.tcl --coarse-ps): 211 + 40 s against 482. 8 ps damps the amplitude by
#     10.7% (settle_fine_vs_coarse_pct); the fine stage's last 20 cycles match 20 cycles 10 ns earlier
#     within 0.001% (settle_fine_err_pct), and the restart check holds (5.2e-6 of a period).
#   - fewer cycles where the shift has settled (measured from the crossings of the 22-period runs,
#     the shift taken over the 5 crossings before the last of a shorter run): rms of DA's ISF at 8,
#     10, 12, 14, 16 cycles against 20: -3.3, -1.4, -0.5, -0.1, +0.1%; T's: -5.8, -2.0, -0.8, -0.2,
#     +0.2% (its mean alike); GA's: -7.9, -4.8, -3.2, -2.1, -1.3%, and its mean -45, -32, -22, -15,
#     -9%: GA has not settled at 20 cycles either (docs/failures.md), so GA keeps 20 and DA and T
#     take 12 (--node-cycles).
#   - injections at the 16 even phases, the odd ones interpolated (isf.tcl --phase-step 2): on the
#     22-period runs' ISF, rms -0.024 dB (DA), -0.017 dB (T), -0.003 dB (GA), GA's and T's means
#     within 0.1% (DA's is near zero); at hi 0x00 -0.029, -0.002, +0.000 dB.
#   - the noise runs stay at five frequencies (100 kHz, 1 MHz, 3 MHz and two at f0): 33 runs, 100 s
#     with the attribution's per-device output (54 s before it).
# Measured (pn_chain.tcl --range hi --code C --corner typ, 2026-12-21, cells of this commit):
#   code  method                         pn_1m_dbc  isf_rms_da  isf_rms_ga  isf_rms_t  f0_ghz    core-s  runs
#   0xFF  before (2 ps, 22 periods)      -111.90    0.125866    0.352229    0.011357   4.363219  1856.5  142
#   0xFF  8 ps settle, DA/T 12 cycles    -111.97    0.124985    0.352051    0.011269   4.363098  1292.0  143
#                                        -0.07 dB   -0.06 dB    -0.00 dB    -0.07 dB
#   0xFF  all three levers (the default) -111.99    0.124604    0.351999    0.011245   4.363098  879.2   95
#                                        -0.09 dB   -0.09 dB    -0.01 dB    -0.09 dB
#   0x00  before (2 ps, 22 periods)      -114.61    0.244608    0.247871    0.004380   3.561718  2254    142
#   0x00  all three levers (the default) -114.79    0.241880    0.247886    0.004286   3.561653  1054.6  95
#                                        -0.18 dB   -0.10 dB    +0.00 dB    -0.19 dB
# (0x00 before: 3622.3 core-seconds printed, less 1368 s for which its run was stopped.) At 0x00 T's
# ISF settles more slowly: at 12 cycles its rms reads -1.9% (-0.17 dB), DA's -0.8%, GA's -5.7%.
# Runs of the second row: settling 211 + 40, DA 32 x 6.4, GA 32 x 13.6, T 32 x 8.2, linearity 8 x 8.5,
# restart and reference 19, noise 33 runs 100 s. Of the third: settling 234 + 49, DA 16 x 8.2, GA
# 16 x 12.0, T 16 x 9.0, linearity 8 x 8.9, restart and reference 29, noise 33 runs about 110 s.
# The 600 core-seconds do not hold (879 and 1055 on the loaded machine): the settling stays near
# 280 s, GA's 22-period runs cost about 190 s, and a shorter GA run reads its ISF low (above). The
# linearity check (8 runs, DR9) and the noise frequencies were kept.
# Settling: with 230 ns, settle_err_pct comes out at 0.38 to 0.47% against 0.1%: the tail's filtered
# gate NG keeps drifting with the filter's time constant (about 0.8 us); a 1 us transient (cells of
# 19:09) still read 0.20%, NG 13 mV lower than at 25 ns. The chain then prints its figures and exits 2.
#
# Prints: pn_100k_dbc pn_1m_dbc pn_3m_dbc (normalised to 4 GHz), the attribution figures above,
# f0_ghz isf_rms_da isf_rms_ga isf_rms_t settle_err_pct, temp_check_freq_pct temp_check_amp_pct (at
# corners away from 27 C), chain_runs chain_core_seconds (and p_mw with --power 1), then comment lines
# and the "# estimate" line.
# Exit status: 0; 1 on bad input or a failed simulation (one line on stderr, no figure); 2 when the
# figures are printed but the circuit did not settle (settle_err_pct > 0.1) or the held op departs
# from the transient by more than 2% (the run is then not a valid estimate); 3 when the temperature
# check fails (its two figures printed, no estimate).

set here [file dirname [file normalize [info script]]]
source [file join $here dco.tcl]
source [file join $here peaks.tcl]
source [file join $here trise.tcl]
set spice::prog pn_chain.tcl

set spec {
    {range string "" "!lo or hi"}
    {code string "" "!0x00 to 0xFF"}
    {corner string "" "corner name (not under signoff)"}
    {isf-only int 0 "1: the ISF alone"}
    {out dir "" "output folder"}
    {step-ps posnumber 2 "largest time step of every transient in ps"}
    {settle-ns posnumber 230 "settling transient in ns"}
    {dq posnumber 2e-14 "injected charge in C"}
    {lin-phases posint 8 "phases of the linearity check"}
    {pulse-frac posnumber 0.01 "injection pulse width as a fraction of the period"}
    {power int 0 "1: also print p_mw, the supply power over the settled window"}
    {reuse-settle int 0 "1: rerun in the same --out reusing its settling run (isf.tcl --reuse-settle)"}
    {coarse-ps number 8 "step of the settling transient in ps (0: --step-ps throughout)"}
    {fine-ns posnumber 20 "fine-step stage before the snapshot in ns (with --coarse-ps)"}
    {node-cycles string "xdut.dac=12 xdut.t=12" "fewer cycles for these injection nodes (isf.tcl --node-cycles)"}
    {phase-step posint 2 "1: inject at all 32 phases; 2: at the 16 even ones, the odd interpolated (isf.tcl)"}
    {temp-check-ns posnumber 25 "transient of the temperature check in ns (corners away from 27 C)"}
    {temp-check-only int 0 "1: the temperature check alone"}
    {curve string "" "a .noise sweep (dec N F1 F2): the whole L(f) curve in OUT/pn/curve.csv"}
    {cells file "" "one file holding every leaf cell (not under signoff; default: --netlist)"}
    {netlist string signoff "signoff, schematic or extracted: the cells simulated (not under signoff; dco::netlist)"}
}
set o [spice::parse_opts $argv $spec]
if {[dict get $o curve] ne ""} { spice::sweep --curve [dict get $o curve] }
set band [dco::band [dict get $o range]]
set code [dco::code [dict get $o code]]
set range [dict get $o range]
set signoff [expr {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""}]
if {$signoff} {
    foreach v {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { spice::die "under signoff $v must be set too (SIGNOFF_HEADER is)" }
    }
    if {[dict get $o corner] ne "" && [dict get $o corner] ne $::env(SIGNOFF_CORNER)} {
        spice::die "--corner: not given under signoff (the corner is SIGNOFF_CORNER, $::env(SIGNOFF_CORNER))"
    }
    if {[dict get $o cells] ne ""} { spice::die "--cells: not given under signoff (the cells are SIGNOFF_NETLIST)" }
    if {[dict get $o netlist] ne "signoff"} { spice::die "--netlist: not given under signoff (the cells are SIGNOFF_NETLIST)" }
    set cname $::env(SIGNOFF_CORNER)
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set cellfile [file normalize $::env(SIGNOFF_NETLIST)]
    foreach f [list $header $cellfile] {
        if {![file readable $f]} { spice::die "no readable file '$f' (from the signoff environment)" }
    }
    set c ""
    set out [file normalize $::env(SIGNOFF_DIR)]
    # the corner's temperature: SIGNOFF_TEMP, which the header's own .temp (if any) must repeat
    set htemp [trise::temp_of [spice::read_file $header]]
    if {[info exists ::env(SIGNOFF_TEMP)] && $::env(SIGNOFF_TEMP) ne ""} {
        set ctemp [spice::need_number SIGNOFF_TEMP $::env(SIGNOFF_TEMP)]
        if {$htemp ne "" && abs($htemp - $ctemp) > 1e-9} { spice::die "SIGNOFF_TEMP $ctemp and the header's temperature $htemp differ" }
    } elseif {$htemp ne ""} {
        set ctemp [spice::need_number "the header's temperature" $htemp]
    } else {
        spice::die "under signoff SIGNOFF_TEMP must be set (the header sets no .temp)"
    }
} else {
    set cname [dict get $o corner]
    if {$cname eq ""} { set cname typ }
    set c [dco::corner $cname]
    set ctemp [dict get $c temp]
    set header ""
    set cellfile [dict get $o cells]
    set out [file join $dco::root build pn [format %s_%02X_%s $range $code $cname]]
    if {[dict get $o netlist] ne "signoff"} { append out _[dict get $o netlist] }
}
if {[dict get $o out] ne ""} { set out [dict get $o out] }
# the netlist, named in the first line printed (RV8)
if {$signoff} {
    set netline "# netlist: the sign-off's, \$SIGNOFF_NETLIST ($cellfile)"
} elseif {$cellfile ne ""} {
    if {[dict get $o netlist] ne "signoff"} { spice::die "--cells and --netlist: give one" }
    set netline "# netlist: the cells of --cells $cellfile"
} else {
    file mkdir $out
    lassign [dco::netlist [dict get $o netlist] $out] cellfile netline
    if {$cellfile ne ""} { set cellfile [file normalize $cellfile] }
}
puts $netline
flush stdout
set isfonly [dict get $o isf-only]
if {$isfonly ni {0 1}} { spice::die "--isf-only: '$isfonly' is not valid; valid: 0 1" }
set power [dict get $o power]
if {$power ni {0 1}} { spice::die "--power: '$power' is not valid; valid: 0 1" }
set step [dict get $o step-ps]
set tclsh [info nameofexecutable]

# the cell files for the device list of the held-op check
proc device_list {} {
    global out cellfile
    set cellfiles {}
    if {$cellfile ne ""} { lappend cellfiles [file join $out cells [file tail $cellfile]] } else {
        foreach cell $dco::cells { lappend cellfiles [file join $out cells $cell.sp] }
    }
    foreach f {tank bhandclip} { lappend cellfiles [file join $out cells $f.sp] }
    return [peaks::devices $cellfiles bhandclip xdut [dco::dut_nets]]
}

dco::rundir $out
set circuit [file join $out circuit.cir]
dco::circuit $circuit $band $code $header $cellfile $c
# the chain runs on copies of the cells taken now (out/cells), so that a cell edited while the chain
# runs cannot reach its later runs: every run restarts from a snapshot of the settled circuit, which
# only loads into the circuit it was taken from
# The circuit runs at 27 C with each device's offset to the corner's temperature (trise.tcl): every
# run after the settling one restarts from a snapshot, and snload rebuilds the circuit at 27 C. The
# same circuit at the corner's own .temp without offsets (circuit_plain.cir, cells_plain) is kept for
# the temperature check below.
set dtemp [expr {double($ctemp) - 27.0}]
set cellsrc {}
foreach line [split [spice::read_file $circuit] \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> f]} {
        set f [file normalize $f]
        if {[string match [file join $dco::root cells]/* $f] || $f eq $cellfile} { lappend cellsrc $f }
    }
}
set alltext ""
foreach f $cellsrc { append alltext [spice::read_file $f] \n }
set defined [trise::defined $alltext]
file mkdir [file join $out cells] [file join $out cells_plain]
set ctext ""
set ptext ""
set kicked 0
foreach line [split [spice::read_file $circuit] \n] {
    # The fixture's kick, a trrandom current of 5 uA rms in 10 ps steps for the whole run, becomes
    # a seeded Gaussian sequence of the same size and step as a PWL over the first 20 ns: a restored run restarts the random
    # sequence while the unperturbed continuation goes on drawing, and the two drifted apart by up to
    # 1.2e-4 of a period at a 1 ps step (restart limit 1e-4). A kick that ends long before the
    # snapshot acts alike in both.
    if {[regexp -nocase {^\s*(ikick)\s+(\S+)\s+(\S+)\s+dc\s+0\s+trrandom\(\s*2\s+(\S+)\s+0\s+(\S+)\s*\)\s*$} $line -> nm a b ts sig]} {
        set ts [spice::need_number "kick step" [string map {p e-12 n e-9} $ts] 1]
        set sig [spice::need_number "kick size" [string map {u e-6 n e-9} $sig] 1]
        expr {srand(1)}
        set pts [list 0 0]
        for {set i 1} {$i * $ts < 20e-9} {incr i} {
            # Box-Muller, seeded: the sequence repeats in every chain
            set g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2 * acos(-1) * rand())}]
            lappend pts [format %.6g [expr {$i * $ts}]] [format %.4g [expr {$sig * $g}]]
        }
        lappend pts [format %.6g [expr {$i * $ts}]] 0
        set line "* kick: the fixture's trrandom(2 $ts 0 $sig) as a seeded PWL over the first 20 ns (pn_chain.tcl)\n$nm $a $b PWL("
        foreach {x y} $pts { append line "\n+ $x $y" }
        append line " )"
        set kicked 1
    }
    set pline $line
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> f]} {
        set f [file normalize $f]
        if {$f in $cellsrc} {
            set copy [file join $out cells [file tail $f]]
            set ftext [spice::read_file $f]
            if {$dtemp != 0} { set ftext [trise::cells $ftext $dtemp $defined] }
            spice::write_file $copy $ftext
            set line ".include $copy"
            set pcopy [file join $out cells_plain [file tail $f]]
            file copy -force $f $pcopy
            set pline ".include $pcopy"
        } elseif {$header ne "" && $f eq $header} {
            # signoff's header at 27 C, its relative paths made absolute
            set htext {}
            foreach hl [split [spice::read_file $header] \n] {
                if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+)(["']?)([^"'\s]+)(["']?)(.*)$} $hl -> pre q1 hf q2 rest]
                        && [file pathtype $hf] eq "relative"} {
                    set hl "$pre$q1[file join [file dirname $header] $hf]$q2$rest"
                }
                lappend htext $hl
            }
            set hcopy [file join $out header_27.spice]
            spice::write_file $hcopy "[trise::at27 [join $htext \n]]\n"
            set line ".include $hcopy"
        }
    } else {
        set line [trise::at27 $line]
    }
    append ctext $line\n
    append ptext $pline\n
}
if {!$kicked} { spice::die "the bench fixture's kick (IKICK ... dc 0 trrandom(2 TS 0 SIGMA)) is not in the circuit; pn_chain.tcl replaces it" }
spice::write_file $circuit $ctext
set circuit_plain [file join $out circuit_plain.cir]
spice::write_file $circuit_plain $ptext
cd $out
# checked: the gm pair, the tail, the buffer and the divider; left out: the static CMOS that drives
# the bank switch gates and the tail's EN buffer, whose channels carry only the microampere currents
# coupled through the gates they hold (5 to 11% departures, of up to 80 uA), and the bank switches
# (peaks::is_bank_switch): on, a switch carries its unit's capacitor current at a VDS of millivolts
# between two fed nodes that swing hundreds of millivolts, so its channel current in the held op
# follows the interpolation of those two voltages rather than the op (3.9% of the current's amplitude
# at the fine bit F2, hi 00, fast_hot, on the extraction: design failures 89); off, it carries none.
# Its noise is set by its gate and node voltages, which are fed at the transient's values.
# Drivers are told apart by their gate's net (peaks::is_driver), so that the schematic and the core's
# flat extraction read alike; the drawn dummies (every terminal on one net) carry no current and are
# left out too.
set devices [device_list]
set devnames {}
set gmgate {}
foreach d $devices {
    lassign $d path kind dn g sn bn
    if {[peaks::is_gm $d]} { dict set gmgate $g "n.$path.n$kind#gp" }
    # the drain split's hv ground switches, like the bank switches, carry their unit's capacitor
    # current at a VDS of millivolts when on (entry 89 of the design failures)
    if {[peaks::is_driver $d] || [peaks::is_bank_switch $d] || [peaks::is_hv_switch $d]} { continue }
    if {$dn eq $g && $g eq $sn} { continue }
    lappend devnames "n.$path.n$kind"
}
# the gm devices' inner gates (behind the model's gate resistance), one a side: GA and GB are held at
# them (below); the side is the device's gate net, the core's pin behind the gate route
foreach {side net} {ga xdut.gac gb xdut.gbc} {
    if {![dict exists $gmgate $net]} { spice::die "no gm device with its gate on $net: [dict keys $gmgate]" }
    set inner($side) [dict get $gmgate $net]
}
# Any other net inside the DUT that reaches one transistor alone, at its gate (no other transistor
# terminal on it: the buffer's AC-coupled gates, the bank switches' gates behind their resistors), is
# fed at that transistor's inner gate, as GA and GB are held at the gm devices': an operating point
# has no displacement current through the gate resistance, so the outer gate's voltage would leave the
# inner one off by the drop the transient has there (hi FF at slow_cold: the buffer's input device
# 2.2% off in the held op, 2.01% in all; 1.86% fed at the inner gates, pn_1m_dbc -123.84 against
# -123.63, 2026-12-21).
set valueof [list "xdut.gac=$inner(ga)" "xdut.gbc=$inner(gb)"]
set use [dict create]
foreach d $devices { lassign $d path kind dn g sn bn; foreach n [list $dn $g $sn] { dict incr use $n } }
foreach d $devices {
    lassign $d path kind dn g sn bn
    if {[peaks::is_gm $d] || [peaks::is_driver $d]} { continue }
    if {[regexp {^xdut\.x[^.]+\.} $g] && [dict get $use $g] == 1} { lappend valueof "$g=n.$path.n$kind#gp" }
}

# --- 0. temperature check (corners away from 27 C) ------------------------------------------------------
# The same short transient of the DCO twice, from the EN-low operating point with the same seeded kick
# and step: the plain circuit at the corner's .temp, and the chain's circuit at 27 C with offsets.
# Frequency and amplitude of v(DA,DB) over the last 20 cycles of each must agree within 0.05% and 0.5%,
# else the run ends here (exit 3) with the two figures printed and no estimate.
set tcheck {}
if {$dtemp != 0} {
    set tck [expr {[dict get $o temp-check-ns] * 1e-9}]
    set sv {v(xdut.da) v(xdut.db)}
    foreach {tag ckt} [list plain $circuit_plain offset $circuit] {
        set d [file join $out temp_$tag.cir]
        set txt [file join $out temp_$tag.txt]
        spice::write_file $d "* temperature check, $tag (written by pn_chain.tcl)\n.include $ckt\n.options method=gear\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\nsave [join $sv { }]\ntran [expr {$step * 1e-12}] $tck 0 [expr {$step * 1e-12}]\nwrdata $txt [join $sv { }]\nquit\n.endc\n.end\n"
        set log [spice::run $d]
        if {![regexp {Doing analysis at TEMP = (\S+)} $log -> tlog]} { spice::die "temperature check: no analysis temperature in [file tail [file rootname $d]].log" }
        set want [expr {$tag eq "plain" ? $ctemp : 27.0}]
        if {abs($tlog - $want) > 1e-6} { spice::die "temperature check: the $tag run ran at $tlog C, not $want C" }
        set w [spice::read_wrdata $txt $tck $sv]
        set t [dict get $w time]
        set vd [spice::diff [dict get $w v(xdut.da)] [dict get $w v(xdut.db)]]
        set cr [spice::crossings $t $vd 1]
        if {[llength $cr] < 25} { spice::die "temperature check: [llength $cr] rising crossings in the $tag run (need 25); give a longer --temp-check-ns" }
        set per [expr {([lindex $cr end] - [lindex $cr end-20]) / 20.0}]
        dict set tcheck $tag [list [expr {1.0 / $per}] [spice::amplitude $t $vd [lindex $cr end-20] [lindex $cr end]]]
        file delete $txt
    }
    lassign [dict get $tcheck plain] fp ap
    lassign [dict get $tcheck offset] fo ao
    set tc_f [expr {100.0 * ($fo - $fp) / $fp}]
    set tc_a [expr {100.0 * ($ao - $ap) / $ap}]
    set tclines [list "temp_check_freq_pct = [format %.4f $tc_f]" "temp_check_amp_pct = [format %.4f $tc_a]" \
        "# temperature check: corner $cname at $ctemp C; plain .temp [format %.6f [expr {$fp / 1e9}]] GHz [format %.6f $ap] V, 27 C with offsets ([format %+g $dtemp] K) [format %.6f [expr {$fo / 1e9}]] GHz [format %.6f $ao] V; last 20 cycles of [dict get $o temp-check-ns] ns at [dict get $o step-ps] ps"]
    if {abs($tc_f) > 0.05 || abs($tc_a) > 0.5} {
        puts [join $tclines \n]
        puts stderr "pn_chain.tcl: temperature check failed: the circuit at 27 C with offsets departs from the plain .temp run by [format %.4f $tc_f]% in frequency (limit 0.05%) and [format %.4f $tc_a]% in amplitude (limit 0.5%); no estimate"
        exit 3
    }
}
if {[dict get $o temp-check-only]} {
    if {[llength $tcheck]} { puts [join $tclines \n] } else { puts "# temperature: corner $cname at 27 C, no offsets, no temperature check" }
    exit 0
}

# --- 1. node capacitances ------------------------------------------------------------------------------
# the circuit with the tank's inductors at 1 H: fixture lines copied, the tank file replaced
set tankfile [file join $out cells tank.sp]
set ctext ""
foreach line [split [spice::read_file $circuit] \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> f] && [file normalize $f] eq [file normalize $tankfile]} {
        set line ".include [file join $out tank_open.sp]"
    }
    append ctext $line\n
}
set ttext ""
foreach line [split [spice::read_file $tankfile] \n] {
    if {[regexp -nocase {^\s*(l\S+)\s+(\S+)\s+(\S+)\s+\S+\s*$} $line -> nm a b]} { set line "$nm $a $b 1" }
    append ttext $line\n
}
spice::write_file [file join $out tank_open.sp] "* cells/tank.sp with every inductor at 1 H (written by pn_chain.tcl)\n$ttext"
spice::write_file [file join $out circuit_copen.cir] $ctext
set f4 4e9
spice::write_file [file join $out cnode.cir] [join [list \
    "* node capacitances at the EN operating point, inductors open (written by pn_chain.tcl)" \
    ".include [file join $out circuit_copen.cir]" \
    "ipncp 0 xdut.dac dc 0 ac 0" "ipncn xdut.dbc 0 dc 0 ac 0" \
    "ipngp 0 xdut.gac dc 0 ac 0" "ipngn xdut.gbc 0 dc 0 ac 0" \
    "ipnct 0 xdut.t dc 0 ac 0" \
    ".options method=gear" \
    ".control" "set num_threads=1" "alterparam en_ac=1" "reset" \
    "op" "echo pnc_op" "print v(en)" \
    "alter @ipncp\[acmag\] = 1" "alter @ipncn\[acmag\] = 1" \
    "ac lin 1 $f4 $f4" "let yc = imag(1 / v(xdut.dac))" "echo pnc_da" "print yc" \
    "alter @ipncp\[acmag\] = 0" "alter @ipncn\[acmag\] = 0" "alter @ipngp\[acmag\] = 1" "alter @ipngn\[acmag\] = 1" \
    "ac lin 1 $f4 $f4" "let yc = imag(1 / v(xdut.gac))" "echo pnc_ga" "print yc" \
    "alter @ipngp\[acmag\] = 0" "alter @ipngn\[acmag\] = 0" "alter @ipnct\[acmag\] = 1" \
    "ac lin 1 $f4 $f4" "let yc = imag(1 / v(xdut.t))" "echo pnc_t" "print yc" \
    ".endc" ".end"] \n]\n
set log [spice::run [file join $out cnode.cir]]
set cnode [dict create]
set sect ""
foreach line [split $log \n] {
    if {[regexp {^pnc_(\S+)} $line -> sect]} { continue }
    if {$sect in {da ga t} && [regexp {^\s*yc\s*=\s*(\S+)} $line -> y]} {
        dict set cnode $sect [expr {[spice::need_number "capacitance of $sect" $y 1] / (2 * acos(-1) * $f4)}]
    }
}
foreach n {da ga t} {
    if {![dict exists $cnode $n]} { spice::die "node capacitance run: no admittance of $n (log cnode.log)" }
}
if {![regexp {v\(en\)\s*=\s*(\S+)} $log -> ven] || $ven < 0.5} { spice::die "node capacitance run: not at the EN operating point (log cnode.log)" }
set runs0 $spice::runs
set secs0 $spice::seconds

# --- 2. ISF ---------------------------------------------------------------------------------------------
proc child {script args} {
    global tclsh here
    set rc [catch {exec $tclsh [file join $here $script] {*}$args 2>@1} res opts]
    if {$rc} {
        set line [lindex [lsearch -all -inline -regexp [split $res \n] {error:}] end]
        if {$line eq ""} { set line [lindex [split [string trim $res] \n] end] }
        spice::die "[file rootname $script]: [string trim $line]"
    }
    set figs [dict create]
    set notes {}
    foreach l [split $res \n] {
        if {[regexp {^(\S+) = (\S+)$} $l -> k v]} { dict set figs $k $v }
        if {[string match "# *" $l]} { lappend notes $l }
    }
    return [list $figs $notes]
}
set isfdir [file join $out isf]
# The nodes that store the tank's charge are taken on the drawn core's side of the routes (DAC DBC GAC
# GBC, and T): charges are injected there and the noise step holds them. The tank's side (DA DB GA GB,
# and the loop probes' GAT GBT) joins them through the routes' tens of pH and hundredths of an ohm and
# is left free: holding both sides, or feeding one while holding the other, put two DC sources across
# a route (the held op then read the gm devices 15% off their transient current).
set inject "xdut.dac=[dict get $cnode da] xdut.gac=[dict get $cnode ga] xdut.t=[dict get $cnode t]"
set isfargs [list --circuit $circuit --pos xdut.da --neg xdut.db --inject $inject \
    --mirror "xdut.dac=xdut.dbc xdut.gac=xdut.gbc" --settle-ns [dict get $o settle-ns] --cycles 20 \
    --phases 32 --dq [dict get $o dq] --out $isfdir --step-ps $step --options "method=gear" \
    --lin-phases [dict get $o lin-phases] --settle-check report --pulse-frac [dict get $o pulse-frac]]
if {[dict get $o coarse-ps] > 0} { lappend isfargs --coarse-ps [dict get $o coarse-ps] --fine-ns [dict get $o fine-ns] }
if {[dict get $o node-cycles] ne ""} { lappend isfargs --node-cycles [dict get $o node-cycles] }
lappend isfargs --phase-step [dict get $o phase-step]
if {$power} { lappend isfargs --supply vdd=vdd }
if {[dict get $o reuse-settle]} { lappend isfargs --reuse-settle 1 }
lassign [child isf.tcl {*}$isfargs] fi notes
foreach k {f0_ghz isf_rms_xdut_dac isf_rms_xdut_gac isf_rms_xdut_t settle_err_pct isf_runs isf_core_seconds} {
    if {![dict exists $fi $k]} { spice::die "isf.tcl printed no $k" }
}

# --- 3. phase noise -------------------------------------------------------------------------------------
set fp [dict create]
if {!$isfonly} {
    set curveargs [expr {[dict get $o curve] ne "" ? [list --curve [dict get $o curve]] : {}}]
    lassign [child pn.tcl --circuit $circuit --isf $isfdir --hold "xdut.dac xdut.dbc xdut.gac xdut.gbc xdut.t" \
        --feed all --free "xdut.gat xdut.gbt xdut.da xdut.db xdut.ga xdut.gb" --devices $devnames --offsets "1e5 1e6 3e6" \
        --value-of $valueof {*}$curveargs \
        --out [file join $out pn] --op-check report] fp pnotes
    set notes [concat $notes $pnotes]
}

# --- figures --------------------------------------------------------------------------------------------
set runs [expr {$spice::runs + [dict get $fi isf_runs] + ($isfonly ? 0 : [dict get $fp pn_runs])}]
set secs [expr {$spice::seconds + [dict get $fi isf_core_seconds]}]
if {!$isfonly} { set secs [expr {$secs + [dict get $fp pn_core_seconds]}] }
set lines {}
if {!$isfonly} {
    foreach {k name} {pn_100k_dbc pn_100k_dbc pn_1m_dbc pn_1m_dbc pn_3m_dbc pn_3m_dbc} {
        lappend lines "$name = [dict get $fp $k]"
    }
}
if {!$isfonly} {
    # attribution (FC5): each at 1 MHz, normalised as pn_1m_dbc; names in the "# pn_1m_topN" lines
    foreach k {pn_1m_white_dbc pn_1m_flicker_dbc pn_1m_lf_excess_dbc pn_1m_top1_dbc pn_1m_top2_dbc pn_1m_top3_dbc
            pn_1m_top4_dbc pn_1m_top5_dbc pn_f0_top1_dbc pn_f0_top2_dbc pn_f0_top3_dbc pn_f0_top4_dbc pn_f0_top5_dbc
            pn_attribution_sum_ratio} {
        if {[dict exists $fp $k]} { lappend lines "$k = [dict get $fp $k]" }
    }
}
lappend lines "f0_ghz = [dict get $fi f0_ghz]"
foreach {n node} {da dac ga gac t t} { lappend lines "isf_rms_$n = [dict get $fi isf_rms_xdut_$node]" }
lappend lines "settle_err_pct = [dict get $fi settle_err_pct]"
if {$power} { lappend lines "p_mw = [dict get $fi supply_power_mw]" }
if {[llength $tcheck]} { lappend lines {*}[lrange $tclines 0 1] }
lappend lines "chain_runs = $runs"
lappend lines "chain_core_seconds = [format %.1f $secs]"
# the rest as comments (never name = number, which signoff would take as figures)
lappend lines "# chain: range $range, code [format 0x%02X $code], corner $cname, step [dict get $o step-ps] ps, settle [dict get $o settle-ns] ns[expr {[dict get $o coarse-ps] > 0 ? " at [dict get $o coarse-ps] ps, then [dict get $o fine-ns] ns at the step" : ""}], node cycles '[dict get $o node-cycles]' of 20, dq [dict get $o dq] C"
lappend lines "# node capacitance (pF): DA [format %.4f [expr {[dict get $cnode da] * 1e12}]], GA [format %.4f [expr {[dict get $cnode ga] * 1e12}]], T [format %.4f [expr {[dict get $cnode t] * 1e12}]]"
foreach k {settle_fine_err_pct settle_fine_vs_coarse_pct vamp_v isf_mean_xdut_dac isf_mean_xdut_gac isf_mean_xdut_t restart_err_period isf_lin_change_pct isf_sec_per_short_run isf_settle_seconds} {
    if {[dict exists $fi $k]} { lappend lines "# isf: $k [dict get $fi $k]" }
}
foreach k {pn_held_op_err_pct pn_lf_share_100k pn_lf_share_1m pn_lf_share_3m pn_flicker_share_100k pn_flicker_share_1m pn_flicker_share_3m pn_fed_nodes pn_free_nodes pn_checked_devices pn_sec_per_run} {
    if {[dict exists $fp $k]} { lappend lines "# pn: $k [dict get $fp $k]" }
}
if {!$isfonly && [dict get $o curve] ne ""} { lappend lines "# curve: L(f) over .noise [dict get $o curve] in [file join $out pn curve.csv]" }
if {[llength $tcheck]} {
    lappend lines [lindex $tclines 2]
} else {
    lappend lines "# temperature: corner $cname at 27 C, no offsets, no temperature check"
}
foreach n $notes { if {![string match "# estimate*" $n]} { lappend lines $n } }
set bad {}
if {[dict get $fi settle_err_pct] > 0.1} { lappend bad "not settled (settle_err_pct [dict get $fi settle_err_pct] > 0.1)" }
if {!$isfonly && [dict get $fp pn_held_op_err_pct] > 2} { lappend bad "held op departs from the transient by [dict get $fp pn_held_op_err_pct]% (> 2%)" }
if {!$isfonly} {
    lappend lines "# estimate: ISF by charge injection and .noise at 32 held states, normalised to 4 GHz; not a periodic-steady-state noise analysis"
}
puts [join $lines \n]
if {[llength $bad]} {
    puts stderr "pn_chain.tcl: not a valid estimate: [join $bad {; }]"
    exit 2
}
