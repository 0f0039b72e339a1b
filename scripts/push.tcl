#!/usr/bin/env tclsh
# push.tcl: frequency pushing against the phase-noise chain's attribution (architecture, "Phase noise
# estimate", item 7; finding FC5). Called by make push, after make pn on the same range, code and corner.
#
#   tclsh scripts/push.tcl --range lo|hi --code 0x00..0xFF [--corner NAME] [--chain DIR]
#       [--gate xdut.xtail.xmt] [--source NAME] [--dv 0.004] [--settle-ns 60] [--after 32] [--out DIR]
#       [--phases 8] [--fm 1e6]
#
# The chain (scripts/pn_chain.tcl, output DIR, by default build/pn/RANGE_CODE_CORNER) names each
# device's share of L(1 MHz) (pn/attribution.tsv). A low-frequency source reaches the tank through a
# slow node; the tail's filtered gate NG is the one this DCO has (the bias diode, the filter's rppd and
# the mirror devices all act through the tail device's gate). Here:
# 1. K = df/dx, x the gate voltage of the device --gate (the tail device MT by default): a copy of the
#    chain's cells with a DC source in series with that gate pin (zero, so that the circuit is the
#    chain's), two transients from the EN-low operating point at the chain's step and corner, the
#    source stepped at --settle-ns by +dv in one and -dv in the other (a ramp of 0.1 ns); f and the gate
#    voltage over the last 20 cycles of --after cycles after the step. K = (f+ - f-) / (x+ - x-): the
#    gate moves by less than dv (the gate's charge comes partly from the filter capacitor) and the
#    slow drift of the unsettled bias is common to both runs and cancels.
# 2. S_x: .noise of the gate's node voltage at fm, at --phases of the chain's held states (its
#    pn/held_K.cir decks, every 32/phases-th), with every device's contribution (a points-per-summary
#    count); S_x of the source is the mean of its own contribution's square, the node's total beside it.
# 3. L_push = 10 log10(K^2 S_x / (2 fm^2)) - 20 log10(f0 / 4 GHz), for the source and for the node's
#    total, beside the chain's share of the same source at fm (its total_1m in attribution.tsv: white
#    near f0, flicker and low-frequency excess). They must agree within 2 dB.
# --source: a contributor of attribution.tsv; default the largest low-frequency one at fm (flicker plus
# low-frequency excess). It must reach the gate: its share of S_x at least half of the node's total,
# else the pushing at this gate does not measure it and the run ends with an error.
# Measured (make pn, then make push: hi 0xFF, typ, 2026-12-21, chain of 8 ps settling and 2 ps):
#   the chain's largest low-frequency contributor at 1 MHz: the filter's rppd xdut.xtail.xrf, -113.16
#   dBc/Hz, all of it low-frequency excess of its thermal noise (its 1/f part -185.98); pushing MT's
#   gate: f+ 4.360900 GHz at 0.515827 V, f- 4.366028 GHz at 0.510922 V (+-4 mV steps; the gate moves
#   0.61 of the step, the rest taken by the filter capacitor), K = -1.045 GHz/V; S_x of xrf at NG
#   1.211e-17 V^2/Hz of 1.458e-17 in all: L_push -112.55 dBc/Hz, 0.62 dB above the chain's share;
#   the node's total -111.74 against the chain's whole -111.97. 400 core-seconds (two 67 ns
#   transients at 2 ps, 8 noise runs).
#   hi 0x00, typ (make push CODE=0x00): the same source (-116.08 dBc/Hz in the chain), K = -0.607
#   GHz/V (f+ 3.560281 GHz at 0.515790 V, f- 3.563296 GHz at 0.510823 V), S_x 1.206e-17 of
#   1.452e-17 V^2/Hz: L_push -115.53 dBc/Hz, 0.56 dB above; node total -114.72 against -114.79.
# Prints push_k_mhz_per_mv, push_sx_v2_hz, push_node_sx_v2_hz, push_l_dbc, push_node_l_dbc,
# push_chain_share_dbc, push_diff_db, push_core_seconds. Exit: 0; 1 on bad input or a failed
# simulation; 2 when the figures are printed and the two differ by more than 2 dB.

set here [file dirname [file normalize [info script]]]
source [file join $here dco.tcl]
source [file join $here peaks.tcl]
set spice::prog push.tcl

