# trise.tcl: the DCO's circuit at 27 C with each device's own offset to a corner's temperature
# (architecture, "Phase noise estimate", item 6; finding FC4). Sourced by pn_chain.tcl and push.tcl.
#
# ngspice's snapshot (snload) rebuilds the circuit at 27 C whatever the deck's .temp, so a chain that
# restarts from a snapshot runs its whole circuit at 27 C and moves each device by its own offset
# dt = T_corner - 27 C instead:
#   - the kit's MOS (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos) and poly resistors
#     (rppd, rsil, rhigh) take the subcircuit parameter trise (the MOS pass it to the PSP model's dta,
#     the resistors to r3_cmc's trise);
#   - ngspice's own R takes dtemp (the tank's series R carries tc1 = 3.8e-3/K, TopMetal2); a plain C
#     or L takes dtemp where it carries a tc1 or tc2, and has no temperature dependence otherwise;
#   - no offset: cap_cmim (the kit's MIM, a C model with tc1 3.6e-6/K and tc2 2e-9/K^2, and a 55 mohm
#     series R without tc, inside the kit's subcircuit, which passes no temperature parameter). At
#     -40 C it sits 67 K from 27 C: C moves by -0.023% (tc1) + 0.0009% (tc2) and f0 by about +0.012%
#     wherever the MIM is all of the tank's capacitance, under the 0.05% of the temperature check.
# A kit device not named above ends the run: its temperature would otherwise be left at 27 C
# unseen. Subcircuits defined in the cells themselves (gm_pair, tail, ...) are hierarchy: their
# devices get the offset where they are instantiated.
# The header's .temp (and any temp= of an .option line) becomes 27.

namespace eval trise {
    variable offset_kit {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rsil rhigh}
    variable no_offset_kit {cap_cmim}
}

# The name of the subcircuit an X line instantiates: the last token that is not name=value.
proc trise::xmodel {line} {
    set toks [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set model ""
    foreach t [lrange $toks 1 end] { if {[string first = $t] < 0} { set model $t } }
    return [string tolower $model]
}

# Cell text with every device's offset. defined: subcircuit names defined in the cells (hierarchy).
# Returns the rewritten text; ends with an error (spice::die) on a kit device of unknown temperature.
proc trise::cells {text dt defined} {
    variable offset_kit
    variable no_offset_kit
    set dt [format %.6g $dt]
    set lines [split $text \n]
    set out {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        # the instance's last physical line (continuations start with +)
        set j $i
        while {$j + 1 < $n && [string index [string trimleft [lindex $lines [expr {$j + 1}]]] 0] eq "+"} { incr j }
        # inline comments (; or a $ after a blank) dropped
        set logical [join [lmap l [lrange $lines $i $j] {regsub {^\s*\+} [regsub {(\s\$\s|\s\$$|;).*$} $l ""] " "}] " "]
        set first [string tolower [string index [string trimleft $logical] 0]]
        set add ""
        switch -- $first {
            x {
                set m [xmodel $logical]
                if {$m in $offset_kit} {
                    set add " trise=$dt"
                } elseif {$m ni $no_offset_kit && $m ni $defined} {
                    spice::die "temperature offset: no offset known for '$m' ([lindex $logical 0]); known: [join $offset_kit { }], none needed: [join $no_offset_kit { }]"
                }
            }
            r { set add " dtemp=$dt" }
            c - l { if {[regexp -nocase {\mtc[12]\s*=} $logical]} { set add " dtemp=$dt" } }
            m - d - q - j - z - n {
                spice::die "temperature offset: a device primitive '[lindex $logical 0]' in the cells; give kit subcircuits (they take trise)"
            }
        }
        for {set k $i} {$k <= $j} {incr k} {
            set l [lindex $lines $k]
            if {$k == $j && $add ne ""} {
                # before an inline comment, if any
                if {[regexp {^(.*?)((\s\$\s|\s\$$|;).*)$} $l -> body cmt]} {
                    set l "$body$add$cmt"
                } else {
                    set l "[string trimright $l]$add"
                }
            }
            lappend out $l
        }
        set i $j
    }
    return [join $out \n]
}

# Subcircuit names defined in a cell text.
proc trise::defined {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> nm]} { lappend d [string tolower $nm] }
    }
    return $d
}

# A header or circuit text at 27 C: .temp lines and temp= of .option(s) lines.
proc trise::at27 {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\M} $line]} {
            set line ".temp 27"
        } elseif {[regexp -nocase {^\s*\.options?\M} $line]} {
            regsub -all -nocase {\m(temp)\s*=\s*\S+} $line {\1=27} line
        }
        lappend out $line
    }
    return [join $out \n]
}

# The temperature a header text sets (.temp or .option temp=), or "" if none.
proc trise::temp_of {text} {
    set t ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s+(\S+)} $line -> v]} { set t $v }
        if {[regexp -nocase {^\s*\.options?\M.*\mtemp\s*=\s*(\S+)} $line -> v]} { set t $v }
    }
    return $t
}
