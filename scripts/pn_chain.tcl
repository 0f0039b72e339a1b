#!/usr/bin/env tclsh
# pn_chain.tcl: the ISF and phase-noise chain on the DCO at one range and code (architecture, "Phase
# noise estimate: ISF and noise"; DR8 to DR10). Called by make isf, make pn, the pn_* benches and
# scripts/fom.tcl.
#
#   tclsh scripts/pn_chain.tcl --range lo|hi --code 0x00..0xFF [--corner NAME] [--isf-only 1] [--out DIR]
#       [--step-ps 4] [--settle-ns 230] [--dq 5e-15] [--lin-phases 8] [--power 1]
#
# Under signoff (a command bench; SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set,
# cwd the project root): the kit header is $SIGNOFF_HEADER, the cells $SIGNOFF_NETLIST, the output
# folder $SIGNOFF_DIR, and --corner is not given. Otherwise: the header of --corner (default typ)
# from dco.tcl, the cells from cells/*.sp, output in build/pn/RANGE_CODE_CORNER. ngspice runs in the
# output folder, which gets the kit's .spiceinit (OSDI models).
#
# Steps (each ngspice run counted in chain_runs and chain_core_seconds):
# 1. Node capacitances for q_max = C V_amp: one .op and .ac at 4 GHz at the EN operating point with
#    the tank's inductors made 1 H (open at 4 GHz): C = Im(Y)/w of the node, DA and GA driven in
#    antiphase with DB and GB (the per-side capacitance of the differential mode), T alone. Only the
#    printed ISF scale depends on them: the noise weights Gamma/q_max are dphi/dq.
# 2. isf.tcl: settle from the EN-low op, snapshot at a rising crossing of v(DA,DB), 1 reference and
#    32 injection runs for each of xdut.da, xdut.ga, xdut.t (DB and GB mirrored, half a period later),
#    20 cycles a run; linearity (DR9) on every 4th phase of DA, repeated at 2 dq (8 runs).
# 3. pn.tcl (unless --isf-only): at each of the 32 phases, DA DB GA GB T held by ideal sources whose
#    currents, weighted by Gamma/q_max, make the output; every other node (bank switch nodes x, y, n,
#    the buffer's gates, VB, NB, the tail's filtered gate NG, the divider, the MIM internal nodes)
#    fed in DC only through 100 H: the op then reproduces the transient's node voltages, while above
#    a few hundred Hz those nodes are free, so the noise of devices behind a capacitor reaches the
#    tank instead of a holding source. The held-op check compares the channel current [ids] of all
#    89 transistors with the transient's (2%, pn.tcl); it does not cover the device models' internal
#    nodes (only through the currents), the resistors, the capacitive currents, or junction currents.
#
# Step size (hi 0xFF, typ, settle 230 ns, this script's defaults otherwise), measured on this machine:
#   step   isf_rms_da  isf_rms_ga  isf_rms_t  pn_1m_dbc  core s
#   (filled in by the step study; see the report in docs)
# Budget (DR10): see chain_runs and chain_core_seconds; the architecture's aim is about 100 short runs
# and <= 6 core-minutes at a corner.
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
    {step-ps posnumber 4 "largest time step of every transient in ps"}
    {settle-ns posnumber 230 "settling transient in ns"}
    {dq posnumber 5e-15 "injected charge in C"}
    {lin-phases posint 8 "phases of the linearity check"}
    {power int 0 "1: also print p_mw, the supply power over the settled window"}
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
set cellfiles {}
if {$cellfile ne ""} { lappend cellfiles $cellfile } else {
    foreach cell $dco::cells { lappend cellfiles [file join $dco::root cells $cell.sp] }
}
foreach f {tank bhandclip} { lappend cellfiles [file join $dco::root cells $f.sp] }
set devs [peaks::devices $cellfiles bhandclip xdut {VDD 0 IBIAS EN BAND C3 C2 C1 C0 F3 F2 F1 F0 LOIP LOIN LOQP LOQN}]
set devnames [lmap d $devs {string cat n. [lindex $d 0] .n [lindex $d 1]}]

dco::rundir $out
set circuit [file join $out circuit.cir]
dco::circuit $circuit $band $code $header $cellfile $c
cd $out

# --- 1. node capacitances ------------------------------------------------------------------------------
# the circuit with the tank's inductors at 1 H: fixture lines copied, the tank file replaced
set tankfile [file join $dco::root cells tank.sp]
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
    --lin-phases [dict get $o lin-phases] --settle-check report]
if {$power} { lappend isfargs --supply vdd=vdd }
lassign [child isf.tcl {*}$isfargs] fi notes
foreach k {f0_ghz isf_rms_xdut_da isf_rms_xdut_ga isf_rms_xdut_t settle_err_pct isf_runs isf_core_seconds} {
    if {![dict exists $fi $k]} { spice::die "isf.tcl printed no $k" }
}

# --- 3. phase noise -------------------------------------------------------------------------------------
set fp [dict create]
if {!$isfonly} {
    lassign [child pn.tcl --circuit $circuit --isf $isfdir --hold "xdut.da xdut.db xdut.ga xdut.gb xdut.t" \
        --feed all --free "xdut.gat xdut.gbt" --devices $devnames --offsets "1e5 1e6 3e6" \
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
