#!/usr/bin/env tclsh
# pn.tcl: phase-noise estimate from the ISF and .noise at held states along the cycle (architecture,
# "Phase noise estimate: ISF and noise", steps 3 and 4; finding DR8).
#
# tclsh scripts/pn.tcl --circuit FILE --isf DIR --hold "NODE ..." --offsets "1e5 1e6 3e6" --out DIR2
#     [--tol-pct 2] [--feed "all" | "NODE ..."] [--devices "DEVICE ..."] [--op-check fail|report]
#     [--value-of "NODE=VECTOR ..."] [--free "NODE ..."] [--curve "dec 20 1e4 1e7"]
#
# At each of the ISF's phases the reference run, restored from the ISF run's snapshot (snload),
# gives every node voltage and inductor current. Each listed node is held by a voltage source at its
# instantaneous voltage; every inductor gets a 1 F series capacitor (no DC loop through held nodes)
# and a parallel DC current source at its instantaneous current, so the DC operating point is the
# transient's state at that instant. The holding currents are summed through CCVS (H) weighted by
# Gamma_n / q_max,n into one output, so correlated currents (a resistor or a channel between two
# held nodes) add as amplitudes.
#   white:   .noise of that output at f0 (a winding's series R then injects 4kT/Rp, not 4kT/Rs)
#   flicker: .noise at the offset with the weights mean(Gamma_n) / q_max,n, less the same at f0
#            (only the low-frequency excess is added, the white part being counted once)
# L(df) = 10 log10( mean over phases / (2 (2 pi df)^2) ) - 20 log10(f0 / 4 GHz).
# Attribution (FC5): every .noise carries a points-per-summary count, so each device's contribution
# (and its sources') is read too and averaged over the phases as the total: pn_<1m>_white_dbc,
# pn_<1m>_flicker_dbc (true 1/f sources only), pn_<1m>_lf_excess_dbc (white sources' density at the
# offset over their density near f0: a white source behind a low-pass filter), the five largest
# contributors at the offset nearest 1 MHz (pn_1m_top1_dbc ...) and near f0 (pn_f0_top1_dbc ..., the
# white part as L at that offset), each named on a "# pn_1m_topN:" line, -999 where fewer contribute;
# pn_attribution_sum_ratio (the devices' white parts over the total's, 1 when every source is
# counted); pn_lf_share_<f> and pn_flicker_share_<f> (the low-frequency excess and its true 1/f part
# as shares of L). Every contributor's densities go to OUT/attribution.tsv.
# What the kit's devices give in ngspice 45 (a .noise with points-per-summary 1 on sg13_lv_nmos, rppd,
# cap_cmim and an R): the PSP MOS (OSDI) onoise_n.X.nsg13_lv_nmos with _flicker (listed twice, one of
# them zero), _idid (channel thermal), _ididedge, _igig (induced gate), _igs, _igd (gate current),
# _ibs, _ibd (junctions), _rgate, _rsource, _rdrain, _rbulk, _rwell, _rjuns, _rjund; the rppd
# (r3_cmc, OSDI) onoise_n.X.nr1 with "_body thermal noise", "_body 1/f noise", "_end 1 resistance
# thermal noise", "_end 1 parasitic shot noise" (and end 2); ngspice's R _thermal and _1overf (the
# MIM's 55 mohm series R among them). The squares of a device's sources add up to its total, and the
# devices' to onoise_spectrum.
# Fed nodes (--feed): held in DC only, through 100 H (and 1 mohm, so that a node already tied to a
# source by a zero-volt path makes no source loop) from a source at the node's instantaneous voltage.
# The operating point then sits at the transient's node voltages, while above a few hundred Hz the
# node is free: noise of the devices behind a capacitor (bank switch nodes, a filtered bias gate)
# still reaches the held nodes instead of flowing into a holding source. "all": every node of the
# reference run that is neither held, nor an internal node of a device model (a name with #).
# The check of the held operating point: each node neither held nor fed must be within tol-pct of
# max(|V|, the node's amplitude) of the transient's voltage, and each device of --devices (ngspice
# instance names of OSDI transistors, e.g. n.xdut.xgm.xm1.nsg13_hv_nmos) must carry a channel
# current [ids] within tol-pct of max(|I|, the current's amplitude over the cycle, 1 uA) of the
# transient's. Values at the phase times are cubic interpolations of the reference run. Otherwise
# the run fails (--op-check report: prints the worst departure and goes on).
# --value-of NODE=VECTOR: a held or fed node takes the transient value of another vector of the
# reference run. For a gate node that drives one transistor alone, VECTOR is the model's internal
# gate (e.g. n.xdut.xgm.xm1.nsg13_hv_nmos#gp): an op has no displacement current, so holding the
# outer gate would leave the inner gate off by the drop across the model's gate resistance.
# --curve SWEEP: also the whole curve L(df) over a .noise sweep (ngspice's "dec N F1 F2" or "lin N F1
# F2") of the mean-weighted output at every phase, combined as the printed offsets are (white near f0
# plus the low-frequency excess over the same at f0), into OUT/curve.csv: offset_hz, l_dbc_hz (at the
# carrier f0 itself) and l_4ghz_dbc_hz (normalised to 4 GHz as the printed figures). The printed
# figures come from their own runs and do not change; at an offset that the sweep and --offsets share
# the two agree (the same density, another .noise run). One more .noise a phase, with no
# points-per-summary count (no per-device output).
# --free NODE: neither held nor fed nor checked: a node tied to a held node by a zero-volt source
# (a loop probe) follows it in the op; feeding it would short the two sources' difference.

