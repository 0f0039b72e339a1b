# Phase noise of three linear tanks, each sustained by a noiseless van der Pol negative conductance,
# against the analytic value (tests/fixtures/lc_parallel_r.sp, lc_series_r.sp, lc_floating_r.sp).
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

set kT [expr {1.380649e-23 * (27 + 273.15)}]
set pi [expr {acos(-1)}]

# Analytic phase noise of one tank node (C to ground, amplitude A) fed by a white noise current of
# one-sided density Si: the limiter is noiseless and the tank linear, so Gamma = g cos(phi) with
# g = 1 single-ended; from dphi/dt = Gamma i / (C A), S_phi = mean(Gamma^2) Si / ((C A)^2 (2 pi df)^2)
# and L = S_phi / 2 = g^2 Si / (4 (C A)^2 (2 pi df)^2), then normalised to 4 GHz by -20 log10(f0/4G).
# Parallel R: Si = 4kT/R. Series-R winding: at f0 the winding injects Si = 4kT/Rp with
# Rp = (Rs^2 + (w0 L)^2) / Rs. Floating Rf across the differential tank: the same current leaves one
# node and enters the other, with Gamma_b = -Gamma_a and g = 1/2 per node (a charge on one node moves
# the differential voltage 2A by dq/C), so the two add in amplitude: (2 g)^2 = 1, Si = 4kT/Rf.
proc analytic {Si g C A f0 df} {
    global pi
    set L [expr {$g * $g * $Si / (4.0 * ($C * $A) ** 2 * (2 * $pi * $df) ** 2)}]
    return [expr {10 * log10($L) - 20 * log10($f0 / 4e9)}]
}

proc chain {tag fixture isfargs hold} {
    set isf [run_script isf.tcl --circuit [file join $::fix $fixture] {*}$isfargs --settle-ns 260 \
        --phases 32 --dq 1e-14 --out [file join $::work $tag] --step-ps 2]
    if {[lindex $isf 0]} { return [list 1 [lindex $isf 2] {} {}] }
    set pn [run_script pn.tcl --circuit [file join $::fix $fixture] --isf [file join $::work $tag] \
        --hold $hold --offsets "1e5 1e6 3e6" --out [file join $::work ${tag}_pn]]
    if {[lindex $pn 0]} { return [list 1 [lindex $pn 2] {} {}] }
    return [list 0 {} [figures [lindex $isf 1]] [figures [lindex $pn 1]]]
}

# within 1 dB at every offset
proc check {fig_isf fig_pn Si g node} {
    set f0 [expr {[dict get $fig_isf f0_ghz] * 1e9}]
    set A [dict get $fig_isf vamp_${node}_v]
    set worst 0
    foreach {name df} {100k 1e5 1m 1e6 3m 3e6} {
        set e [expr {abs([dict get $fig_pn pn_${name}_dbc] - [analytic $Si $g 1.5e-12 $A $f0 $df])}]
        set worst [expr {max($worst, $e)}]
    }
    return $worst
}

test pn-parallel-r {parallel-R tank: analytic phase noise within 1 dB} -body {
    lassign [chain par lc_parallel_r.sp {--pos a --neg 0 --inject a=1.5e-12} a] st err fi fp
    if {$st} { return $err }
    expr {[check $fi $fp [expr {4 * $kT / 387.3}] 1.0 a] < 1.0}
} -result 1

test pn-series-r {series-R winding: analytic phase noise (4kT/Rp at f0) within 1 dB} -body {
    lassign [chain ser lc_series_r.sp {--pos a --neg 0 --inject a=1.5e-12} a] st err fi fp
    if {$st} { return $err }
    set w0 [expr {2 * $pi * [dict get $fi f0_ghz] * 1e9}]
    set Rs 1.7213
    set Rp [expr {($Rs ** 2 + ($w0 * 1e-9) ** 2) / $Rs}]
    expr {[check $fi $fp [expr {4 * $kT / $Rp}] 1.0 a] < 1.0}
} -result 1

test pn-floating-r {floating R across a differential tank: analytic phase noise within 1 dB} -body {
    lassign [chain flo lc_floating_r.sp {--pos da --neg db --inject da=1.5e-12 --mirror da=db} "da db"] st err fi fp
    if {$st} { return $err }
    expr {[check $fi $fp [expr {4 * $kT / 774.6}] 1.0 da] < 1.0}
} -result 1

test pn-attribution {floating R: the devices add up to the total, the resistor is the top contributor, no flicker} -body {
    lassign [run_script pn.tcl --circuit [file join $::fix lc_floating_r.sp] --isf [file join $::work flo] \
        --hold "da db" --out [file join $::work flo_pn_att]] st out err
    if {$st} { return $err }
    set f [figures $out]
    list [expr {abs([dict get $f pn_attribution_sum_ratio] - 1) < 0.01}] \
        [expr {abs([dict get $f pn_1m_top1_dbc] - [dict get $f pn_1m_dbc]) < 0.05}] \
        [regexp -line {^# pn_1m_top1: rf: } $out] [dict get $f pn_1m_flicker_dbc] [dict get $f pn_flicker_share_1m]
} -result {1 1 1 -999.00 0.0000}

test pn-curve {--curve: the printed figures unchanged; the curve agrees with them and falls 20 dB a decade} -body {
    lassign [run_script pn.tcl --circuit [file join $::fix lc_parallel_r.sp] --isf [file join $::work par] \
        --hold a --out [file join $::work par_pn_curve] --curve "dec 10 1e5 1e7"] st out err
    if {$st} { return $err }
    lassign [run_script pn.tcl --circuit [file join $::fix lc_parallel_r.sp] --isf [file join $::work par] \
        --hold a --out [file join $::work par_pn_nocurve]] st0 out0 err0
    if {$st0} { return $err0 }
    set f [figures $out]
    set f0 [figures $out0]
    foreach k [dict keys $f0 pn_*] {
        if {![string match *seconds $k] && ![string match *per_run $k] && [dict get $f $k] ne [dict get $f0 $k]} { return "$k: [dict get $f $k] with --curve, [dict get $f0 $k] without" }
    }
    set ch [open [file join $::work par_pn_curve curve.csv]]
    set rows [lrange [split [string trim [read $ch]] \n] 1 end]
    close $ch
    set L [dict create]
    foreach r $rows { lassign [split $r ,] fr l l4; dict set L [format %.0f $fr] $l4 }
    list [llength $rows] [expr {abs([dict get $L 100000] - [dict get $f pn_100k_dbc]) < 0.01}] \
        [expr {abs([dict get $L 1000000] - [dict get $f pn_1m_dbc]) < 0.01}] \
        [expr {abs([dict get $L 100000] - [dict get $L 1000000] - 20) < 0.05}]
} -result {21 1 1 1}

test pn-estimate-line {the output says it is an estimate} -body {
    set f [file join $::work par_pn circuit_held.sp]
    lassign [run_script pn.tcl --circuit [file join $::fix lc_parallel_r.sp] --isf [file join $::work par] \
        --hold a --out [file join $::work par_pn2]] st out err
    expr {$st == 0 && [regexp -line {^# estimate} $out]}
} -result 1

cleanupTests
