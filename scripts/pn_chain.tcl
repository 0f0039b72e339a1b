#!/usr/bin/env tclsh
# pn_chain.tcl: the ISF and phase-noise chain on the DCO at one range and code (architecture, "Phase
# noise estimate: ISF and noise"; DR8 to DR10). Called by make isf, make pn, the pn_* benches and
# scripts/fom.tcl.
#
#   tclsh scripts/pn_chain.tcl --range lo|hi --code 0x00..0xFF [--corner NAME] [--isf-only 1] [--out DIR]
#       [--step-ps 2] [--settle-ns 230] [--dq 2e-14] [--lin-phases 8] [--pulse-frac 0.01] [--power 1]
#       [--reuse-settle 1]
#
# Under signoff (a command bench; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set,
# cwd the project root): the kit header is $SIGNOFF_HEADER, the cells $SIGNOFF_NETLIST, the output
# folder $SIGNOFF_DIR, and --corner is not given. Otherwise: the header of --corner (default typ)
# from dco.tcl, the cells from cells/*.sp, output in build/pn/RANGE_CODE_CORNER. ngspice runs in the
# output folder, which gets the kit's .spiceinit (OSDI models).
#
# Steps (each ngspice run counted in chain_runs and chain_core_seconds):
# 0. The cells are copied into out/cells and the circuit includes the copies: every run restarts
#    from a snapshot of the settled circuit, which only loads into that same circuit, and a cell
#    edited while the chain runs would otherwise reach the later runs.
#    The fixture's trrandom kick is replaced by a seeded Gaussian PWL of the same size and step over
#    the first 20 ns (see below): it ends long before the snapshot, so restored runs and the
#    unperturbed continuation see the same circuit.
# 1. Node capacitances for q_max = C V_amp: one .op and .ac at 4 GHz at the EN operating point with
#    the tank's inductors made 1 H (open at 4 GHz): C = Im(Y)/w of the node, DA and GA driven in
#    antiphase with DB and GB (the per-side capacitance of the differential mode), T alone. Only the
#    printed ISF scale depends on them: the noise weights Gamma/q_max are dphi/dq.
# 2. isf.tcl: settle from the EN-low op (230 ns), snapshot at a rising crossing of v(DA,DB), one
#    plain restored run for the restart check (1e-4 of a period), one reference run and 32 injection
#    runs (dq in a T/100 pulse) for each of xdut.da, xdut.ga, xdut.t (DB and GB mirrored, half a
#    period later), 22 periods a run; the reference and injection runs carry all 32 pulses' corners
#    so that they take the same steps. Linearity (DR9) judged on the rms over every 4th phase of DA,
#    repeated at 2 dq (8 runs instead of 32).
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
#    The held-op check (pn.tcl, 2%) compares the channel current [ids] of 49 transistors with the
#    transient's: gm pair, tail, bank switches, buffer, divider. Not covered: the static CMOS that
#    holds the bank switch gates and the tail's EN buffer (40 devices, whose channels carry only
#    microamperes coupled through the gates they hold; 5 to 11% off), the device models' other inner
#    nodes (only through the currents), resistors, capacitive currents, junction currents.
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
# Budget (DR10): about 100 short runs and <= 6 core-minutes at a corner was the aim. This chain makes
# 142 runs (1 capacitance, names, settling, restart check, reference, 96 injections, 8 linearity,
# 33 noise) and costs about 1480 core-seconds (25 core-minutes) at 2 ps: a run of 22 periods about
# 10 s, the 230 ns settling run about 390 s, the 33 noise runs about 30 s. It does not hold; the
# phases (32), the cycles (20) and the settling window (two 20-cycle windows 200 ns apart) are fixed
# by the method, the linearity runs are cut to 8, and 4 ps, 1031 core-seconds, misses the ISF by
# 0.5 to 0.8 dB.
# Settling: with 230 ns, settle_err_pct comes out at 0.38 to 0.47% against 0.1%: the tail's filtered
# gate NG keeps drifting with the filter's time constant (about 0.8 us); a 1 us transient (cells of
# 19:09) still read 0.20%, NG 13 mV lower than at 25 ns. The chain then prints its figures and exits 2.
#
# Prints: pn_100k_dbc pn_1m_dbc pn_3m_dbc (normalised to 4 GHz) f0_ghz isf_rms_da isf_rms_ga isf_rms_t
# settle_err_pct chain_runs chain_core_seconds (and p_mw with --power 1), then the "# estimate" line.
# Exit status: 0; 1 on bad input or a failed simulation (one line on stderr, no figure); 2 when the
# figures are printed but the circuit did not settle (settle_err_pct > 0.1) or the held op departs
# from the transient by more than 2% (the run is then not a valid estimate).