source [file join [file dirname [file normalize [info script]]] spice.tcl]
set spice::prog pn.tcl

set spec {
    {circuit file "" "!SPICE file as given to isf.tcl"}
    {isf string "" "!output folder of isf.tcl"}
    {hold string "" "!charge-storing nodes to hold"}
    {offsets string "1e5 1e6 3e6" "offset frequencies in Hz"}
    {out dir "" "!output folder"}
    {tol-pct posnumber 2 "held operating point tolerance in percent"}
    {feed string "" "nodes held in DC only (all: every other node)"}
    {devices string "" "OSDI transistor instances whose channel current is checked"}
    {op-check string fail "fail or report: what a held op outside the tolerance does"}
    {value-of string "" "NODE=VECTOR: hold or feed NODE at VECTOR's transient value"}
    {free string "" "nodes left to the op and not checked"}
    {curve string "" "a .noise sweep (dec N F1 F2) for the whole curve in OUT/curve.csv"}
    {feed-henry posnumber 100 "inductance of each DC feed in H (1e-12: the fed nodes held at every frequency, for comparison)"}
}
set o [spice::parse_opts $argv $spec]
set offsets [dict get $o offsets]
set curve [dict get $o curve]
if {$curve ne ""} { spice::sweep --curve $curve }
set scurve [dict create]
if {[llength $offsets] == 0} { spice::die "--offsets: empty; give frequencies in Hz like \"1e5 1e6 3e6\"" }
foreach f $offsets { spice::need_number --offsets $f 1 }
set hold [string tolower [dict get $o hold]]
if {[llength $hold] == 0} { spice::die "--hold: empty; give the charge-storing nodes" }
set feed [string tolower [dict get $o feed]]
set devices [string tolower [dict get $o devices]]
set opcheck [dict get $o op-check]
set valueof [spice::parse_pairs --value-of [dict get $o value-of] 0]
set free [string tolower [dict get $o free]]
if {$opcheck ni {fail report}} { spice::die "--op-check: '$opcheck' is not valid; valid: fail report" }
set isfdir [file normalize [dict get $o isf]]
if {![file isdirectory $isfdir] || ![file readable [file join $isfdir state]]} {
    spice::die "--isf: '[dict get $o isf]' holds no isf.tcl state; give the --out folder of isf.tcl"
}
set out [dict get $o out]
set tol [expr {[dict get $o tol-pct] / 100.0}]
file mkdir $out
set t_start [clock milliseconds]