set o [spice::parse_opts $argv {
    {range string "" "!lo or hi"}
    {code string "" "!0x00 to 0xFF"}
    {corner string typ "corner name"}
    {chain dir "" "output folder of the chain (default build/pn/RANGE_CODE_CORNER)"}
    {gate string xdut.xtail.xmt "transistor whose gate is pushed"}
    {source string "" "contributor of the chain's attribution (default the largest low-frequency one)"}
    {dv posnumber 0.004 "step of the gate's series source in V"}
    {settle-ns posnumber 60 "transient before the step in ns"}
    {after posint 32 "cycles after the step (the last 20 measured)"}
    {phases posint 8 "held states for the noise density"}
    {fm posnumber 1e6 "offset frequency in Hz"}
    {out dir "" "output folder (default CHAIN/push)"}
}]
set range [dict get $o range]
set band [dco::band $range]
set code [dco::code [dict get $o code]]
set cname [dict get $o corner]
set c [dco::corner $cname]
set chain [dict get $o chain]
if {$chain eq ""} { set chain [file join $dco::root build pn [format %s_%02X_%s $range $code $cname]] }
foreach f {circuit.cir isf/state pn/attribution.tsv pn/held_0.cir} {
    if {![file readable [file join $chain $f]]} {
        spice::die "no chain output '[file join $chain $f]'; run make pn RANGE=$range CODE=[format 0x%02X $code] CORNER=$cname first (or give --chain)"
    }
}
set out [dict get $o out]
if {$out eq ""} { set out [file join $chain push] }
dco::rundir $out
set st [spice::read_file [file join $chain isf state]]
set f0c [dict get $st f0]
set stepps [expr {[dict get $st tstep] * 1e12}]
set fm [dict get $o fm]
set phases [dict get $st phases]
set nph [dict get $o phases]
if {$phases % $nph} { spice::die "--phases: $nph does not divide the chain's $phases" }

# --- the source: largest low-frequency contributor at fm ------------------------------------------
set rows [split [string trim [spice::read_file [file join $chain pn attribution.tsv]]] \n]
set head [split [lindex $rows 0] \t]
proc oname {f} {
    foreach {unit div} {g 1e9 m 1e6 k 1e3} {
        if {$f >= $div} { return [string trimright [string trimright [format %.3f [expr {$f / $div}]] 0] .]$unit }
    }
    return $f
}
set on [oname $fm]
foreach k [list flicker_$on lf_excess_$on total_$on] {
    set idx($k) [lsearch -exact $head $k]
    if {$idx($k) < 0} { spice::die "attribution.tsv has no column $k; the chain ran without the offset $fm" }
}
set share [dict create]
set best ""
foreach r [lrange $rows 1 end] {
    set r [split $r \t]
    set nm [lindex $r 0]
    dict set share $nm [lindex $r $idx(total_$on)]
    set lf [expr {[lindex $r $idx(flicker_$on)] + [lindex $r $idx(lf_excess_$on)]}]
    if {$best eq "" || $lf > $bestlf} { set best $nm; set bestlf $lf }
}
set src [string tolower [dict get $o source]]
if {$src eq ""} { set src $best }
if {![dict exists $share $src]} { spice::die "--source: '$src' is not a contributor of the chain's attribution; the largest low-frequency one is $best" }

