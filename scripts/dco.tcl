# dco.tcl: what the make targets and command benches share: checked arguments (RANGE, CODE,
# CORNER), the kit header of a corner (read from the locked corners in signoff/bhandclip.limits.toml),
# and the circuit file of the DCO at one range and code (header, cells, tank, top, bench fixture).

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval dco {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable cells {core gm_pair tail gbias bank_pri bank_sec buffer div2}
    # process letters to the kit's MOS corner sections; passives: typ, wcs, bcs
    variable mos {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
}

# RANGE: lo or hi -> band 0 or 1
proc dco::band {range} {
    switch -- $range {
        lo { return 0 }
        hi { return 1 }
        default { spice::die "unknown RANGE '$range'; valid: lo hi" }
    }
}

# CODE: 0x00 to 0xFF (or a decimal 0 to 255) -> integer
proc dco::code {text} {
    if {[regexp -nocase {^0x([0-9a-f]{1,2})$} $text -> h]} { return [expr {"0x$h" + 0}] }
    if {[string is integer -strict $text] && $text >= 0 && $text <= 255} { return [expr {$text + 0}] }
    spice::die "CODE '$text' out of range; valid: 0x00 to 0xFF"
}

# The locked corners: dict name -> dict of process vdd temp res cap
proc dco::corners {} {
    variable root
    set text [spice::read_file [file join $root signoff bhandclip.limits.toml]]
    set out [dict create]
    foreach block [lrange [regsplit $text {\[\[corner\]\]}] 1 end] {
        set block [lindex [regsplit $block {\n\[}] 0]
        set c [dict create res typ cap typ iref 50e-6]
        regexp {iref\s*=\s*([0-9.eE+-]+)} $block -> iref
        if {[info exists iref]} { dict set c iref $iref; unset iref }
        foreach key {name process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"#\\s\]+)\"?" $block -> v]} { dict set c $key $v }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $c $key]} { spice::die "signoff/bhandclip.limits.toml: a corner without $key" }
        }
        dict set out [dict get $c name] $c
    }
    if {![dict size $out]} { spice::die "signoff/bhandclip.limits.toml holds no corner" }
    return $out
}

proc dco::regsplit {text re} {
    set out {}
    set start 0
    while {[regexp -start $start -indices $re $text m]} {
        lappend out [string range $text $start [expr {[lindex $m 0] - 1}]]
        set start [expr {[lindex $m 1] + 1}]
    }
    lappend out [string range $text $start end]
    return $out
}

# CORNER: one of the locked corners, or tt ss ff for that process at 1.20 V, 27 C with the passives
# of the same side (typ, wcs, bcs). Returns the corner dict.
proc dco::corner {name} {
    set all [corners]
    set alias {tt {tt typ} ss {ss wcs} ff {ff bcs}}
    if {[dict exists $all $name]} { return [dict get $all $name] }
    if {[dict exists $alias $name]} {
        lassign [dict get $alias $name] p rc
        return [dict create name $name process $p vdd 1.20 temp 27 res $rc cap $rc iref 50e-6]
    }
    spice::die "unknown CORNER '$name'; valid: [join [concat [dict keys $all] tt ss ff] { }]"
}

# ngspice header lines of a corner (what signoff's own header gives: kit sections, temperature,
# supply, reference current, seed)
proc dco::header {c} {
    variable mos
    set m [dict get $c process]
    if {![dict exists $mos $m]} { spice::die "corner [dict get $c name]: unknown process '$m'; valid: [dict keys $mos]" }
    set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set r [dict get $c res]; set k [dict get $c cap]
    return [join [list \
        "* corner [dict get $c name]" \
        ".lib $lib/cornerMOSlv.lib [dict get $mos $m]" \
        ".lib $lib/cornerMOShv.lib [dict get $mos $m]" \
        ".lib $lib/cornerRES.lib res_$r" \
        ".lib $lib/cornerCAP.lib cap_$k" \
        ".option seed=1" \
        ".temp [dict get $c temp]" \
        ".param vdd=[dict get $c vdd]" \
        ".param iref=[dict get $c iref]"] \n]
}

# The circuit file of the DCO at band and code, with the fixture's relative includes made absolute.
# header: a file to include (signoff's $SIGNOFF_HEADER) or "" with the corner dict c for our own;
# cells: a file holding the cells (signoff's $SIGNOFF_NETLIST) or "" for cells/*.sp.
proc dco::circuit {path band code {header ""} {cellfile ""} {c ""}} {
    variable root
    variable cells
    set lines [list "* bhandclip at band $band, code $code"]
    if {$header ne ""} { lappend lines ".include $header" } else { lappend lines [dco::header $c] }
    if {$cellfile ne ""} {
        lappend lines ".include $cellfile"
    } else {
        foreach cell $cells { lappend lines ".include $root/cells/$cell.sp" }
    }
    lappend lines ".param band=$band code=$code"
    foreach line [split [spice::read_file [file join $root benches dut.sp]] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> f] && [file pathtype $f] ne "absolute"} {
            set line ".include [file join $root $f]"
        }
        lappend lines $line
    }
    spice::write_file $path [join $lines \n]\n
}

# The top-level nets that the bench fixture (benches/dut.sp) wires to the DUT xdut, in port order:
# read from its XDUT line, so that the device scans follow the fixture.
proc dco::dut_nets {} {
    variable root
    set fixture [file join $root benches dut.sp]
    foreach line [split [spice::read_file $fixture] \n] {
        if {[regexp -nocase {^\s*xdut\s+(.*\S)\s+bhandclip\s*$} $line -> nets]} { return $nets }
    }
    spice::die "benches/dut.sp has no 'XDUT ... bhandclip' line"
}

