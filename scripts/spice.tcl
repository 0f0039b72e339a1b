# spice.tcl: shared helpers of the ISF and phase-noise chain (isf.tcl, pn.tcl).
# Writes ngspice decks, runs ngspice in batch (one thread, one run at a time), reads wrdata output,
# saves and restores an oscillator state, and ends any failure with one line on stderr and exit 1.

namespace eval spice {
    variable runs 0        ;# ngspice runs made by this process
    variable seconds 0.0   ;# wall seconds spent in them
    variable prog ""       ;# name of the calling script, for error lines
}

# One-line error and exit status 1; nothing is printed on stdout.
proc spice::die {msg} {
    variable prog
    regsub -all {[\r\n]+} $msg { } msg
    puts stderr "$prog: error: $msg"
    exit 1
}

# Command-line options. spec: list of {name kind default help}; kind is one of
# file dir string int posint number posnumber list. A default of "" with a leading "!"
# in help marks a required option. Returns a dict name -> value.
proc spice::parse_opts {argv spec} {
    set names {}
    set kinds [dict create]
    set out [dict create]
    set required {}
    foreach s $spec {
        lassign $s name kind default help
        lappend names --$name
        dict set kinds $name $kind
        dict set out $name $default
        if {[string index $help 0] eq "!"} { lappend required $name }
    }
    set valid [join $names " "]
    set seen {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {![string match --* $a] || ![dict exists $kinds [string range $a 2 end]]} {
            die "unknown option '$a'; valid options: $valid"
        }
        set name [string range $a 2 end]
        incr i
        if {$i >= [llength $argv]} { die "option --$name needs a value" }
        set v [lindex $argv $i]
        set kind [dict get $kinds $name]
        switch -- $kind {
            file {
                if {![file isfile $v] || ![file readable $v]} {
                    die "--$name: no readable file '$v'; give an existing file"
                }
                set v [file normalize $v]
            }
            dir { set v [file normalize $v] }
            int - posint {
                if {![string is integer -strict $v] || ($kind eq "posint" && $v < 1)} {
                    die "--$name: '$v' is not a [expr {$kind eq "posint" ? "positive " : ""}]integer"
                }
            }
            number - posnumber {
                if {![string is double -strict $v] || ($kind eq "posnumber" && $v <= 0)} {
                    die "--$name: '$v' is not a [expr {$kind eq "posnumber" ? "positive " : ""}]number (plain or 1e-15 form, no unit suffix)"
                }
            }
            default {}
        }
        dict set out $name $v
        lappend seen $name
    }
    foreach r $required {
        if {$r ni $seen} { die "missing option --$r; valid options: $valid" }
    }
    return $out
}

# A value that must be a finite number (used on parsed lists and measurement results).
proc spice::need_number {what v {positive 0}} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        die "$what: '$v' is not a number"
    }
    if {$positive && $v <= 0} { die "$what: '$v' must be positive" }
    return $v
}

# A .noise sweep as ngspice takes it, "dec N F1 F2" (or lin, oct): checked, returned as given.
proc spice::sweep {what text} {
    if {[llength $text] != 4 || [string tolower [lindex $text 0]] ni {dec lin oct}
            || ![string is integer -strict [lindex $text 1]] || [lindex $text 1] < 1} {
        die "$what: '$text' is not a sweep; give \"dec 20 1e4 1e7\" (dec, lin or oct, points, first and last offset in Hz)"
    }
    foreach f [lrange $text 2 3] { need_number $what $f 1 }
    return $text
}

# "NODE=VALUE NODE=VALUE ..." into an ordered dict; values checked as numbers if numeric is set.
proc spice::parse_pairs {what text numeric} {
    set d [dict create]
    foreach item $text {
        if {![regexp {^([^=\s]+)=([^=\s]+)$} $item -> k v]} {
            die "$what: '$item' is not NODE=VALUE; give a list like \"xdut.da=1e-12 xdut.ga=0.4e-12\""
        }
        if {$numeric} { need_number "$what $k" $v 1 }
        dict set d [string tolower $k] [expr {$numeric ? double($v) : [string tolower $v]}]
    }
    return $d
}

