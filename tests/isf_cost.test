# The chain's cost levers in isf.tcl on the floating-R differential tank (tests/fixtures/lc_floating_r.sp,
# ISF of one node 1/(2 sqrt 2) of a sine): settling at a coarse step then a fine stage from the coarse
# snapshot (--coarse-ps), fewer cycles for a node (--node-cycles), injections at the even phases only
# (--phase-step 2). About 10 s.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

set r [run_script isf.tcl --circuit [file join $::fix lc_floating_r.sp] --pos da --neg db --inject da=1.5e-12 \
    --mirror da=db --settle-ns 260 --phases 32 --dq 1e-14 --out [file join $::work cost] --step-ps 2 \
    --coarse-ps 8 --fine-ns 20 --phase-step 2 --lin-phases 8 --node-cycles da=12]

test isf-cost-rms {coarse settling, 12 cycles, 16 injected phases: ISF rms within 1% of 1/(2 sqrt 2)} -body {
    lassign $r status out err
    if {$status} { return $err }
    set f [figures $out]
    list [expr {abs([dict get $f isf_rms_da] * 2 * sqrt(2) - 1) < 0.01}] [dict get $f isf_runs] \
        [expr {[dict get $f restart_err_period] < 1e-4}] [expr {[dict get $f settle_fine_err_pct] < 0.1}]
} -result {1 29 1 1}

test isf-cost-interp {the odd phases are the cubic through their injected neighbours} -body {
    set rows [read_tsv [file join $::work cost dphi.tsv]]
    set p [lmap row $rows {lindex $row 1}]
    set k 5
    set want [expr {(-[lindex $p 2] + 9 * [lindex $p 4] + 9 * [lindex $p 6] - [lindex $p 8]) / 16.0}]
    # dphi.tsv holds 7 digits
    set big [tcl::mathfunc::max {*}[lmap x $p {expr {abs($x)}}]]
    list [expr {abs([lindex $p $k] - $want) < 1e-5 * $big}] \
        [llength [glob -nocomplain -directory [file join $::work cost] inj_da_*.cir]]
} -result {1 16}

test isf-cost-bad-phase-step {--phase-step 3 is refused with one line} -body {
    one_line_error [run_script isf.tcl --circuit [file join $::fix lc_floating_r.sp] --pos da --neg db \
        --inject da=1.5e-12 --settle-ns 260 --dq 1e-14 --out [file join $::work bad] --phase-step 3] {--phase-step: '3' is not valid; valid: 1 2}
} -result 1

cleanupTests