# --- the gate: its node, and a copy of the cells with a series source at the pin -----------------------
set gate [string tolower [dict get $o gate]]
set cellfiles [lsort [glob -directory [file join $chain cells] *.sp]]
set devs [peaks::devices $cellfiles bhandclip xdut [dco::dut_nets]]
set dev [lsearch -inline -index 0 $devs $gate]
if {$dev eq ""} { spice::die "--gate: no transistor '$gate'; e.g. [join [lrange [lmap d $devs {lindex $d 0}] 0 5] { }]" }
set gnode [lindex $dev 3]
set inst [lindex [split $gate .] end]
# the subcircuit that holds the instance: down the path from the DUT (xdut, a bhandclip)
set defs [peaks::subckts $cellfiles]
set sub bhandclip
foreach p [lrange [split $gate .] 1 end-1] {
    set next ""
    foreach w [lindex [dict get $defs $sub] 1] {
        if {[lindex $w 0] eq $p} { foreach x [lrange $w 1 end] { if {[string first = $x] < 0} { set next $x } } }
    }
    if {$next eq "" || ![dict exists $defs $next]} { spice::die "--gate: no instance '$p' in subcircuit '$sub'" }
    set sub $next
}
file mkdir [file join $out cells]
set hits 0
foreach f $cellfiles {
    set txt {}
    set cur ""
    foreach line [split [spice::read_file $f] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> nm]} { set cur [string tolower $nm] }
        if {[regexp -nocase {^\s*\.ends} $line]} { set cur "" }
        if {$cur eq $sub && [regexp -nocase "^\\s*($inst)\\s+(\\S+)\\s+(\\S+)\\s+(.*)$" $line -> nm d g rest]} {
            set line "$nm $d push_g $rest\n* the gate's series source of push.tcl (a run's .param sets the step)\nvpush push_g $g PWL(0 0 {push_t0} 0 {push_t1} {push_dv})"
            incr hits
        }
        lappend txt $line
    }
    spice::write_file [file join $out cells [file tail $f]] [join $txt \n]
}
if {$hits != 1} { spice::die "--gate: instance '$inst' found $hits times in subcircuit '$sub'" }
# the vector of the pushed gate: the gate node's path with push_g as its last name
set pnode [join [concat [lrange [split $gnode .] 0 end-1] push_g] .]
set ctext ""
foreach line [split [spice::read_file [file join $chain circuit.cir]] \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> f] && [file dirname $f] eq [file join $chain cells]} {
        set line ".include [file join $out cells [file tail $f]]"
    }
    append ctext $line\n
}
spice::write_file [file join $out circuit_push.cir] $ctext

# --- 1. K from two stepped transients ----------------------------------------------------------------
cd $out
set ts [expr {[dict get $o settle-ns] * 1e-9}]
set T0 [expr {1.0 / $f0c}]
set tend [expr {$ts + [dict get $o after] * $T0}]
set dv [dict get $o dv]
set sv [list v(xdut.da) v(xdut.db) v($pnode)]
set meas [dict create]
foreach sgn {1 -1} {
    set tag [expr {$sgn > 0 ? "up" : "down"}]
    set d [file join $out push_$tag.cir]
    set txt [file join $out push_$tag.txt]
    set a [expr {$sgn * $dv}]
    spice::write_file $d "* frequency pushing, gate of $gate stepped by $a V at [dict get $o settle-ns] ns (written by push.tcl)\n.include [file join $out circuit_push.cir]\n.param push_t0=$ts push_t1=[expr {$ts + 1e-10}] push_dv=$a\n.options method=gear\n.control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\nsave [join $sv { }]\ntran [expr {$stepps * 1e-12}] $tend 0 [expr {$stepps * 1e-12}]\nwrdata $txt [join $sv { }]\nquit\n.endc\n.end\n"
    spice::run $d
    set w [spice::read_wrdata $txt $tend $sv]
    set t [dict get $w time]
    set vd [spice::diff [dict get $w v(xdut.da)] [dict get $w v(xdut.db)]]
    set cr [spice::crossings $t $vd 1]
    set cr [lmap x $cr {if {$x > $ts} {set x} else continue}]
    if {[llength $cr] < 22} { spice::die "push run $tag: [llength $cr] rising crossings after the step (need 22)" }
    set ta [lindex $cr end-20]
    set tb [lindex $cr end]
    # the gate's mean over the window (trapezoid)
    set sum 0.0
    set vg [dict get $w v($pnode)]
    for {set j 1} {$j < [llength $t]} {incr j} {
        set t1 [lindex $t [expr {$j - 1}]]; set t2 [lindex $t $j]
        if {$t1 < $ta || $t2 > $tb} { continue }
        set sum [expr {$sum + 0.5 * ($t2 - $t1) * ([lindex $vg [expr {$j - 1}]] + [lindex $vg $j])}]
    }
    dict set meas $tag [list [expr {20.0 / ($tb - $ta)}] [expr {$sum / ($tb - $ta)}]]
    file delete $txt
}
lassign [dict get $meas up] fu xu
lassign [dict get $meas down] fd xd
if {abs($xu - $xd) < 1e-6} { spice::die "the gate did not move: x+ - x- = [format %.3g [expr {$xu - $xd}]] V" }
set K [expr {($fu - $fd) / ($xu - $xd)}]
set f0 [expr {0.5 * ($fu + $fd)}]

