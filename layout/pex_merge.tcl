#!/usr/bin/env tclsh
# pex_merge.tcl: the core's extracted netlist with parallel devices merged, for simulation.
#   tclsh layout/pex_merge.tcl IN.spice OUT.spice
# IN is Magic's C-only extraction as `signoff extract signoff/core_c.toml core` writes it (one flat
# subcircuit: every finger, unit and dummy its own instance, and every wiring capacitance). Identical
# devices in parallel (same kind, same nets, same w and l; a MOS's drain and source may be swapped)
# become one instance with m = their count, as the schematic writes them: the simulation is the same,
# with one device model instead of many (the gm pair's 2 x 20 fingers, the tail's 110 fingers, the bank
# switches' fingers), which is what made the raw extraction several times slower than the schematic.
# A merged MOS takes the mean of its instances' junction areas and perimeters (ad as pd ps), so that m
# times them is their sum. Resistors and every other line pass through unchanged; the wiring
# capacitance is merged as described below it (one capacitor a pair of nets, floating nets taken out,
# couplings that carry no signal split to ground). Run by `make pex`; the output stays under build/
# (never committed).
# Cost and sameness, power bench at typ (hi FF, 60 ns, KLU; ngspice alone, CPU seconds, on the layout
# of 2026-12-21 07:55): schematic 61.3 s; the merge of devices and of couplings under 1 fF alone
# 97.0 s (p_mw 23.6028, carrier 3.92350 GHz); with the capacitors merged and the floating nets taken
# out 80.7 s (the same figures to the last digit); with the static and stiff couplings split 57.9 s
# (p_mw 23.6004, carrier 3.92356 GHz: -0.010% and +0.0015%).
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
set i 0; set ndrop 0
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
    # a shorted dummy (every terminal on one net) carries nothing: LVS drops it, and so does the merge
    if {$kind in $mos && [llength [lsort -unique $nets]] == 1} { incr ndrop; continue }
    set line "XM$i [join $nets] $kind [join $geo] [join $extra]"
    if {$mt > 1} { append line " m=$mt" }
    lappend outl $line
    incr i
}
set ndevout $i
# Wiring capacitance. Magic writes one capacitor a pair of nets (1752 in the layout of 2026-12-21), and
# it keeps every floating piece of metal as a net of its own (124 of them, each tied to ground through
# 1e15 ohm by signoff): each is a node of the matrix that the schematic does not have. The first two
# steps leave the circuit as it is:
#  - one capacitor a pair of nets: what is split to ground below is summed into one capacitor a net
#    (the first merge wrote two capacitors for each split coupling, 3067 lines in all);
#  - a floating net (no device on it, not a port, only capacitors and its 1e15 ohm) is taken out by the
#    star-mesh transform, which is exact for capacitors: its k capacitors C1..Ck become Ci Cj / sum(C)
#    between each pair of its neighbours (charge conserved; its 1e15 ohm and zero initial charge give no
#    other term);
#  - a coupling of under 1 fF between two signal nets (neither VSS nor VDD) is split to ground, each net
#    keeping the whole value: such couplings made the default sparse solver's matrix fill in (factoring
#    45 times slower than the schematic's), which the phase-noise chain must use (ngspice's snapshot
#    reload crashed under KLU);
#  - a coupling that carries no signal is split to ground the same way, whatever its size (static and
#    stiff nets, below).
set rails {VSS VDD 0}
set cap [dict create]       ;# {a b} (a < b) -> C
set adj [dict create]       ;# net -> list of neighbours by capacitance
set devnets [dict create]
set rest {}
set ports [lrange [regexp -all -inline {\S+} [lindex $head end]] 2 end]
foreach p $ports { dict set devnets $p 1 }
foreach o $outl { foreach t [lrange [regexp -all -inline {\S+} $o] 1 end] { if {[string first = $t] < 0} { dict set devnets $t 1 } } }
set ncap 0
proc addc {a b v} {
    global cap adj
    if {$a eq $b || $v == 0.0} return
    if {[string compare $a $b] > 0} { lassign [list $a $b] b a }
    if {![dict exists $cap [list $a $b]]} {
        dict set cap [list $a $b] 0.0
        dict lappend adj $a $b; dict lappend adj $b $a
    }
    dict set cap [list $a $b] [expr {[dict get $cap [list $a $b]] + $v}]
}
proc getc {a b} {
    global cap
    if {[string compare $a $b] > 0} { lassign [list $a $b] b a }
    dict get $cap [list $a $b]
}
proc dropc {a b} {
    global cap adj
    if {[string compare $a $b] > 0} { lassign [list $a $b] b a }
    dict unset cap [list $a $b]
    dict set adj $a [lsearch -all -inline -not -exact [dict get $adj $a] $b]
    dict set adj $b [lsearch -all -inline -not -exact [dict get $adj $b] $a]
}
set rfloat {}
foreach line $body {
    set w [regexp -all -inline {\S+} $line]
    set c0 [string toupper [string index $line 0]]
    if {$c0 eq "C" && [llength $w] == 4} { lassign $w - a b v; addc $a $b [num $v]; incr ncap; continue }
    if {$c0 eq "R" && [llength $w] == 4 && [lindex $w 2] eq "0" && [num [lindex $w 3]] >= 1e12} {
        dict set rfloat [lindex $w 1] $line; continue
    }
    lappend rest $line
}
# nets with no device, no port and no other element: floating, taken out fewest neighbours first
foreach line $rest { foreach t [lrange [regexp -all -inline {\S+} $line] 1 end] { dict set devnets $t 1 } }
set float {}
dict for {n nb} $adj { if {![dict exists $devnets $n] && $n ni $rails} { lappend float $n } }
set nfloat 0
while {[llength $float]} {
    set best ""; set bk 1e9
    foreach n $float { set k [llength [dict get $adj $n]]; if {$k < $bk} { set bk $k; set best $n } }
    set float [lsearch -all -inline -not -exact $float $best]
    set nb [dict get $adj $best]
    set cs [lmap j $nb { getc $best $j }]
    set tot 0.0; foreach c $cs { set tot [expr {$tot + $c}] }
    foreach j $nb { dropc $best $j }
    dict unset adj $best
    for {set i 0} {$i < [llength $nb]} {incr i} {
        for {set k [expr {$i + 1}]} {$k < [llength $nb]} {incr k} {
            addc [lindex $nb $i] [lindex $nb $k] [expr {[lindex $cs $i] * [lindex $cs $k] / $tot}]
        }
    }
    dict unset rfloat $best
    incr nfloat
}
set kept $rest
dict for {n l} $rfloat { lappend kept $l }
# Static and stiff nets. The couplings that carry the oscillation are those of the nets it runs on (the
# tank nets, T and ND, the banks' inner nodes and switch gates); a coupling between two nets that carry
# none of it, or from any net to a stiff one, passes no signal, and split to ground it leaves each net
# its capacitance: such couplings are most of the matrix's off-diagonal terms that the schematic lacks.
#   static: the core's digital and bias pins and the nets of its bias and drive circuits (patterns
#     below), and every net that reaches the rest of the circuit only through resistors from static
#     nets (the segments of the tail's RF);
#   stiff: the digital pins, which the level above holds, and every net with 1 pF or more of MIM to a
#     rail (NG with 65 pF, NB with 2 pF): NG's largest coupling to a net that carries the oscillation,
#     51 fF from ND, moves it by 0.08% of ND's swing; NB has none of 1 fF or more. IBIAS is static but
#     not stiff (the mirror diode's node, some kohm at 8 GHz): its couplings to ND and the like stay.
set static_pat {BAND C3 C2 C1 C0 F3 F2 F1 F0 IBIAS NB *_ng *_g_* *_bx_* *_bn_* *_vm *_vl}
set stiff_pin {BAND C3 C2 C1 C0 F3 F2 F1 F0}
# EN and its buffers switch in a run (EN rises at 1 ns): their couplings stay whatever the other net;
# split, they moved the power bench's p_mw by 0.35% (their couplings reach NB, 2 pF behind 10 kohm)
set switching {EN *_enb1 *_enb2 *_enb3}
proc matches {n pats} { foreach p $pats { if {[string match $p $n]} { return 1 } }; return 0 }
set static [dict create]; set stiff [dict create]
set mim [dict create]; set rnets [dict create]; set other [dict create]
foreach o $outl {
    set w [regexp -all -inline {\S+} $o]
    if {[string toupper [string index $o 0]] ne "X"} continue
    set nets {}; set par [dict create]
    foreach t [lrange $w 1 end] { if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set par $k $v } else { lappend nets $t } }
    set kind [lindex $nets end]; set nets [lrange $nets 0 end-1]
    if {$kind eq "cap_cmim"} {
        lassign $nets a b
        set c [expr {1.5e-15 * [num [dict get $par w]] * 1e6 * [num [dict get $par l]] * 1e6 * ([dict exists $par m] ? [dict get $par m] : 1)}]
        foreach {x y} [list $a $b $b $a] { if {$y in $rails} { dict set mim $x [expr {([dict exists $mim $x] ? [dict get $mim $x] : 0.0) + $c}] } }
    }
    if {$kind in {rppd rhigh}} {
        lassign $nets a b
        dict lappend rnets $a $b; dict lappend rnets $b $a
    } else { foreach n $nets { dict set other $n 1 } }
}
foreach n [dict keys $devnets] {
    if {[matches $n $static_pat]} { dict set static $n 1 }
    if {$n in $stiff_pin || ([dict exists $mim $n] && [dict get $mim $n] >= 1e-12)} { dict set stiff $n 1; dict set static $n 1 }
}
# nets on resistors alone, in groups joined by resistors: a group whose other ends are all static is
# static too
set seen [dict create]
dict for {n nb} $rnets {
    if {[dict exists $seen $n] || [dict exists $static $n] || [dict exists $other $n] || $n in $ports} continue
    set group {}; set todo [list $n]; set ok 1
    while {[llength $todo]} {
        set todo [lassign $todo x]
        if {[dict exists $seen $x]} continue
        dict set seen $x 1; lappend group $x
        foreach j [dict get $rnets $x] {
            if {[dict exists $static $j] || $j in $rails} continue
            if {[dict exists $other $j] || $j in $ports} { set ok 0; continue }
            lappend todo $j
        }
    }
    if {$ok} { foreach x $group { dict set static $x 1 } }
}
set split 0; set quiet 0
foreach k [dict keys $cap] {
    lassign $k a b
    if {$a in $rails || $b in $rails} continue
    set v [dict get $cap $k]
    set q [expr {(([dict exists $static $a] && [dict exists $static $b]) || [dict exists $stiff $a] || [dict exists $stiff $b])
                 && ![matches $a $switching] && ![matches $b $switching]}]
    if {$v < 1e-15 || $q} {
        dropc $a $b
        addc $a VSS $v; addc $b VSS $v
        if {$v < 1e-15} { incr split } else { incr quiet }
    }
}
set i 0
dict for {k v} $cap { lassign $k a b; lappend kept [format "Cw%d %s %s %.6g" $i $a $b $v]; incr i }
set nc $i
set body $kept
set outl [concat $outl $body $tail]
set o [open $out w]
puts $o "* [file tail $out]: [file tail $in] with its $ndev devices merged into $ndevout, its $ncap capacitors into $nc, $nfloat floating nets taken out, $split couplings under 1 fF and $quiet between static nets or to a stiff one split to ground (layout/pex_merge.tcl; generated, not committed)"
puts $o [join $outl \n]
close $o
puts "pex_merge: $ndev devices in, $ndevout out; $ncap capacitors in, $nc out; $nfloat floating nets taken out; $split couplings under 1 fF and $quiet static or stiff ones split to ground; written $out"
