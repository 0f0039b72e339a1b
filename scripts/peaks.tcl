# peaks.tcl: peak terminal voltages of every transistor of the DUT, from an ngspice binary raw file
# of a transient that saved every node (save all) and the netlists that make up the DUT.
#
#   source scripts/peaks.tcl
#   peaks::devices NETLISTS TOP_SUBCKT INSTANCE NETS -> list of {path kind d g s b}
#   peaks::device_peaks DEVICES RAWFILE           -> list of {path kind vgs vgd vds pair jfwd gd dg}
#
# For each device: the largest |VGS|, |VGD|, |VDS|, the largest of the six terminal pairs (bulk
# included), and the largest forward bias of a source or drain junction (NMOS: VB - VD, VB - VS;
# PMOS: VD - VB, VS - VB), and the signed peaks gd = max(VG - VD), dg = max(VD - VG). Kinds: the kit's subcircuit names (sg13_hv_nmos, sg13_lv_nmos, ...).

source [file join [file dirname [info script]] spice.tcl]

namespace eval peaks {
    variable kinds {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# Subcircuit definitions of SPICE files: dict name -> {ports lines}. Continuation lines are joined,
# comments (* lines, $ and ; tails) dropped, everything lowercased as ngspice does.
proc peaks::subckts {files} {
    set defs [dict create]
    foreach file $files {
        set joined {}
        foreach line [split [spice::read_file $file] \n] {
            regsub {[$;].*$} $line {} line
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} { continue }
            if {[string index $line 0] eq "+"} {
                if {[llength $joined]} { lset joined end "[lindex $joined end] [string range $line 1 end]" }
                continue
            }
            lappend joined [string tolower $line]
        }
        set cur ""
        foreach line $joined {
            set w [regexp -all -inline {\S+} $line]
            if {[lindex $w 0] eq ".subckt"} {
                set cur [lindex $w 1]
                set ports {}
                foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
                dict set defs $cur [list $ports {}]
            } elseif {[lindex $w 0] eq ".ends"} {
                set cur ""
            } elseif {$cur ne ""} {
                lassign [dict get $defs $cur] ports body
                lappend body $w
                dict set defs $cur [list $ports $body]
            }
        }
    }
    return $defs
}

# Flatten instance INSTANCE of subcircuit TOP whose ports connect to the top-level nets NETS, in
# port order: every transistor as {path kind d g s b}, with node names as ngspice prints them
# (instance path, dot, local name; ports resolved upward).
proc peaks::devices {files top instance nets} {
    variable kinds
    set defs [subckts $files]
    if {![dict exists $defs $top]} { spice::die "no subcircuit '$top' in [join $files {, }]" }
    set ports [lindex [dict get $defs $top] 0]
    if {[llength $ports] != [llength $nets]} { spice::die "$instance: $top has [llength $ports] ports, given [llength $nets] nets" }
    set map [dict create 0 0]
    foreach p $ports n $nets { dict set map $p [string tolower $n] }
    set out {}
    walk $defs $top [string tolower $instance] $map out
    if {![llength $out]} { spice::die "no transistor found under $instance" }
    return $out
}

proc peaks::walk {defs name path map outVar} {
    variable kinds
    upvar $outVar out
    foreach w [lindex [dict get $defs $name] 1] {
        if {[string index [lindex $w 0] 0] ne "x"} { continue }
        set nodes {}
        set sub ""
        foreach t [lrange $w 1 end] {
            if {[string first = $t] >= 0} { break }
            lappend nodes $t
        }
        set sub [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set resolved {}
        foreach n $nodes {
            if {[dict exists $map $n]} { lappend resolved [dict get $map $n] } else { lappend resolved "$path.$n" }
        }
        set inst "$path.[lindex $w 0]"
        if {$sub in $kinds} {
            if {[llength $resolved] != 4} { spice::die "$inst: a transistor needs 4 nodes" }
            lappend out [list $inst $sub {*}$resolved]
        } elseif {[dict exists $defs $sub]} {
            set ports [lindex [dict get $defs $sub] 0]
            if {[llength $ports] != [llength $resolved]} { spice::die "$inst: $sub has [llength $ports] ports, given [llength $resolved]" }
            set m [dict create 0 0]
            foreach p $ports r $resolved { dict set m $p $r }
            walk $defs $sub $inst $m out
        }
    }
}

# Peaks of every device over an ngspice binary raw file of a real analysis (node voltages named
# as ngspice prints them, with or without v()). Streams the file point by point.
proc peaks::device_peaks {devices file} {
    if {![file exists $file]} { spice::die "missing raw file [file tail $file]" }
    set f [open $file rb]
    set data [read $f]
    close $f
    set at [string first "Binary:\n" $data]
    if {$at < 0} { spice::die "[file tail $file] is not a binary raw file" }
    set nvar 0; set npt 0; set names {}; set invars 0
    foreach line [split [string range $data 0 [expr {$at - 1}]] \n] {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> nvar]} { continue }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> npt]} { continue }
        if {[regexp {^Flags:\s*(\S+)} $line -> flags] && $flags ne "real"} { spice::die "[file tail $file]: not a real analysis" }
        if {[string match Variables:* $line]} { set invars 1; continue }
        if {$invars && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> nm]} {
            set nm [string tolower $nm]
            regexp {^v\((.*)\)$} $nm -> nm
            lappend names $nm
        }
    }
    if {$nvar == 0 || $npt == 0 || [llength $names] != $nvar} { spice::die "[file tail $file]: garbled header" }
    set rec [expr {8 * $nvar}]
    if {[string length $data] - $at - 8 < $rec * $npt} { spice::die "[file tail $file]: truncated ($npt points expected)" }
    set index [dict create]
    set i 0
    foreach nm $names { dict set index $nm $i; incr i }
    # per device: indices of d g s b (-1 for ground), its sign, and running peaks
    set slots {}
    foreach dev $devices {
        lassign $dev path kind d g s b
        set ix {}
        foreach n [list $d $g $s $b] {
            if {$n eq "0"} { lappend ix $nvar; continue }
            if {![dict exists $index $n]} { spice::die "raw file [file tail $file] has no node '$n'" }
            lappend ix [dict get $index $n]
        }
        lappend slots $ix
    }
    set np [llength $devices]
    set pk [lrepeat $np {0 0 0 0 -1e9 -1e9 -1e9}]
    set pmos {}
    foreach dev $devices { lappend pmos [string match *pmos [lindex $dev 1]] }
    for {set p 0} {$p < $npt} {incr p} {
        binary scan $data "@[expr {$at + 8 + $p * $rec}]q$nvar" v
        lappend v 0.0
        set k 0
        foreach ix $slots ispmos $pmos {
            lassign $ix id ig is ib
            set vd [lindex $v $id]; set vg [lindex $v $ig]; set vs [lindex $v $is]; set vb [lindex $v $ib]
            lassign [lindex $pk $k] a b c e j gd dg
            set gd [expr {max($gd, $vg - $vd)}]
            set dg [expr {max($dg, $vd - $vg)}]
            set a [expr {max($a, abs($vg - $vs))}]
            set b [expr {max($b, abs($vg - $vd))}]
            set c [expr {max($c, abs($vd - $vs))}]
            set e [expr {max($e, abs($vg - $vb), abs($vd - $vb), abs($vs - $vb))}]
            if {$ispmos} { set j [expr {max($j, $vd - $vb, $vs - $vb)}] } else { set j [expr {max($j, $vb - $vd, $vb - $vs)}] }
            lset pk $k [list $a $b $c $e $j $gd $dg]
            incr k
        }
    }
    set out {}
    foreach dev $devices p $pk {
        lassign $p a b c e j gd dg
        lappend out [list [lindex $dev 0] [lindex $dev 1] $a $b $c [expr {max($a, $b, $c, $e)}] $j $gd $dg]
    }
    return $out
}