# --- 2. S_x at the gate from .noise at the chain's held states --------------------------------------------
set sx_src 0.0
set sx_all 0.0
set n 0
for {set k 0} {$k < $phases} {incr k [expr {$phases / $nph}]} {
    set deck [spice::read_file [file join $chain pn held_$k.cir]]
    set i [string first ".control" $deck]
    if {$i < 0} { spice::die "held state $k of the chain: no .control block" }
    set d [file join $out noise_$k.cir]
    spice::write_file $d "[string range $deck 0 [expr {$i - 1}]].control\nset num_threads=1\nop\nnoise v($gnode) vpnin lin 1 $fm $fm 1\necho pushmark\nprint all\n.endc\n.end\n"
    set log [spice::run $d]
    set sect 0
    set tot ""
    set mine 0.0
    foreach line [split $log \n] {
        if {[string match pushmark* $line]} { set sect 1; continue }
        if {!$sect} { continue }
        if {[regexp {^\s*onoise_spectrum\s*=\s*(\S+)} $line -> v]} { set tot [spice::need_number "noise at $gnode" $v] }
        if {[regexp {^\s*onoise_([a-z])\.(\S+)\s*=\s*(\S+)\s*$} [string tolower $line] -> letter path v]} {
            # a device's total: n.PATH.INNER (a kit subcircuit's OSDI device) or r.PATH
            set cn $path
            if {$letter eq "n"} { set cn [join [lrange [split $path .] 0 end-1] .] }
            if {$cn eq $src} { set mine [expr {$mine + $v * $v}] }
        }
    }
    if {$tot eq ""} { spice::die "held state $k: no noise density at $gnode (log [file tail [file rootname $d]].log)" }
    set sx_all [expr {$sx_all + $tot * $tot}]
    set sx_src [expr {$sx_src + $mine}]
    incr n
}
set sx_all [expr {$sx_all / $n}]
set sx_src [expr {$sx_src / $n}]
if {$sx_src < 0.5 * $sx_all && [dict get $o source] ne ""} {
    spice::die "--source: $src makes [format %.1f [expr {100 * $sx_src / $sx_all}]]% of the noise at $gnode; push a gate it reaches"
}

# --- 3. L_push against the chain's share --------------------------------------------------------------
set norm [expr {-20.0 * log10($f0c / 4e9)}]
proc ldbc {S fm norm} { return [expr {$S > 0 ? 10.0 * log10($S / (2.0 * $fm * $fm)) + $norm : -999.0}] }
set lp [ldbc [expr {$K * $K * $sx_src}] $fm $norm]
set ln [ldbc [expr {$K * $K * $sx_all}] $fm $norm]
set lc [expr {[dict get $share $src] > 0 ? 10.0 * log10([dict get $share $src] / (2.0 * (2 * acos(-1) * $fm) ** 2)) + $norm : -999.0}]
set diff [expr {$lp - $lc}]
puts "push_k_mhz_per_mv = [format %.5f [expr {$K / 1e9}]]"
puts "push_sx_v2_hz = [format %.4e $sx_src]"
puts "push_node_sx_v2_hz = [format %.4e $sx_all]"
puts "push_l_dbc = [format %.2f $lp]"
puts "push_node_l_dbc = [format %.2f $ln]"
puts "push_chain_share_dbc = [format %.2f $lc]"
puts "push_diff_db = [format %.2f $diff]"
puts "push_core_seconds = [format %.1f $spice::seconds]"
puts "# push: source $src (the chain's largest low-frequency contributor at [oname $fm]: $best), through the gate of $gate at $gnode; range $range, code [format 0x%02X $code], corner $cname, step $stepps ps"
puts "# push: f+ [format %.6f [expr {$fu / 1e9}]] GHz at gate [format %.6f $xu] V, f- [format %.6f [expr {$fd / 1e9}]] GHz at [format %.6f $xd] V (steps of +-$dv V at [dict get $o settle-ns] ns, last 20 of [dict get $o after] cycles); K [format %.4g $K] Hz/V"
puts "# push: S_x of $src at $gnode [format %.4e $sx_src] V^2/Hz of [format %.4e $sx_all] (mean over $n held states of the chain); L = 10 log10(K^2 S_x / (2 fm^2)), normalised to 4 GHz"
if {abs($diff) > 2.0} {
    puts stderr "push.tcl: pushing and the chain's share differ by [format %.2f $diff] dB (limit 2 dB)"
    exit 2
}