# A run folder with the kit's .spiceinit, so that ngspice started there loads the OSDI models.
proc dco::rundir {dir} {
    file mkdir $dir
    set src $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
    if {![file readable $src]} { spice::die "no kit .spiceinit at $src; is PDK_ROOT set?" }
    set text [string map [list {$PDK_ROOT/$PDK} $::env(PDK_ROOT)/ihp-sg13g2 {$PDK_ROOT} $::env(PDK_ROOT)] [spice::read_file $src]]
    spice::write_file [file join $dir .spiceinit] "$text\nset num_threads=1\n"
}

# The cells that the sign-off simulates, as one file for dco::circuit's cellfile (what signoff's
# $SIGNOFF_NETLIST is under signoff): "" while the core cell of signoff/bhandclip.toml has neither a
# `layout` nor an `extracted` key (the schematic, cells/*.sp, as the sign-off then simulates it);
# with either key, a file in dir holding the merged extraction build/extracted/core_merged.spice (`make
# pex`) as `core` and the other leaf cells' schematics, one after the other. which: auto (as the
# toml says), schematic or extracted.
proc dco::cellfile {dir {which auto}} {
    variable root
    if {$which ni {auto schematic extracted}} { spice::die "core '$which' is not valid; valid: auto schematic extracted" }
    if {$which eq "auto"} { set which [dco::cellfile_kind] }
    if {$which eq "schematic"} { return "" }
    set ext [file join $root build extracted core_merged.spice]
    if {![file readable $ext]} { spice::die "the sign-off simulates the extracted core, and $ext is missing: run make pex first" }
    set text "* the cells as the sign-off simulates them: the extracted core ([file tail $ext]) and the\n* other leaves' schematics (written by dco.tcl)\n"
    append text [spice::read_file $ext] \n
    foreach cell {gbias buffer div2} { append text [spice::read_file [file join $root cells $cell.sp]] \n }
    file mkdir $dir
    set path [file join $dir cells_extracted.sp]
    spice::write_file $path $text
    return $path
}

# The netlist that make tune, isf, pn, push, tempcheck and stress-scan simulate (RV8): which is
# signoff (the default: the cells as the sign-off simulates them, dco::cellfile auto), schematic
# (cells/*.sp) or extracted. Returns {cellfile line}: the file for dco::circuit's cellfile ("" for the
# schematic) written into dir, and the line each tool prints first, naming the netlist.
proc dco::netlist {which dir} {
    variable root
    set map {signoff auto schematic schematic extracted extracted}
    if {![dict exists $map $which]} { spice::die "NETLIST '$which' is not valid; valid: signoff schematic extracted" }
    set cellfile [dco::cellfile $dir [dict get $map $which]]
    if {$cellfile eq ""} {
        set what "schematic (cells/*.sp)"
    } else {
        set ext [file join $root build extracted core_merged.spice]
        set when [clock format [file mtime $ext] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
        set what "extracted (build/extracted/core_merged.spice of $when, the merged C-only extraction, and the other leaves' schematics)"
    }
    set own [expr {$cellfile eq "" ? "schematic" : "extracted"}]
    set signs [dco::cellfile_kind]
    set note [expr {$own eq $signs ? "the sign-off's" : "not the sign-off's ($signs)"}]
    return [list $cellfile "# netlist: $what, with cells/core_routes.sp; $note; NETLIST=$which"]
}

# What the sign-off simulates for the core: extracted when the core cell of signoff/bhandclip.toml has
# a `layout` or an `extracted` key, else schematic (dco::cellfile's auto).
proc dco::cellfile_kind {} {
    variable root
    set text [spice::read_file [file join $root signoff bhandclip.toml]]
    foreach block [lrange [regsplit $text {\n\[\[cell\]\]}] 1 end] {
        set block [lindex [regsplit $block {\n\[}] 0]
        if {[regexp -line {^name\s*=\s*"core"} $block] && [regexp -line {^(layout|extracted)\s*=} $block]} {
            return extracted
        }
    }
    return schematic
}

# Runs child processes, at most jobs at once (each runs one ngspice at a time with one thread, so
# that jobs bounds the ngspice processes). tasks: a list of {name command outfile errfile}; a task's
# stdout goes to outfile and its stderr to errfile. Returns a dict name -> exit status (0 success)
# once every task has ended; done, if given, is called as {*}$done name status after each.
proc dco::pool {jobs tasks {done ""}} {
    variable pool_st
    variable pool_live 0
    set queue $tasks
    set status [dict create]
    while {[llength $queue] || $pool_live} {
        while {[llength $queue] && $pool_live < $jobs} {
            lassign [lindex $queue 0] name cmd outf errf
            set queue [lrange $queue 1 end]
            set ch [open [list | {*}$cmd 2> $errf] r]
            fconfigure $ch -blocking 0
            set out [open $outf w]
            set pool_st($ch) [list $name $out]
            incr pool_live
            fileevent $ch readable [list dco::pool_read $ch]
        }
        vwait dco::pool_live
        foreach {n rc} [array get pool_st done,*] {
            set n [string range $n 5 end]
            dict set status $n $rc
            unset pool_st(done,$n)
            if {$done ne ""} { {*}$done $n $rc }
        }
    }
    return $status
}

proc dco::pool_read {ch} {
    variable pool_st
    variable pool_live
    lassign $pool_st($ch) name out
    puts -nonewline $out [read $ch]
    if {![eof $ch]} { return }
    close $out
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    unset pool_st($ch)
    set pool_st(done,$name) $rc
    incr pool_live -1
}
