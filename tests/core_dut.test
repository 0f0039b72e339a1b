# layout/core_dut.inc, the core's pins in one place for the benches on the core alone: its schematic
# copy core_sch must be cells/core.sp's core under another name, its two wrappers must agree, and
# every bench that uses them must give each instance the wrappers' pins.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

# subcircuits of a file: dict name -> {ports body}, body the element lines (comments, blanks and
# continuation joins handled), names lower-case
proc subckts {path} {
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} { lset lines end "[lindex $lines end] $rest"; continue }
        lappend lines $line
    }
    set out [dict create]
    set cur ""
    foreach line $lines {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set w [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $w 0] eq ".subckt"} { set cur [lindex $w 1]; dict set out $cur [list [lrange $w 2 end] {}]; continue }
        if {[lindex $w 0] eq ".ends"} { set cur ""; continue }
        if {$cur ne ""} {
            lassign [dict get $out $cur] p b
            dict set out $cur [list $p [concat $b [list $w]]]
        }
    }
    return $out
}

set inc [file join $::root layout core_dut.inc]
set defs [subckts $inc]

test core-dut-schematic {core_sch is cells/core.sp's core: same ports, same element lines} -body {
    set core [dict get [subckts [file join $::root cells core.sp]] core]
    expr {[dict get $defs core_sch] eq $core}
} -result 1

test core-dut-wrappers {dut_ext and dut_sch: same pins, the same lines but the core's name} -body {
    lassign [dict get $defs dut_ext] pe be
    lassign [dict get $defs dut_sch] ps bs
    set bs [lmap w $bs { lmap t $w { expr {$t eq "core_sch" ? "core" : $t} } }]
    list [expr {$pe eq $ps}] [expr {$be eq $bs}]
} -result {1 1}

test core-dut-core-pins {the wrappers give the core as many nodes as cells/core.sp has ports} -body {
    set n [llength [lindex [dict get [subckts [file join $::root cells core.sp]] core] 0]]
    set ok 1
    foreach w [lindex [dict get $defs dut_ext] 1] {
        if {[lindex $w end] eq "core" && [llength $w] - 2 != $n} { set ok 0 }
    }
    set ok
} -result 1

test core-dut-benches {each layout/core_*.sp gives every dut_ext and dut_sch instance the wrappers' pins} -body {
    set n [llength [lindex [dict get $defs dut_ext] 0]]
    set bad {}
    foreach deck [glob -directory [file join $::root layout] core_*.sp] {
        set f [open $deck]; set text [read $f]; close $f
        set uses 0
        foreach line [split $text \n] {
            set w [regexp -all -inline {\S+} [string tolower $line]]
            if {[string index [lindex $w 0] 0] ne "x" || [lindex $w end] ni {dut_ext dut_sch}} { continue }
            incr uses
            if {[llength $w] - 2 != $n} { lappend bad "[file tail $deck]: [lindex $w 0]" }
        }
        if {!$uses} { lappend bad "[file tail $deck]: no dut_ext or dut_sch" }
    }
    set bad
} -result {}

cleanupTests