# Device classes by their nets, so that the schematic (hierarchical names, xdut.xcore.xgm.xm1) and the
# core's flat extraction (renumbered devices, nets named xbp_xu_c3_xa for xbp/xu_c3/xa) read alike.
# A gm device: an sg13_hv_nmos whose gate, drain and source are all off ground and off the return
# VSSC, in whatever order the extraction writes drain and source (its source is T; the
# drawn dummies have every terminal at VSS, and the drain split's hv ground switches, bank_pri's
# bank_gnd_unit, have their source on the ground capacitors' return VSSC, the core's own pin, which
# reaches VSS through the return's L and R of cells/core_routes.sp).
proc peaks::is_gm {dev} {
    lassign $dev path kind d g s b
    expr {$kind eq "sg13_hv_nmos" && $g ne "0" && ![peaks::is_return $d] && ![peaks::is_return $s]}
}
# the ground return: VSS itself or the core's VSSC (xdut.vssc in the benches, VSSC in the core alone)
proc peaks::is_return {n} {
    expr {$n eq "0" || [regexp -nocase {(^|[._])vss[c]?$} $n]}
}
# An hv ground switch of the drain split (bank_gnd_unit): an sg13_hv_nmos with one of its drain and
# source on the return (VSS or VSSC), the other and its gate off it. The extraction writes a finger's
# drain and source in either order, so neither is taken for the source by its place.
proc peaks::is_hv_switch {dev} {
    lassign $dev path kind d g s b
    expr {$kind eq "sg13_hv_nmos" && $g ne "0" && ([peaks::is_return $d] != [peaks::is_return $s])}
}
# A bank switch: an sg13_lv_nmos whose drain and source are both bank nodes and neither one of the
# banks' rails VM and VL (the drivers have a terminal on VDD, VSS, VM or VL). A bank node lies under
# bank_pri xbp or bank_sec xbs in the schematic (xdut.xcore.xbp.xu_c3_0.xa); in the core's flat
# extraction it is either named so (xdut.xcore.xbp_xu_c0_0_xa) or, where the extractor names a
# unit's own inner node by its position, a generated net of the core (xdut.xcore.net_n73_74_167_38):
# the core's other nets (T, the tail's, the pins) all carry names.
proc peaks::is_bank_switch {dev} {
    lassign $dev path kind d g s b
    if {$kind ne "sg13_lv_nmos" || $d eq $s} { return 0 }
    foreach n [list $d $s] {
        if {![regexp {\.xb[ps][._]|xcore\.net_|^net_} $n] || [regexp {[._]v[ml]$} $n]} { return 0 }
    }
    return 1
}
# A static CMOS driver: a device whose gate is a control pin (BAND, C3..C0, F3..F0, EN), a bank
# driver's inverted output g_* or the tail's EN buffer enb*. Its channel carries only the microampere
# currents coupled through the gates it holds.
proc peaks::is_driver {dev} {
    lassign $dev path kind d g s b
    regexp {(^|[._])(band|c[0-3]|f[0-3]|en|enb[0-9]|g_[a-z0-9]+)$} $g
}
