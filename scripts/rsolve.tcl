#!/usr/bin/env tclsh
# rsolve.tcl: the resistance of one net of an RC extraction between two sets of device terminals
# (architecture, "Layout": where signoff's RC extraction reads a wrong resistance, this solve of the
# extracted net stands in). The net's pieces are NET and NET__* (signoff's names with parasitics =
# "rc"); its resistors are those with both ends on those pieces. The FROM terminals are held at 1 V,
# the TO terminals grounded, every other piece of the net free; ngspice solves the operating point and
# R = 1 V / the current. Each set holds the terminals on the net of every device that one of its specs
# selects (a MOS's drain and source only, never its bulk), or the net's port (the piece named NET):
#   port                the pin
#   MODEL               every device of that model (sg13_lv_nmos, cap_cmim, rppd, ...)
#   MODEL:GATE          a MOS of that model whose gate lies on net GATE (its pieces GATE, GATE__*)
#   MODEL:GATE:L        the same with that drawn length (l=1u)
#   MODEL.g, MODEL.g:GATE:L, ...   a MOS's gate terminal instead of its drain and source
# Several specs in one set are comma-separated. The terminals of a set are held together (each
# finger's contact at one potential), which is what a path's R between two device groups means here.
#   tclsh scripts/rsolve.tcl NETLIST NET FROM TO [DIR]
# On the core's RC extraction (build/extracted/core.spice after `signoff extract signoff/core.toml
# core`), the drawing of 290f8a3 (design failures 131 to 135):
#   T    sg13_hv_nmos sg13_lv_nmos:xtail_enb2             2.41 ohm  the gm sources to ME's drains
#   xtail_nd sg13_lv_nmos:xtail_enb2 sg13_lv_nmos:xtail_ng  28.7 ohm  ME's sources to MT's drains
#   VSS  sg13_lv_nmos:xtail_ng:1u port                    18.4 ohm  MT's sources to the VSS pin
#   xbp_xu_c3_xa cap_cmim sg13_lv_nmos                    124.5 ohm C3's x node, MIMs to switch
#   GA   port sg13_hv_nmos.g                              22.8 ohm  the GA pin to the gm gates
# Prints r_ohm, then the counts: from_terminals, to_terminals, resistors (in the part of the net
# that joins FROM and TO), and largest_r_ohm with its two pieces (a comment line). DIR: where the
# deck and its log go (default a folder under build/rsolve). Exit 1 (one line on stderr) when the
# net, a set or a path is missing, or ngspice fails.
source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval rsolve {}

# Parses a flat extracted subcircuit: returns a dict with resistors (list of {name a b ohm}) and
# devices (list of {name nodes model params}), continuation lines joined, comments dropped.
proc rsolve::parse {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $lines]} { lset lines end "[lindex $lines end] $rest" }
            continue
        }
        lappend lines $line
    }
    set res {}
    set devs {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} { continue }
        set w [regexp -all -inline {\S+} $line]
        switch -- [string tolower [string index $line 0]] {
            r {
                if {[llength $w] < 4} { continue }
                set v [string map -nocase {meg e6 k e3 m e-3} [lindex $w 3]]
                if {![string is double -strict $v]} { spice::die "resistor [lindex $w 0]: value '[lindex $w 3]' is not a number" }
                lappend res [list [lindex $w 0] [lindex $w 1] [lindex $w 2] $v]
            }
            x {
                set nodes {}
                set params {}
                foreach t [lrange $w 1 end] {
                    if {[string first = $t] >= 0} { lappend params $t } else { lappend nodes $t }
                }
                set model [lindex $nodes end]
                lappend devs [list [lindex $w 0] [lrange $nodes 0 end-1] $model $params]
            }
        }
    }
    return [dict create resistors $res devices $devs]
}

# true when node is a piece of net (net itself, or net__*)
proc rsolve::on_net {node net} {
    expr {$node eq $net || [string match "${net}__*" $node]}
}

# The terminals (pieces of net) that one spec selects among the devices.
proc rsolve::terminals {parsed net spec} {
    if {$spec eq "port"} { return [list $net] }
    set parts [split $spec :]
    lassign $parts model gate len
    set term ds
    if {[regexp {^(.+)\.g$} $model -> m]} { set model $m; set term g }
    if {[llength $parts] > 3 || $model eq ""} { spice::die "spec '$spec' is not port, MODEL\[.g\], MODEL\[.g\]:GATE or MODEL\[.g\]:GATE:L" }
    set out {}
    foreach d [dict get $parsed devices] {
        lassign $d name nodes m params
        if {$m ne $model} { continue }
        set mos [regexp {nmos|pmos} $m]
        if {$mos} {
            if {[llength $nodes] != 4} { continue }
            if {$gate ne "" && ![on_net [lindex $nodes 1] $gate]} { continue }
            if {$len ne "" && [lsearch -exact $params "l=$len"] < 0} { continue }
            set cand [expr {$term eq "g" ? [list [lindex $nodes 1]] : [list [lindex $nodes 0] [lindex $nodes 2]]}]
        } else {
            if {$gate ne "" || $term eq "g"} { spice::die "spec '$spec': a gate is given for a device without one" }
            set cand $nodes
        }
        foreach n $cand { if {[on_net $n $net]} { lappend out $n } }
    }
    return $out
}