proc spice::ngspice_cmd {} {
    if {[info exists ::env(NGSPICE)] && $::env(NGSPICE) ne ""} { return $::env(NGSPICE) }
    return ngspice
}

# Run one deck in batch. The log is kept next to the deck. Any ngspice error line, a non-zero exit
# status fails the whole run with one line. Lines matching tolerate (a regexp, "" for none) are not
# taken as errors; the pause of a "stop when" condition is not an error.
proc spice::run {deck {tolerate ""}} {
    variable runs
    variable seconds
    set log [file rootname $deck].log
    set t0 [clock milliseconds]
    set rc [catch {exec {*}[ngspice_cmd] -b $deck >& $log} err]
    set seconds [expr {$seconds + ([clock milliseconds] - $t0) / 1000.0}]
    incr runs
    set text ""
    if {[file exists $log]} {
        set f [open $log]; set text [read $f]; close $f
    }
    set prev ""
    # a singular matrix met by the first operating-point attempt and then passed by gmin or source
    # stepping (ngspice prints "... stepping completed") is not a failure: on the extracted core at
    # -40 C the first attempt stalls on the nodes between the tail's rhigh segments and gmin stepping
    # then converges; one that no stepping follows still fails the run
    set singular ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {[regexp -nocase {singular matrix} $line]} { set singular [string trim $line]; set prev $line; continue }
        if {[regexp -nocase {stepping completed} $line]} { set singular "" }
        # the line after a "stop when" condition reports the pause, not a failure: at the first pause
        # of a PSP oscillator's transient ngspice-45 printed "doAnalyses: Too many iterations without
        # convergence" there, and the run resumed and went on as a run without the stop
        set paused [regexp {condition met: stop} $prev]
        set prev $line
        if {$paused && [regexp {^doAnalyses:} $line]} { continue }
        if {$tolerate ne "" && [regexp -nocase -- $tolerate $line]} { continue }
        if {[regexp -nocase {^\s*error|\berror:|timestep too small|simulation\(s\) aborted|singular matrix|no convergence|doAnalyses:|is not a valid .* line|unknown subckt|could not find|cannot open} $line]} {
            die "ngspice failed in [file tail $deck]: [string trim $line] (log [file tail $log])"
        }
    }
    if {$singular ne ""} { die "ngspice failed in [file tail $deck]: $singular (log [file tail $log])" }
    if {$rc} {
        die "ngspice failed in [file tail $deck]: [lindex [split [string trim $err] \n] 0] (log [file tail $log])"
    }
    return $text
}

# Read a wrdata file written with wr_vecnames and wr_singlescale. Returns a dict name -> list of
# values (time first). Checks: header present, every row complete and numeric, time increasing,
# last time at tstop (a truncated transient fails), the expected columns present.
proc spice::read_wrdata {file {tstop ""} {need {}}} {
    if {![file exists $file]} { die "missing ngspice output [file tail $file]" }
    set f [open $file]; set text [read $f]; close $f
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} { die "truncated ngspice output [file tail $file]: [llength $lines] lines" }
    set names [string tolower [lindex $lines 0]]
    set n [llength $names]
    if {$n < 2 || [lindex $names 0] ne "time"} { die "garbled ngspice output [file tail $file]: no header line" }
    set cols [lrepeat $n {}]
    set data [dict create]
    set rows {}
    set lineno 1
    set tprev -1e300
    foreach line [lrange $lines 1 end] {
        incr lineno
        if {[llength $line] != $n} {
            die "garbled ngspice output [file tail $file]: line $lineno has [llength $line] fields, expected $n"
        }
        foreach v $line {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                die "garbled ngspice output [file tail $file]: line $lineno holds '$v', not a number"
            }
        }
        set t [lindex $line 0]
        if {$t < $tprev} { die "garbled ngspice output [file tail $file]: time goes back at line $lineno" }
        set tprev $t
        lappend rows $line
    }
    if {$tstop ne "" && $tprev < $tstop * (1.0 - 1e-6)} {
        die "truncated transient in [file tail $file]: ends at $tprev s, expected $tstop s"
    }
    for {set i 0} {$i < $n} {incr i} {
        set c {}
        foreach r $rows { lappend c [lindex $r $i] }
        dict set data [lindex $names $i] $c
    }
    foreach nm $need {
        if {![dict exists $data [string tolower $nm]]} {
            die "ngspice output [file tail $file] misses vector '$nm'"
        }
    }
    return $data
}