set here [file dirname [file normalize [info script]]]
source [file join $here dco.tcl]
source [file join $here peaks.tcl]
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
}
set o [spice::parse_opts $argv $spec]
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
    set cname $::env(SIGNOFF_CORNER)
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set cellfile [file normalize $::env(SIGNOFF_NETLIST)]
    foreach f [list $header $cellfile] {
        if {![file readable $f]} { spice::die "no readable file '$f' (from the signoff environment)" }
    }
    set c ""
    set out [file normalize $::env(SIGNOFF_DIR)]
} else {
    set cname [dict get $o corner]
    if {$cname eq ""} { set cname typ }
    set c [dco::corner $cname]
    set header ""
    set cellfile ""
    set out [file join $dco::root build pn [format %s_%02X_%s $range $code $cname]]
}
if {[dict get $o out] ne ""} { set out [dict get $o out] }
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
file mkdir [file join $out cells]
set ctext ""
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
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> f]} {
        set f [file normalize $f]
        if {[string match [file join $dco::root cells]/* $f] || $f eq $cellfile} {
            set copy [file join $out cells [file tail $f]]
            file copy -force $f $copy
            set line ".include $copy"
        }
    }
    append ctext $line\n
}
if {!$kicked} { spice::die "the bench fixture's kick (IKICK ... dc 0 trrandom(2 TS 0 SIGMA)) is not in the circuit; pn_chain.tcl replaces it" }
spice::write_file $circuit $ctext
cd $out
# checked: the gm pair, the tail, the bank switches, the buffer and the divider; left out: the static
# CMOS that drives the bank switch gates and the tail's EN buffer, whose channels carry only the
# microampere currents coupled through the gates they hold (5 to 11% departures, of up to 80 uA)
set devnames {}
foreach d [device_list] {
    set path [lindex $d 0]
    if {[regexp {^xdut\.(xbp|xbs)\.xm[np][12]_} $path] || [regexp {^xdut\.xtail\.xi} $path]} { continue }
    lappend devnames "n.$path.n[lindex $d 1]"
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
    "ipncp 0 xdut.da dc 0 ac 0" "ipncn xdut.db 0 dc 0 ac 0" \
    "ipngp 0 xdut.ga dc 0 ac 0" "ipngn xdut.gb 0 dc 0 ac 0" \
    "ipnct 0 xdut.t dc 0 ac 0" \
    ".options method=gear" \
    ".control" "set num_threads=1" "alterparam en_ac=1" "reset" \
    "op" "echo pnc_op" "print v(en)" \
    "alter @ipncp\[acmag\] = 1" "alter @ipncn\[acmag\] = 1" \
    "ac lin 1 $f4 $f4" "let yc = imag(1 / v(xdut.da))" "echo pnc_da" "print yc" \
    "alter @ipncp\[acmag\] = 0" "alter @ipncn\[acmag\] = 0" "alter @ipngp\[acmag\] = 1" "alter @ipngn\[acmag\] = 1" \
    "ac lin 1 $f4 $f4" "let yc = imag(1 / v(xdut.ga))" "echo pnc_ga" "print yc" \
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
set inject "xdut.da=[dict get $cnode da] xdut.ga=[dict get $cnode ga] xdut.t=[dict get $cnode t]"
set isfargs [list --circuit $circuit --pos xdut.da --neg xdut.db --inject $inject \
    --mirror "xdut.da=xdut.db xdut.ga=xdut.gb" --settle-ns [dict get $o settle-ns] --cycles 20 \
    --phases 32 --dq [dict get $o dq] --out $isfdir --step-ps $step --options "method=gear" \
    --lin-phases [dict get $o lin-phases] --settle-check report --pulse-frac [dict get $o pulse-frac]]
if {$power} { lappend isfargs --supply vdd=vdd }
if {[dict get $o reuse-settle]} { lappend isfargs --reuse-settle 1 }
lassign [child isf.tcl {*}$isfargs] fi notes
foreach k {f0_ghz isf_rms_xdut_da isf_rms_xdut_ga isf_rms_xdut_t settle_err_pct isf_runs isf_core_seconds} {
    if {![dict exists $fi $k]} { spice::die "isf.tcl printed no $k" }
}

# --- 3. phase noise -------------------------------------------------------------------------------------
set fp [dict create]
if {!$isfonly} {
    lassign [child pn.tcl --circuit $circuit --isf $isfdir --hold "xdut.da xdut.db xdut.ga xdut.gb xdut.t" \
        --feed all --free "xdut.gat xdut.gbt" --devices $devnames --offsets "1e5 1e6 3e6" \
        --value-of "xdut.ga=n.xdut.xgm.xm1.nsg13_hv_nmos#gp xdut.gb=n.xdut.xgm.xm2.nsg13_hv_nmos#gp" \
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
lappend lines "f0_ghz = [dict get $fi f0_ghz]"
foreach n {da ga t} { lappend lines "isf_rms_$n = [dict get $fi isf_rms_xdut_$n]" }
lappend lines "settle_err_pct = [dict get $fi settle_err_pct]"
if {$power} { lappend lines "p_mw = [dict get $fi supply_power_mw]" }
lappend lines "chain_runs = $runs"
lappend lines "chain_core_seconds = [format %.1f $secs]"
# the rest as comments (never name = number, which signoff would take as figures)
lappend lines "# chain: range $range, code [format 0x%02X $code], corner $cname, step [dict get $o step-ps] ps, settle [dict get $o settle-ns] ns, dq [dict get $o dq] C"
lappend lines "# node capacitance (pF): DA [format %.4f [expr {[dict get $cnode da] * 1e12}]], GA [format %.4f [expr {[dict get $cnode ga] * 1e12}]], T [format %.4f [expr {[dict get $cnode t] * 1e12}]]"
foreach k {vamp_v isf_mean_xdut_da isf_mean_xdut_ga isf_mean_xdut_t restart_err_period isf_lin_change_pct isf_sec_per_short_run isf_settle_seconds} {
    if {[dict exists $fi $k]} { lappend lines "# isf: $k [dict get $fi $k]" }
}
foreach k {pn_held_op_err_pct pn_flicker_share_100k pn_flicker_share_1m pn_flicker_share_3m pn_fed_nodes pn_free_nodes pn_checked_devices pn_sec_per_run} {
    if {[dict exists $fp $k]} { lappend lines "# pn: $k [dict get $fp $k]" }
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
