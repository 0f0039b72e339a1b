#!/usr/bin/env tclsh
# fom.tcl: figure of merit at the end codes of both ranges (row fom_spread, stretch, typ).
#
#   tclsh scripts/fom.tcl [--corner NAME] [--out DIR] [--jobs 1] [--codes "lo 0x00 lo 0xFF hi 0x00 hi 0xFF"]
#       [--curve "dec 20 1e4 1e7"] [--cells FILE]
#
# A command bench under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER set; cwd
# the project root; --corner not given); outside signoff the corner is --corner (default typ) and
# the output build/fom/CORNER. For each of lo 0x00, lo 0xFF, hi 0x00, hi 0xFF it runs
# scripts/pn_chain.tcl --power 1 in its own subfolder: the phase-noise chain, and the power of the
# whole IP, -mean(i(VDD)) x VDD over the last 20 cycles of the chain's settling transient before its
# snapshot (EN up at 1 ns from the EN-low operating point, as in benches/power.sp; the window ends at
# 250 ns by default, the end of the 2 ps stage after 230 ns at 8 ps, against 40 to 60 ns in power.sp).
#   fom_<range>_<code> = -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW)
# with L at the code's own f0 (pn_1m_dbc is normalised to 4 GHz, so L = pn_1m_dbc + 20 log10(f0/4 GHz)).
#   spread_db = highest fom less lowest.
# Cost: four chains (chain_runs and chain_core_seconds of each are printed as comments).
# --jobs N: N chains at once (each one ngspice thread, one run at a time); --codes: some of the four
# (spread_db only with all four); --curve SWEEP: each chain also writes its whole L(f) curve
# (pn_chain.tcl --curve, in SUBFOLDER/pn/curve.csv; scripts/ds_runs.tcl for the datasheet); --cells:
# pn_chain.tcl's, outside signoff.
# Exit status: 1 when a chain fails (its error line is passed on, no figure); 2 when the figures are
# printed but a chain was not a valid estimate (not settled, or held op off by more than 2%).

set here [file dirname [file normalize [info script]]]
source [file join $here dco.tcl]
set spice::prog fom.tcl

set o [spice::parse_opts $argv {
    {corner string "" "corner name (not under signoff)"}
    {out dir "" "output folder"}
    {jobs posint 1 "chains at once"}
    {codes string "lo 0x00 lo 0xFF hi 0x00 hi 0xFF" "range and code pairs, some of the four end codes"}
    {curve string "" "a .noise sweep (dec N F1 F2): each chain's whole L(f) curve (pn_chain.tcl --curve)"}
    {cells file "" "one file holding every leaf cell (pn_chain.tcl --cells; not under signoff)"}
    {netlist string signoff "signoff, schematic or extracted (pn_chain.tcl --netlist; not under signoff)"}
}]
if {[dict get $o curve] ne ""} { spice::sweep --curve [dict get $o curve] }
set codes [dict get $o codes]
set all {lo 0x00 lo 0xFF hi 0x00 hi 0xFF}
if {[llength $codes] == 0 || [llength $codes] % 2} { spice::die "--codes: '$codes' is not range and code pairs; valid: some of '$all'" }
set seen {}
foreach {range code} $codes {
    set key [expr {$range in {lo hi} && [regexp -nocase {^0x(00|ff)$} $code] ? [string tolower "${range}_[string range $code 2 end]"] : ""}]
    if {$key eq "" || $key in $seen} { spice::die "--codes: '$range $code' is not one of the end codes, or given twice; valid pairs: $all" }
    lappend seen $key
}
set signoff [expr {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""}]
set chainargs {}
if {$signoff} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} { spice::die "under signoff SIGNOFF_DIR must be set too" }
    if {[dict get $o corner] ne ""} { spice::die "--corner: not given under signoff (the corner is SIGNOFF_CORNER)" }
    set out [file normalize $::env(SIGNOFF_DIR)]
    if {[dict get $o cells] ne ""} { spice::die "--cells: not given under signoff (the cells are SIGNOFF_NETLIST)" }
    if {[dict get $o netlist] ne "signoff"} { spice::die "--netlist: not given under signoff (the cells are SIGNOFF_NETLIST)" }
} else {
    set cname [dict get $o corner]
    if {$cname eq ""} { set cname typ }
    dco::corner $cname
    set out [file join $dco::root build fom $cname]
    lappend chainargs --corner $cname
    if {[dict get $o cells] ne ""} {
        if {[dict get $o netlist] ne "signoff"} { spice::die "--cells and --netlist: give one" }
        lappend chainargs --cells [dict get $o cells]
    } else {
        lappend chainargs --netlist [dict get $o netlist]
    }
}
if {[dict get $o curve] ne ""} { lappend chainargs --curve [dict get $o curve] }
if {[dict get $o out] ne ""} { set out [dict get $o out] }
file mkdir $out

set tclsh [info nameofexecutable]
set fom [dict create]
set notes {}
set status 0
# the chains, --jobs at once; each one's figures in KEY.out, its error lines in KEY.err
set tasks {}
foreach {range code} $codes {
    set key [format %s_%02x $range [expr {$code}]]
    lappend tasks [list $key [list $tclsh [file join $here pn_chain.tcl] --range $range --code $code {*}$chainargs \
        --power 1 --out [file join $out $key]] [file join $out $key.out] [file join $out $key.err]]
}
set st [dco::pool [dict get $o jobs] $tasks]
foreach {range code} $codes {
    set key [format %s_%02x $range [expr {$code}]]
    set res [spice::read_file [file join $out $key.out]]
    set err [string trim [spice::read_file [file join $out $key.err]]]
    set code_rc [dict get $st $key]
    set rc [expr {$code_rc != 0}]
    if {$rc && $code_rc ne "2"} {
        spice::die "chain $range $code: [lindex [split $err \n] end]"
    }
    if {$code_rc eq "2"} {
        set status 2
        lappend notes "# $range $code: $err"
    }
    set f [dict create]
    foreach l [split $res \n] { if {[regexp {^(\S+) = (\S+)$} $l -> k v]} { dict set f $k $v } }
    foreach k {pn_1m_dbc f0_ghz p_mw chain_runs chain_core_seconds} {
        if {![dict exists $f $k]} { spice::die "chain $range $code printed no $k" }
    }
    set f0 [expr {[dict get $f f0_ghz] * 1e9}]
    set L [expr {[dict get $f pn_1m_dbc] + 20 * log10($f0 / 4e9)}]
    set p [dict get $f p_mw]
    if {$p <= 0} { spice::die "chain $range $code: supply power $p mW is not positive" }
    dict set fom $key [expr {-$L + 20 * log10($f0 / 1e6) - 10 * log10($p)}]
    lappend notes [format "# %s %s: f0 %.4f GHz, L(1 MHz) %.2f dBc/Hz at f0, P %.3f mW, %s runs, %s core s" \
        $range $code [dict get $f f0_ghz] $L $p [dict get $f chain_runs] [dict get $f chain_core_seconds]]
}
set vals [dict values $fom]
dict for {k v} $fom { puts "fom_$k = [format %.2f $v]" }
if {[llength $vals] == 4} {
    puts "spread_db = [format %.2f [expr {[tcl::mathfunc::max {*}$vals] - [tcl::mathfunc::min {*}$vals]}]]"
} else {
    lappend notes "# spread: not printed, [llength $vals] of the four end codes run (--codes)"
}
puts [join $notes \n]
puts "# estimate: phase noise from the ISF chain (scripts/pn_chain.tcl); power over the chain's settled window"
exit $status