set st [spice::read_file [file join $isfdir state]]
if {[catch {dict size $st}]} { spice::die "--isf: state file is garbled" }
foreach k {period f0 phases nodes snap snapckt tsave pos neg options} {
    if {![dict exists $st $k]} { spice::die "--isf: state file misses '$k'" }
}
set T [dict get $st period]
set f0 [dict get $st f0]
set phases [dict get $st phases]
set pos [dict get $st pos]
set neg [dict get $st neg]
set tsave [dict get $st tsave]
set extra [dict get $st options]
set cnode [dict get $st nodes]

# ISF table
set rows [split [string trim [spice::read_file [file join $isfdir isf.tsv]]] \n]
set cols [lrange [lindex $rows 0] 1 end]
set gamma [dict create]
foreach n $cols { dict set gamma $n {} }
foreach r [lrange $rows 1 end] {
    if {[llength $r] != [llength $cols] + 1} { spice::die "--isf: isf.tsv is garbled" }
    foreach n $cols v [lrange $r 1 end] {
        spice::need_number "isf.tsv $n" $v
        dict lappend gamma $n $v
    }
}
if {[llength [lrange $rows 1 end]] != $phases} { spice::die "--isf: isf.tsv has [llength [lrange $rows 1 end]] phases, state says $phases" }
foreach n $cols {
    if {$n ni $hold} { spice::die "--hold: ISF node '$n' is not held; hold every ISF node ([join $cols { }]) and the other charge-storing nodes" }
}