proc rsolve::set_terminals {parsed net specs} {
    set out {}
    foreach s [split $specs ,] {
        set t [terminals $parsed $net [string trim $s]]
        if {![llength $t]} { spice::die "net $net: spec '[string trim $s]' selects no terminal on the net" }
        lappend out {*}$t
    }
    return [lsort -unique $out]
}

# The deck of the solve: the net's resistors joined to FROM and TO, FROM pieces held at 1 V through
# 0 V sources from one node, TO pieces grounded through 0 V sources. Returns {deck count largest}.
proc rsolve::deck {parsed net from to} {
    # the part of the net that joins FROM: a breadth-first walk over the net's resistors
    array set adj {}
    set nres {}
    foreach r [dict get $parsed resistors] {
        lassign $r name a b ohm
        if {![on_net $a $net] || ![on_net $b $net]} { continue }
        lappend nres $r
        lappend adj($a) $b
        lappend adj($b) $a
    }
    set seen [dict create]
    set queue $from
    foreach n $from { dict set seen $n 1 }
    while {[llength $queue]} {
        set n [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {![info exists adj($n)]} { continue }
        foreach m $adj($n) {
            if {![dict exists $seen $m]} { dict set seen $m 1; lappend queue $m }
        }
    }
    foreach n $to {
        if {[lsearch -exact $from $n] >= 0} { spice::die "net $net: piece $n is both a FROM and a TO terminal (no resistance between them)" }
        if {![dict exists $seen $n]} { spice::die "net $net: TO terminal $n is not joined to FROM by the net's resistors" }
    }
    set lines [list "* rsolve: net $net" ".options gmin=1e-15"]
    set count 0
    set largest {0 "" ""}
    foreach r $nres {
        lassign $r name a b ohm
        if {![dict exists $seen $a]} { continue }
        incr count
        lappend lines "R$count $a $b $ohm"
        if {$ohm > [lindex $largest 0]} { set largest [list $ohm $a $b] }
    }
    lappend lines "VSRC RSOLVE_SRC 0 1"
    set i 0
    foreach n $from { lappend lines "VF[incr i] RSOLVE_SRC $n 0" }
    set i 0
    foreach n $to { lappend lines "VT[incr i] $n 0 0" }
    lappend lines ".control" "set num_threads=1" "op" "print -i(vsrc)" ".endc" ".end"
    return [list [join $lines \n]\n $count $largest]
}

# Solves: returns a dict r_ohm from_terminals to_terminals resistors largest
proc rsolve::solve {netlist net fromspec tospec dir} {
    set parsed [parse [spice::read_file $netlist]]
    set from [set_terminals $parsed $net $fromspec]
    set to [set_terminals $parsed $net $tospec]
    lassign [deck $parsed $net $from $to] text count largest
    file mkdir $dir
    set path [file join $dir rsolve.sp]
    spice::write_file $path $text
    set log [file join $dir rsolve.log]
    if {[catch {exec {*}[spice::ngspice_cmd] -b $path > $log 2>@1} err]} { spice::die "ngspice failed on $path: [lindex [split $err \n] 0]" }
    set i ""
    foreach line [split [spice::read_file $log] \n] {
        if {[regexp {^-i\(vsrc\)\s*=\s*(\S+)} $line -> i]} { break }
    }
    if {$i eq "" || ![string is double -strict $i] || $i <= 0} { spice::die "no current in $log" }
    return [dict create r_ohm [expr {1.0 / $i}] from_terminals [llength $from] to_terminals [llength $to] \
        resistors $count largest $largest]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set spice::prog rsolve.tcl
    if {[llength $argv] < 4 || [llength $argv] > 5} { spice::die "usage: rsolve.tcl NETLIST NET FROM TO \[DIR\]" }
    lassign $argv netlist net from to dir
    if {![file readable $netlist]} { spice::die "no readable netlist '$netlist'" }
    if {$dir eq ""} { set dir [file join [file dirname [file dirname [file normalize [info script]]]] build rsolve $net] }
    set r [rsolve::solve $netlist $net $from $to $dir]
    puts "r_ohm = [format %.4g [dict get $r r_ohm]]"
    puts "from_terminals = [dict get $r from_terminals]"
    puts "to_terminals = [dict get $r to_terminals]"
    puts "resistors = [dict get $r resistors]"
    lassign [dict get $r largest] ohm a b
    puts "# largest resistor in the path's part of the net: [format %.4g $ohm] ohm, $a to $b"
}
