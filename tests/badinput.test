# Bad input to each script ends with exit status 1, one line on stderr naming what was wrong, and
# no figure on stdout.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

set lc [file join $::fix lc_lossless.sp]
set isf_ok [list --circuit $lc --pos a --neg 0 --inject a=1.5e-12 --settle-ns 210 --dq 1e-14 --out [file join $::work bad]]

test bad-isf-option {isf.tcl: unknown option} -body {
    one_line_error [run_script isf.tcl {*}$isf_ok --nokit 1] {unknown option '--nokit'.*valid options}
} -result 1
test bad-isf-file {isf.tcl: missing circuit file} -body {
    one_line_error [run_script isf.tcl {*}[lreplace $isf_ok 1 1 /nonexistent/nokit.sp]] {no readable file}
} -result 1
test bad-isf-number {isf.tcl: non-numeric charge} -body {
    one_line_error [run_script isf.tcl {*}$isf_ok --dq 1f] {--dq: '1f' is not a number}
} -result 1
test bad-isf-inject {isf.tcl: garbled inject list} -body {
    one_line_error [run_script isf.tcl {*}$isf_ok --inject a:1p] {not NODE=VALUE}
} -result 1
test bad-isf-node {isf.tcl: a node not in the circuit} -body {
    one_line_error [run_script isf.tcl {*}$isf_ok --inject nokit=1e-12] {node 'nokit' is not in the circuit}
} -result 1
test bad-isf-ngspice {isf.tcl: an ngspice error (bad circuit line)} -body {
    set f [file join $::work broken.sp]
    set h [open $f w]; puts $h "L1 a 0 1n\nC1 a 0\nIkick 0 a PWL(0 0 10p 0.1 20p 0)"; close $h
    one_line_error [run_script isf.tcl {*}[lreplace $isf_ok 1 1 $f]] {ngspice failed|not in the circuit}
} -result 1

test bad-isf-linphases {isf.tcl: a linearity phase count that does not divide the phases} -body {
    one_line_error [run_script isf.tcl {*}$isf_ok --phases 32 --lin-phases 5] {--lin-phases: 5 does not divide}
} -result 1
test bad-isf-settlecheck {isf.tcl: an unknown settle-check mode} -body {
    one_line_error [run_script isf.tcl {*}$isf_ok --settle-check nokit] {--settle-check: 'nokit' is not valid; valid: fail report}
} -result 1

set pn_ok [list --circuit $lc --isf [file join $::work nostate] --hold a --out [file join $::work badpn]]
test bad-pn-option {pn.tcl: unknown option} -body {
    one_line_error [run_script pn.tcl {*}$pn_ok --nokit 1] {unknown option '--nokit'.*valid options}
} -result 1
test bad-pn-file {pn.tcl: missing circuit file} -body {
    one_line_error [run_script pn.tcl {*}[lreplace $pn_ok 1 1 /nonexistent/nokit.sp]] {no readable file}
} -result 1
test bad-pn-isf {pn.tcl: an ISF folder without state} -body {
    one_line_error [run_script pn.tcl {*}$pn_ok] {holds no isf.tcl state}
} -result 1
test bad-pn-number {pn.tcl: non-numeric offset} -body {
    one_line_error [run_script pn.tcl {*}$pn_ok --offsets "1e5 1meg"] {'1meg' is not a number}
} -result 1
test bad-pn-tol {pn.tcl: non-numeric tolerance} -body {
    one_line_error [run_script pn.tcl {*}$pn_ok --tol-pct two] {--tol-pct: 'two' is not a positive number}
} -result 1

test bad-pn-opcheck {pn.tcl: an unknown op-check mode} -body {
    one_line_error [run_script pn.tcl {*}$pn_ok --op-check nokit] {--op-check: 'nokit' is not valid; valid: fail report}
} -result 1
test bad-pn-valueof {pn.tcl: a garbled value-of list} -body {
    one_line_error [run_script pn.tcl {*}$pn_ok --value-of nokit] {not NODE=VALUE}
} -result 1

cleanupTests