# Times where v crosses zero upwards (dir 1) or downwards (dir -1), by cubic interpolation through
# the four samples around the sign change (linear where fewer exist).
proc spice::crossings {t v dir} {
    set out {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        if {($dir > 0 && $v0 < 0 && $v1 >= 0) || ($dir < 0 && $v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            if {$t1 == $t0} { continue }
            set x [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
            if {$i >= 2 && $i + 1 < $n} {
                # Newton steps on the Lagrange cubic through samples i-2 .. i+1
                set ts [lrange $t [expr {$i - 2}] [expr {$i + 1}]]
                set vs [lrange $v [expr {$i - 2}] [expr {$i + 1}]]
                for {set it 0} {$it < 6} {incr it} {
                    lassign [lagrange $ts $vs $x] p dp
                    if {$dp == 0} { break }
                    set xn [expr {$x - $p / $dp}]
                    if {$xn < $t0 || $xn > $t1} { break }
                    set x $xn
                }
            }
            lappend out $x
        }
    }
    return $out
}

proc spice::lagrange {ts vs x} {
    set p 0.0
    set dp 0.0
    set n [llength $ts]
    for {set j 0} {$j < $n} {incr j} {
        set tj [lindex $ts $j]
        set l 1.0
        set dl 0.0
        for {set m 0} {$m < $n} {incr m} {
            if {$m == $j} { continue }
            set tm [lindex $ts $m]
            set d [expr {$tj - $tm}]
            if {$d == 0} { return [list 0.0 0.0] }
            set dl [expr {$dl * ($x - $tm) / $d + $l / $d}]
            set l [expr {$l * ($x - $tm) / $d}]
        }
        set p [expr {$p + [lindex $vs $j] * $l}]
        set dp [expr {$dp + [lindex $vs $j] * $dl}]
    }
    return [list $p $dp]
}

# Value of a sampled waveform at time x (linear interpolation).
proc spice::at {t v x} {
    set n [llength $t]
    set lo 0
    set hi [expr {$n - 1}]
    if {$x <= [lindex $t 0]} { return [lindex $v 0] }
    if {$x >= [lindex $t end]} { return [lindex $v end] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    if {$t1 == $t0} { return [lindex $v $lo] }
    return [expr {[lindex $v $lo] + ([lindex $v $hi] - [lindex $v $lo]) * ($x - $t0) / ($t1 - $t0)}]
}

# Value of a sampled waveform at time x by the cubic through the four samples around it (linear
# where fewer exist): at a few ps a sample on a 4 GHz swing, linear interpolation errs by about
# 0.2% of the amplitude, the cubic by well under 1e-5.
proc spice::at3 {t v x} {
    set n [llength $t]
    if {$n < 4} { return [at $t $v $x] }
    if {$x <= [lindex $t 0]} { return [lindex $v 0] }
    if {$x >= [lindex $t end]} { return [lindex $v end] }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set i0 [expr {min(max($lo - 1, 0), $n - 4)}]
    set ts [lrange $t $i0 [expr {$i0 + 3}]]
    foreach a $ts b [lrange $ts 1 end] { if {$b ne "" && $b == $a} { return [at $t $v $x] } }
    return [lindex [lagrange $ts [lrange $v $i0 [expr {$i0 + 3}]] $x] 0]
}

# Half the peak-to-peak value of v over [ta, tb].
proc spice::amplitude {t v ta tb} {
    set mx -1e300
    set mn 1e300
    foreach x $t y $v {
        if {$x < $ta || $x > $tb} { continue }
        if {$y > $mx} { set mx $y }
        if {$y < $mn} { set mn $y }
    }
    if {$mx < $mn} { die "no samples between $ta and $tb s" }
    return [expr {($mx - $mn) / 2.0}]
}

proc spice::diff {a b} {
    set out {}
    foreach x $a y $b { lappend out [expr {$x - $y}] }
    return $out
}

proc spice::mean {l} {
    if {[llength $l] == 0} { die "empty list in mean" }
    set s 0.0
    foreach x $l { set s [expr {$s + $x}] }
    return [expr {$s / [llength $l]}]
}

proc spice::rms {l} {
    set s 0.0
    foreach x $l { set s [expr {$s + $x * $x}] }
    return [expr {sqrt($s / [llength $l])}]
}

proc spice::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc spice::read_file {path} {
    if {![file readable $path]} { die "missing file $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# A run restarted from an ngspice snapshot (snsave in the settling run, snload here): the circuit
# file snapckt is loaded with the saved state of every node, branch and device (OSDI internal nodes
# included), the control lines in alters are applied, and the transient resumes to time tend.
# The run is written to deck; its wrdata output is the deck's name with .txt and is read back with
# the checks of read_wrdata (a missing or truncated output fails). Times are absolute (the snapshot's).
# The deck is an ngspice command script (first line *ng_script), so no circuit is loaded before
# snload; ngspice lowercases command arguments in a deck, so the paths go through setcs variables.
proc spice::restored {deck title snapckt snap tend alters vecs} {
    if {![file readable $snap]} { die "missing snapshot $snap" }
    set txt [file rootname $deck].txt
    file delete $txt
    write_file $deck "*ng_script: $title\n.control\nset num_threads=1\nsetcs isf_ckt = \"$snapckt\"\nsetcs isf_snap = \"$snap\"\nsnload \$isf_ckt \$isf_snap\n$alters\nstop when time > $tend\nresume\nset wr_vecnames\nset wr_singlescale\nwrdata $txt $vecs\nquit\n.endc\n"
    run $deck
    set r [read_wrdata $txt $tend [expr {$vecs eq "all" ? {} : $vecs}]]
    file delete $txt
    return $r
}

# The circuit as a list of logical lines: .include files inlined (relative to the including file),
# continuation lines joined, comments dropped. .lib lines stay as written.
proc spice::expand {path {depth 0}} {
    if {$depth > 20} { die "circuit: .include nested too deep at $path" }
    if {![file readable $path]} { die "circuit: cannot read included file '$path'" }
    set dir [file dirname [file normalize $path]]
    set out {}
    foreach raw [split [read_file $path] \n] {
        set line [string trimright $raw]
        if {[string index $line 0] eq "+"} {
            if {[llength $out]} { lset out end "[lindex $out end] [string range $line 1 end]" }
            continue
        }
        if {[string index [string trimleft $line] 0] eq "*" || [string trim $line] eq ""} { continue }
        if {[regexp -nocase {^\s*\.inc(lude)?\s+(\S+)} $line -> _ f]} {
            set f [string trim $f {"'}]
            if {[file pathtype $f] ne "absolute"} { set f [file join $dir $f] }
            lappend out {*}[expand $f [expr {$depth + 1}]]
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} { continue }
        lappend out $line
    }
    return $out
}

# Start-up kicks replaced by their settled value for runs that restart from a saved state:
# top-level independent sources with PWL (its last value), PULSE (its second level) or trrandom (0).
# Returns the rewritten lines and the names of the sources changed.
proc spice::without_kicks {lines} {
    set out {}
    set changed {}
    set depth 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt} $line]} { incr depth }
        if {[regexp -nocase {^\s*\.ends} $line]} { incr depth -1 }
        if {$depth == 0 && [regexp -nocase {^\s*([iv]\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name a b rest]} {
            set val ""
            if {[regexp -nocase {pwl\s*\(([^)]*)\)} $rest -> pts]} {
                set pts [string map {, " "} $pts]
                set val [lindex $pts end]
            } elseif {[regexp -nocase {pulse\s*\(([^)]*)\)} $rest -> pts]} {
                set val [lindex [string map {, " "} $pts] 1]
            } elseif {[regexp -nocase {trrandom} $rest]} {
                set val 0
            }
            if {$val ne ""} {
                lappend out "$name $a $b DC $val"
                lappend changed [string tolower $name]
                continue
            }
        }
        lappend out $line
    }
    return [list $out $changed]
}