# circuit copy: kicks held at their final value, inductors with series 1 F and a parallel DC source
lassign [spice::without_kicks [spice::expand [dict get $o circuit]]] lines kicks
set held_lines {}
set inductors {}
foreach line $lines {
    if {[regexp -nocase {^\s*(l\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name a b rest]} {
        set lname [string tolower $name]
        lappend held_lines "$name $a pnblk_$lname $rest" "cpnblk_$lname pnblk_$lname $b 1" "ipnblk_$lname $a $b DC 0"
        lappend inductors $lname
        continue
    }
    lappend held_lines $line
}
set held_circuit [file join $out circuit_held.sp]
spice::write_file $held_circuit "[join $held_lines \n]\n"
proc control {body} {
    return ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n$body\n.endc\n.end\n"
}
set opt [expr {$extra ne "" ? ".options $extra\n" : ""}]

# --- reference period from the saved state --------------------------------------------------------
# restored from the ISF run's snapshot (snload); times from here on count from the snapshot
set tstop [expr {2.2 * $T}]
# the saved circuit, with a .save card for the device currents (the circuit itself unchanged, so
# the snapshot loads into it)
set refckt [dict get $st snapckt]
set idvecs [lmap d $devices {string cat @ $d {[ids]}}]
if {[llength $devices]} {
    set refckt [file join $out circuit_snap_ids.cir]
    spice::write_file $refckt "* the ISF runs' circuit with device currents saved (written by pn.tcl)\n.include [dict get $st snapckt]\n.save all [join $idvecs { }]\n"
}
set r [spice::restored [file join $out ref.cir] "pn reference (written by pn.tcl)" $refckt \
    [dict get $st snap] [expr {$tsave + $tstop}] "" all]
foreach iv $idvecs {
    if {![dict exists $r $iv]} { spice::die "--devices: no current vector '$iv' in the reference run; give ngspice instance names of OSDI transistors" }
}
set t [lmap x [dict get $r time] {expr {$x - $tsave}}]
foreach n [list $pos $neg] {
    if {$n ne "0" && ![dict exists $r $n]} { spice::die "reference run: output misses node '$n'" }
}
set vd [dict get $r $pos]
if {$neg ne "0"} { set vd [spice::diff $vd [dict get $r $neg]] }
set c [spice::crossings $t $vd 1]
set c1 ""
foreach x $c { if {$x > 0.5 * $T} { set c1 $x; break } }
if {$c1 eq "" || $c1 + $T > $tstop} { spice::die "reference run: no rising crossing of $pos - $neg after half a period" }
foreach n $hold {
    if {![dict exists $r $n]} { spice::die "--hold: node '$n' is not in the circuit" }
}
set vecs [dict keys $r]
set unheld {}
set fed {}
if {$feed ni {"" all}} {
    foreach n $feed {
        if {![dict exists $r $n]} { spice::die "--feed: node '$n' is not in the circuit" }
        if {$n in $hold} { spice::die "--feed: node '$n' is also held; a node is held or fed, not both" }
    }
}
foreach v $vecs {
    if {$v eq "time" || [string index $v 0] eq "@" || [string first # $v] >= 0 || $v in $hold || $v in $free || [string match pnblk_* [lindex [split $v .] end]]} { continue }
    if {$feed eq "all" || $v in $feed} { lappend fed $v; continue }
    lappend unheld $v
}
set swing [dict create]
dict for {n vec} $valueof {
    if {![dict exists $r $vec]} { spice::die "--value-of: no vector '$vec' in the reference run" }
    if {$n ni $hold && $n ni $fed} { spice::die "--value-of: node '$n' is neither held nor fed" }
}
proc src_of {n} {
    global valueof
    return [expr {[dict exists $valueof $n] ? [dict get $valueof $n] : $n}]
}
foreach v [concat $unheld $idvecs] {
    dict set swing $v [spice::amplitude $t [dict get $r $v] $c1 [expr {$c1 + $T}]]
}

# --- per-device attribution (FC5) ---------------------------------------------------------------------
# .noise with a points-per-summary count prints, for each noise device, its total and each of its
# sources: onoise_<device> and onoise_<device>_<source>, V/sqrt(Hz) at the output. A contributor is
# the device as the cells name it: n.xdut.xtail.xmt.nsg13_lv_nmos (an OSDI device inside a kit
# subcircuit) is xdut.xtail.xmt, r.xdut.xtank.rpa is xdut.xtank.rpa. Its true 1/f part is the sum of
# its sources named flicker (PSP), "body 1/f noise" (r3_cmc) or 1overf (ngspice's R); every other
# source (thermal, shot, induced gate noise) is white at its origin.
# Sums over the phases, of squares: att_tot(SECTION,CONTRIBUTOR), att_fl(SECTION,CONTRIBUTOR).
array set att_tot {}
array set att_fl {}
set att_contribs [dict create]
proc contributor {nm} {
    if {[regexp {^([a-z])\.(.*)$} $nm -> letter path]} {
        if {$letter eq "n" && [string first . $path] > 0} { set path [join [lrange [split $path .] 0 end-1] .] }
        return $path
    }
    return $nm
}
proc attribute {k} {
    upvar parts parts
    global att_tot att_fl att_contribs
    dict for {sect lst} $parts {
        set names [dict create]
        foreach {nm v} $lst { dict set names $nm 1 }
        foreach {nm v} $lst {
            # a source: a listed device's name, then _ and the source's name; else a device's total
            set dev ""
            set idx [string length $nm]
            while {[set idx [string last _ $nm [expr {$idx - 1}]]] > 0} {
                if {[dict exists $names [string range $nm 0 [expr {$idx - 1}]]]} { set dev [string range $nm 0 [expr {$idx - 1}]]; break }
            }
            if {$dev eq ""} {
                set c [contributor $nm]
                dict set att_contribs $c 1
                if {![info exists att_tot($sect,$c)]} { set att_tot($sect,$c) 0.0; set att_fl($sect,$c) 0.0 }
                set att_tot($sect,$c) [expr {$att_tot($sect,$c) + $v * $v}]
            } elseif {[regexp -nocase {flicker|1/f|1overf} [string range $nm [string length $dev] end]]} {
                set c [contributor $dev]
                if {![info exists att_fl($sect,$c)]} { set att_tot($sect,$c) 0.0; set att_fl($sect,$c) 0.0 }
                set att_fl($sect,$c) [expr {$att_fl($sect,$c) + $v * $v}]
            }
        }
    }
}

# --- one held .op and .noise run per phase -------------------------------------------------------------
set wgt_mean [dict create]
foreach n $cols {
    set q [lindex [dict get $cnode $n] 2]
    dict set wgt_mean $n [expr {[spice::mean [dict get $gamma $n]] / $q}]
}
set sw {}
set sm0 {}
set smf [dict create]
set worst_op 0.0
set worst_each [dict create]
for {set k 0} {$k < $phases} {incr k} {
    set tk [expr {$c1 + $k * $T / double($phases)}]
    set net ""
    set prev_w 0
    set prev_m 0
    set j 0
    foreach n $hold {
        incr j
        set v [spice::at3 $t [dict get $r [src_of $n]] $tk]
        append net "vpnhold$j $n 0 DC $v\n"
        set gw 0.0
        set gm 0.0
        if {[dict exists $gamma $n]} {
            set q [lindex [dict get $cnode $n] 2]
            set gw [expr {[lindex [dict get $gamma $n] $k] / $q}]
            set gm [dict get $wgt_mean $n]
        }
        append net "hpnw$j pnw$j $prev_w vpnhold$j $gw\nhpnm$j pnm$j $prev_m vpnhold$j $gm\n"
        set prev_w pnw$j
        set prev_m pnm$j
    }
    append net "vpnin pnin 0 DC 0 AC 1\nrpnin pnin 0 1\n"
    set j 0
    foreach n $fed {
        incr j
        append net "vpnf$j pnf$j 0 DC [spice::at3 $t [dict get $r [src_of $n]] $tk]\nrpnf$j pnf$j pnfr$j 1m\nlpnf$j pnfr$j $n [dict get $o feed-henry]\n"
    }
    set ctl ""
    foreach l $inductors {
        # branch current of the inductor in the transient, as a DC source across it
        set hits [lsearch -all -inline -regexp $vecs "^(l\\.)?(.*\\.)?${l}#branch\$"]
        foreach h $hits {
            regsub {#branch$} $h {} dev
            set parts [split $dev .]
            if {[llength $parts] > 1} {
                set path "i.[join [lrange $parts 1 end-1] .].ipnblk_[lindex $parts end]"
            } else {
                set path "ipnblk_$dev"
            }
            append ctl "alter @$path\[dc\] = [spice::at3 $t [dict get $r $h] $tk]\n"
        }
    }
    append ctl "op\necho pnmark op\nprint all\n"
    foreach iv $idvecs { append ctl "print $iv\n" }
    # each .noise with a points-per-summary count of 1: the noise plot then holds every device's
    # contribution (onoise_<device> and onoise_<device>_<source>, V/sqrt(Hz) at the output)
    append ctl "noise v($prev_w) vpnin lin 1 $f0 $f0 1\necho pnmark w\nprint all\n"
    append ctl "noise v($prev_m) vpnin lin 1 $f0 $f0 1\necho pnmark m0\nprint all\n"
    set fi 0
    foreach f $offsets {
        append ctl "noise v($prev_m) vpnin lin 1 $f $f 1\necho pnmark f$fi\nprint all\n"
        incr fi
    }
    if {$curve ne ""} {
        # the whole curve: the mean-weighted output over the sweep; the spectrum is the plot before
        # the integrated one that .noise leaves current
        append ctl "noise v($prev_m) vpnin $curve\nsetplot previous\nwrdata [file join $out curve_$k.txt] onoise_spectrum\n"
    }
    set d [file join $out held_$k.cir]
    spice::write_file $d "* pn held state $k (written by pn.tcl)\n.include $held_circuit\n$opt$net[control $ctl]"
    set log [spice::run $d]
    # parse: op values, then the noise densities in order
    set sect ""
    set opv [dict create]
    set dens [dict create]
    set parts [dict create]
    foreach line [split $log \n] {
        if {[regexp {^pnmark (\S+)} $line -> sect]} { continue }
        if {$sect eq "op" && [regexp {^\s*(?:v\()?([^\s()=]+)\)?\s*=\s*(\S+)\s*$} $line -> nm val]} {
            dict set opv [string tolower $nm] $val
        } elseif {$sect ne "op" && $sect ne "" && [regexp {^\s*onoise_spectrum\s*=\s*(\S+)} $line -> val]} {
            dict set dens $sect [spice::need_number "noise density at state $k" $val]
        } elseif {$sect ne "op" && $sect ne "" && [regexp {^\s*onoise_(.+?)\s*=\s*(\S+)\s*$} $line -> nm val]} {
            # a device's total or one of its sources (names may hold blanks: r3_cmc's "body 1/f noise")
            dict lappend parts $sect [string tolower $nm] [spice::need_number "noise of $nm at state $k" $val]
        }
    }
    attribute $k
    foreach s [concat w m0 [lmap i [lsort -integer [lsearch -all $offsets *]] {string cat f $i}]] {
        if {![dict exists $dens $s]} { spice::die "held state $k: missing noise density '$s' (truncated ngspice log [file tail [file rootname $d]].log)" }
    }
    foreach v [concat $unheld $idvecs] {
        if {![dict exists $opv $v]} { spice::die "held state $k: operating point misses '$v'" }
        set vt [spice::at3 $t [dict get $r $v] $tk]
        set vo [spice::need_number "op of $v" [dict get $opv $v]]
        set isdev [expr {[string index $v 0] eq "@"}]
        set scale [expr {max(abs($vt), [dict get $swing $v], $isdev ? 1e-6 : 1e-3)}]
        set e [expr {abs($vo - $vt) / $scale}]
        if {![dict exists $worst_each $v] || $e > [lindex [dict get $worst_each $v] 0]} {
            dict set worst_each $v [list $e $k $vo $vt $scale]
        }
        if {$e > $worst_op} {
            set worst_op $e
            set worst_what [format "state %d, %s: %.5g %s in the held op, %.5g in the transient" $k $v $vo [expr {$isdev ? "A" : "V"}] $vt]
        }
        if {$e > $tol && $opcheck eq "fail"} {
            spice::die "held state $k: [expr {$isdev ? "device current" : "node"}] '$v' at [format %.5g $vo] in the held op, [format %.5g $vt] in the transient ([format %.2f [expr {100 * $e}]]% > [dict get $o tol-pct]%); hold or feed every charge-storing node"
        }
    }
    if {$curve ne ""} {
        set cf [file join $out curve_$k.txt]
        if {![file readable $cf]} { spice::die "held state $k: no curve file [file tail $cf] (log [file tail [file rootname $d]].log)" }
        set crows [split [string trim [spice::read_file $cf]] \n]
        if {[join [string tolower [lindex $crows 0]] " "] ne "frequency onoise_spectrum" || [llength $crows] < 3} {
            spice::die "held state $k: garbled curve file [file tail $cf]"
        }
        foreach crow [lrange $crows 1 end] {
            if {[llength $crow] != 2} { spice::die "held state $k: garbled curve file [file tail $cf]: '$crow'" }
            lassign $crow cfr cv
            dict lappend scurve [format %.6e [spice::need_number "curve frequency" $cfr 1]] [expr {[spice::need_number "curve density" $cv] ** 2}]
        }
        file delete $cf
    }
    lappend sw [expr {[dict get $dens w] ** 2}]
    lappend sm0 [expr {[dict get $dens m0] ** 2}]
    for {set i 0} {$i < [llength $offsets]} {incr i} { dict lappend smf $i [expr {[dict get $dens f$i] ** 2}] }
}

# the held-op check, each checked node and device at its worst state
set txt "vector\tworst_pct\tstate\theld_op\ttransient\tscale\n"
foreach {v w} [lsort -stride 2 -index {1 0} -real -decreasing $worst_each] {
    lassign $w e k vo vt sc
    append txt "$v\t[format %.3f [expr {100 * $e}]]\t$k\t$vo\t[format %.6g $vt]\t[format %.4g $sc]\n"
}
spice::write_file [file join $out op_check.tsv] $txt

# --- phase noise -------------------------------------------------------------------------------------
proc oname {f} {
    foreach {unit div} {g 1e9 m 1e6 k 1e3} {
        if {$f >= $div} { return [string trimright [string trimright [format %.3f [expr {$f / $div}]] 0] .]$unit }
    }
    return [string trimright [string trimright [format %.3f $f] 0] .]
}
set white [spice::mean $sw]
set lines {}
set stot [dict create]
# an attribution sum over the phases, as a mean (0 for a contributor that a section lacks)
proc att_get {kind sect c} {
    global att_tot att_fl phases
    if {$kind eq "tot"} {
        return [expr {[info exists att_tot($sect,$c)] ? $att_tot($sect,$c) / double($phases) : 0.0}]
    }
    return [expr {[info exists att_fl($sect,$c)] ? $att_fl($sect,$c) / double($phases) : 0.0}]
}
set norm [expr {-20.0 * log10($f0 / 4e9)}]
for {set i 0} {$i < [llength $offsets]} {incr i} {
    set f [lindex $offsets $i]
    set flick [expr {max(0.0, [spice::mean [dict get $smf $i]] - [spice::mean $sm0])}]
    set s [expr {$white + $flick}]
    if {$s <= 0} { spice::die "zero ISF-weighted noise density: no noise source reaches the held nodes" }
    set L [expr {10.0 * log10($s / (2.0 * (2 * acos(-1) * $f) ** 2)) + $norm}]
    lappend lines "pn_[oname $f]_dbc = [format %.2f $L]"
    # the low-frequency excess (every source's density at the offset over its density near f0) and
    # of it the true 1/f part alone (the sources named flicker or 1/f, below)
    lappend lines "pn_lf_share_[oname $f] = [format %.4f [expr {$flick / $s}]]"
    set fl 0.0
    dict for {c -} $att_contribs { set fl [expr {$fl + [att_get fl f$i $c] - [att_get fl m0 $c]}] }
    lappend lines "pn_flicker_share_[oname $f] = [format %.4f [expr {max(0.0, $fl) / $s}]]"
    dict set stot $i $s
}

if {$curve ne ""} {
    set csv "offset_hz,l_dbc_hz,l_4ghz_dbc_hz\n"
    set s0 [spice::mean $sm0]
    dict for {fr lst} $scurve {
        if {[llength $lst] != $phases} { spice::die "curve: [llength $lst] phases at $fr Hz, not $phases" }
        set s [expr {$white + max(0.0, [spice::mean $lst] - $s0)}]
        set L [expr {10.0 * log10($s / (2.0 * (2 * acos(-1) * $fr) ** 2))}]
        append csv "[format %.6g $fr],[format %.3f $L],[format %.3f [expr {$L + $norm}]]\n"
    }
    spice::write_file [file join $out curve.csv] $csv
}

# --- attribution: each contributor's share, averaged over the phases as the total ----------------------
#   white near f0:  W = mean of its Gamma-weighted density at f0
#   flicker:        its 1/f sources' mean-weighted density at the offset less the same at f0
#   lf excess:      its white sources' mean-weighted density at the offset less the same at f0 (a
#                   white source behind a low-pass filter, e.g. a bias resistor into a filtered gate)
#   total at the offset: W + flicker + lf excess; each as L at the offset, normalised as pn_*_dbc.
proc dbc {S f} {
    global norm
    if {$S <= 0} { return -999.0 }
    return [expr {10.0 * log10($S / (2.0 * (2 * acos(-1) * $f) ** 2)) + $norm}]
}
set atsv "contributor\twhite_f0"
foreach f $offsets { append atsv "\tflicker_[oname $f]\tlf_excess_[oname $f]\ttotal_[oname $f]" }
append atsv "\t(mean ISF-weighted densities, V^2/Hz of the weighted output; L = 10 log10(S / (2 (2 pi f)^2)) - 20 log10(f0 / 4 GHz))\n"
set arows {}
set isum 0.0
dict for {c -} $att_contribs {
    set W [att_get tot w $c]
    set row [list $c $W]
    for {set i 0} {$i < [llength $offsets]} {incr i} {
        set fl [expr {[att_get fl f$i $c] - [att_get fl m0 $c]}]
        set lw [expr {([att_get tot f$i $c] - [att_get fl f$i $c]) - ([att_get tot m0 $c] - [att_get fl m0 $c])}]
        lappend row $fl $lw [expr {$W + $fl + $lw}]
    }
    lappend arows $row
    set isum [expr {$isum + $W}]
}
set tsv $atsv
foreach r $arows { append tsv [lindex $r 0]\t[join [lmap x [lrange $r 1 end] {format %.4e $x}] \t]\n }
spice::write_file [file join $out attribution.tsv] $tsv
# the offset nearest 1 MHz carries the tops; near f0 the white part, as L at the same offset
set i1 0
for {set i 0} {$i < [llength $offsets]} {incr i} {
    if {abs(log10([lindex $offsets $i]) - 6) < abs(log10([lindex $offsets $i1]) - 6)} { set i1 $i }
}
set f1 [lindex $offsets $i1]
set on [oname $f1]
set col [expr {2 + 3 * $i1}]
set fls 0.0; set lws 0.0
foreach r $arows { set fls [expr {$fls + [lindex $r $col]}]; set lws [expr {$lws + [lindex $r [expr {$col + 1}]]}] }
lappend lines "pn_${on}_white_dbc = [format %.2f [dbc $white $f1]]"
lappend lines "pn_${on}_flicker_dbc = [format %.2f [dbc $fls $f1]]"
lappend lines "pn_${on}_lf_excess_dbc = [format %.2f [dbc $lws $f1]]"
# the device sum against the total (each device's parts add in power at the output)
lappend lines "pn_attribution_sum_ratio = [format %.4f [expr {$white > 0 ? $isum / $white : 0}]]"
set j 0
foreach r [lsort -real -decreasing -index [expr {$col + 2}] $arows] {
    if {[incr j] > 5} { break }
    lassign [lrange $r $col end] fl lw tot
    lappend lines "pn_${on}_top${j}_dbc = [format %.2f [dbc $tot $f1]]"
    lappend lines "# pn_${on}_top${j}: [lindex $r 0]: [format %.2f [dbc $tot $f1]] dBc/Hz = white near f0 [format %.2f [dbc [lindex $r 1] $f1]], flicker (1/f) [format %.2f [dbc $fl $f1]], low-frequency excess of white sources [format %.2f [dbc $lw $f1]]"
}
set j 0
foreach r [lsort -real -decreasing -index 1 $arows] {
    if {[incr j] > 5} { break }
    lappend lines "pn_f0_top${j}_dbc = [format %.2f [dbc [lindex $r 1] $f1]]"
    lappend lines "# pn_f0_top${j}: [lindex $r 0]: white density near f0, as L at $on: [format %.2f [dbc [lindex $r 1] $f1]] dBc/Hz"
}
set runs $spice::runs
lappend lines "pn_f0_ghz = [format %.6f [expr {$f0 / 1e9}]]"
lappend lines "pn_held_op_err_pct = [format %.4f [expr {100 * $worst_op}]]"
lappend lines "pn_held_nodes = [llength $hold]"
lappend lines "pn_fed_nodes = [llength $fed]"
lappend lines "pn_free_nodes = [llength $unheld]"
lappend lines "pn_checked_devices = [llength $idvecs]"
if {[info exists worst_what]} { lappend lines "# held op, largest departure: $worst_what" }
if {$worst_op > $tol} { lappend lines "# held op outside the [dict get $o tol-pct]% tolerance" }
lappend lines "pn_runs = $runs"
lappend lines "pn_sec_per_run = [format %.3f [expr {$spice::seconds / $runs}]]"
lappend lines "pn_core_seconds = [format %.1f $spice::seconds]"
if {[dict exists $st isf_runs] && [dict exists $st isf_core_seconds]} {
    lappend lines "chain_runs = [expr {$runs + [dict get $st isf_runs]}]"
    lappend lines "chain_core_seconds = [format %.1f [expr {$spice::seconds + [dict get $st isf_core_seconds]}]]"
}
lappend lines "# estimate: ISF by charge injection and .noise at $phases held states, normalised to 4 GHz; not a periodic-steady-state noise analysis"
puts [join $lines \n]
