# ISF extraction on an ideal lossless LC tank (tests/fixtures/lc_lossless.sp). Every run takes the
# settling run's step (the snapshot carries it): 1 ps, about T/240 at 4.1 GHz. At 2 ps the reversed
# impulse test failed: 3.0% of the largest shift against its 2%.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

proc isf_lc {tag dq} {
    return [run_script isf.tcl --circuit [file join $::fix lc_lossless.sp] --pos a --neg 0 \
        --inject a=1.5e-12 --settle-ns 210 --cycles 10 --phases 16 --dq $dq \
        --out [file join $::work $tag] --step-ps 1]
}
set base [isf_lc base 1e-14]
set neg [isf_lc neg -1e-14]
set dbl [isf_lc dbl 2e-14]

test isf-lossless-rms {ideal lossless LC: ISF rms 1/sqrt(2) within 2%} -body {
    lassign $base status out err
    set g [dict get [figures $out] isf_rms_a]
    expr {$status == 0 && abs($g / sqrt(0.5) - 1) < 0.02}
} -result 1

test isf-lossless-shape {ideal lossless LC: ISF is cos(2 pi phase) within 0.03 at every phase} -body {
    set worst 0
    foreach r [read_tsv [file join $::work base isf.tsv]] {
        lassign $r ph g
        set e [expr {abs($g - cos(2 * acos(-1) * $ph))}]
        if {$e > $worst} { set worst $e }
    }
    expr {$worst < 0.03}
} -result 1

test isf-reverse {a reversed impulse flips the measured shift (within 2% of the largest shift)} -body {
    set a [read_tsv [file join $::work base dphi.tsv]]
    set b [read_tsv [file join $::work neg dphi.tsv]]
    set mx 0; set worst 0
    foreach ra $a rb $b {
        set x [lindex $ra 1]; set y [lindex $rb 1]
        set mx [expr {max($mx, abs($x))}]
        set worst [expr {max($worst, abs($x + $y))}]
    }
    expr {[lindex $neg 0] == 0 && $worst < 0.02 * $mx}
} -result 1

test isf-double {doubling the charge doubles the shift (within 2% of the largest shift)} -body {
    set a [read_tsv [file join $::work base dphi.tsv]]
    set b [read_tsv [file join $::work dbl dphi.tsv]]
    set mx 0; set worst 0
    foreach ra $a rb $b {
        set x [lindex $ra 1]; set y [lindex $rb 1]
        set mx [expr {max($mx, abs($y))}]
        set worst [expr {max($worst, abs($y - 2 * $x))}]
    }
    expr {[lindex $dbl 0] == 0 && $worst < 0.02 * $mx}
} -result 1

test isf-coarse-step {a step longer than the injection pulse (4 ps against 2.4 ps) still injects the whole charge: ISF rms 1/sqrt(2) within 2%} -body {
    lassign [run_script isf.tcl --circuit [file join $::fix lc_lossless.sp] --pos a --neg 0 \
        --inject a=1.5e-12 --settle-ns 210 --cycles 10 --phases 16 --dq 1e-14 --lin-phases 4 \
        --out [file join $::work coarse] --step-ps 4] status out err
    if {$status} { return $err }
    expr {abs([dict get [figures $out] isf_rms_a] / sqrt(0.5) - 1) < 0.02}
} -result 1

test isf-restart {the restart repeats the settled crossings within 1e-4 of a period} -body {
    expr {[dict get [figures [lindex $base 1]] restart_err_period] < 1e-4}
} -result 1

# Damaged ngspice output, through a stand-in ngspice (tests/fixtures/ngspice_fault.sh)
proc with_fault {deck kind} {
    set ::env(NGSPICE) [file join $::fix ngspice_fault.sh]
    set ::env(FAULT_DECK) $deck
    set ::env(FAULT_KIND) $kind
    set r [isf_lc fault_$kind 1e-14]
    unset ::env(NGSPICE) ::env(FAULT_DECK) ::env(FAULT_KIND)
    return $r
}
test isf-truncated {a truncated transient ends in a clear error and no figure} -body {
    one_line_error [with_fault ref.cir truncate] {truncated transient}
} -result 1

test isf-garbled {a garbled transient ends in a clear error and no figure} -body {
    one_line_error [with_fault inj_a_3.cir garble] {garbled ngspice output}
} -result 1

cleanupTests
