#!/usr/bin/env tclsh
# pex_merge.tcl: the core's extracted netlist with parallel devices merged, for simulation.
#   tclsh layout/pex_merge.tcl IN.spice OUT.spice
# IN is Magic's C-only extraction as `signoff extract signoff/core.toml core` writes it (one flat
# subcircuit: every finger, unit and dummy its own instance, and every wiring capacitance). Identical
# devices in parallel (same kind, same nets, same w and l; a MOS's drain and source may be swapped)
# become one instance with m = their count, as the schematic writes them: the simulation is the same,
# with one device model instead of many (the gm pair's 2 x 20 fingers, the tail's 110 fingers, the bank
# switches' fingers), which is what made the raw extraction several times slower than the schematic.
# A merged MOS takes the mean of its instances' junction areas and perimeters (ad as pd ps), so that m
# times them is their sum. Resistors and every other line pass through unchanged, and so do the
# capacitors but for the smallest couplings (below). Run by `make pex`; the output stays under build/
# (never committed).
proc die {msg} { puts stderr "pex_merge: $msg"; exit 1 }
if {[llength $argv] != 2} { die "usage: pex_merge.tcl IN.spice OUT.spice" }
lassign $argv in out
if {[catch {open $in} f]} { die "cannot read $in" }
set lines [split [read $f] \n]; close $f
set mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set order {}; set groups [dict create]; set body {}; set head {}; set tail {}; set where head
set nsub 0; set ndev 0
foreach line $lines {
    set w [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $w 0]] eq ".subckt"} { incr nsub; lappend head $line; set where body; continue }
    if {[string tolower [lindex $w 0]] eq ".ends"} { set where tail; lappend tail $line; continue }
    if {$where ne "body" || [string toupper [string index $line 0]] ne "X"} { lappend $where $line; continue }
    # X<name> nets... kind key=value...
    set nets {}; set params [dict create]
    foreach t [lrange $w 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params [string tolower $k] $v } else { lappend nets $t }
    }
    set kind [lindex $nets end]; set nets [lrange $nets 0 end-1]
    if {[dict exists $params m]} { set m [dict get $params m]; dict unset params m } else { set m 1 }
    if {![string is integer -strict $m]} { die "[lindex $w 0]: m = '$m' is not a whole number" }
    set swap 0
    if {$kind in $mos} {
        if {[llength $nets] != 4} { die "[lindex $w 0]: a transistor with [llength $nets] nets" }
        lassign $nets d g s b
        if {[string compare $d $s] > 0} { set nets [list $s $g $d $b]; set swap 1 }
    }
    set geo {}
    foreach k [lsort [dict keys $params]] {
        if {$k in {ad as pd ps}} { continue }
        lappend geo $k=[dict get $params $k]
    }
    set key [list $kind $nets $geo]
    if {![dict exists $groups $key]} { lappend order $key; dict set groups $key {} }
    set j {}
    foreach k {ad as pd ps} { lappend j [expr {[dict exists $params $k] ? [dict get $params $k] : ""}] }
    if {$swap} { set j [list [lindex $j 1] [lindex $j 0] [lindex $j 3] [lindex $j 2]] }
    dict lappend groups $key [list $m $j]
    incr ndev
}
if {$nsub != 1} { die "$in holds $nsub subcircuits, not one" }
# SPICE numbers with a scale suffix (1.9p, 10.38u) to a double
proc num {v} {
    array set s {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkgt])?$} $v -> x suf]} {
        if {$suf eq ""} { return [expr {double($x)}] }
        return [expr {$x * $s([string tolower $suf])}]
    }
    die "cannot read the number '$v'"
}
set outl $head
set i 0
foreach key $order {
    lassign $key kind nets geo
    set mt 0; set sums {0 0 0 0}; set have {1 1 1 1}
    foreach inst [dict get $groups $key] {
        lassign $inst m j
        incr mt $m
        for {set k 0} {$k < 4} {incr k} {
            if {[lindex $j $k] eq ""} { lset have $k 0; continue }
            lset sums $k [expr {[lindex $sums $k] + $m * [num [lindex $j $k]]}]
        }
    }
    set extra {}
    foreach k {ad as pd ps} s $sums h $have {
        if {$h && $kind in $mos} { lappend extra $k=[format %.6g [expr {$s / $mt}]] }
    }
    set line "XM$i [join $nets] $kind [join $geo] [join $extra]"
    if {$mt > 1} { append line " m=$mt" }
    lappend outl $line
    incr i
}
# coupling capacitances under 1 fF between two signal nets (neither VSS nor VDD) are split to ground,
# each net keeping the whole value: of 1286 couplings, 1143 are that small and together they made the
# default sparse solver's matrix fill in (factoring 45 times slower than the schematic's), which the
# phase-noise chain must use (ngspice's snapshot reload crashed under KLU). The 143 couplings of 1 fF
# and more stay as they are.
set kept {}; set split 0
foreach line $body {
    set w [regexp -all -inline {\S+} $line]
    if {[string toupper [string index $line 0]] eq "C" && [llength $w] == 4} {
        lassign $w name a b v
        set rails {VSS VDD 0}
        if {$a ni $rails && $b ni $rails && [num $v] < 1e-15} {
            lappend kept "${name}a $a VSS $v" "${name}b $b VSS $v"
            incr split
            continue
        }
    }
    lappend kept $line
}
set body $kept
set outl [concat $outl $body $tail]
set o [open $out w]
puts $o "* [file tail $out]: [file tail $in] with its $ndev devices merged into $i and $split couplings under 1 fF split to ground (layout/pex_merge.tcl; generated, not committed)"
puts $o [join $outl \n]
close $o
puts "pex_merge: $ndev devices in, $i out, $split couplings under 1 fF split to ground, written $out"
