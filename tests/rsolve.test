# scripts/rsolve.tcl: the resistance of an extracted net between two sets of device terminals
# (sources held, sinks grounded), on small hand-made netlists in signoff's "rc" form (NET__* pieces).
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

# A net ND: two switch fingers (gate EN) feed pieces a1 and a2, joined by 2 ohm, each 10 ohm from a
# mid piece m, which 4 ohm takes to two tail fingers (gate NG, l=1u) at b1 and b2, 6 ohm apart; an
# l=2u device on b1 with the same gate, a MOS whose bulk alone lies on ND, and a resistor of another
# net. R from {a1,a2} to {b1,b2}: a1 and a2 at one potential, so 10 || 10 = 5, then 4 to b1 (b1 and
# b2 held together: the 6 ohm carries nothing): 9 ohm.
set nl [file join $::work rs.spice]
set f [open $nl w]
puts $f {* test net
.subckt core ND T VSS EN NG
X1 T EN ND__p1xt0 VSS sg13_lv_nmos w=10u l=0.13u
X2 ND__p1xt1 EN T VSS sg13_lv_nmos w=10u l=0.13u
X3 ND__p1xt2 NG VSS VSS sg13_lv_nmos w=10u l=1u
X4 VSS NG__q ND__p1xt3 VSS sg13_lv_nmos w=10u l=1u
X5 ND__p1xt2 NG VSS VSS sg13_lv_nmos w=10u l=2u
X6 T EN VSS ND__p1xt4 sg13_lv_nmos w=1u l=0.13u
X7 ND__p1xt5 VSS cap_cmim w=10u l=10u
Rw0 ND__p1xt0 ND__p1xt1 2
Rw1 ND__p1xt0 ND__p1xn9 10
Rw2 ND__p1xt1 ND__p1xn9 10
Rw3 ND__p1xn9 ND__p1xt2 4
Rw4 ND__p1xt2 ND__p1xt3 6
Rw5 ND__p1xt3 ND__p1xt4 1k
Rw6 T T__p2xt0 3
.ends core}
close $f

test rsolve-path {two held sources, two grounded sinks: 10 || 10 + 4 = 9 ohm} -body {
    lassign [run_script rsolve.tcl $nl ND sg13_lv_nmos:EN sg13_lv_nmos:NG:1u [file join $::work r1]] st out err
    set d [figures $out]
    list $st [format %.4f [dict get $d r_ohm]] [dict get $d from_terminals] [dict get $d to_terminals]
} -result {0 9.0000 2 2}

test rsolve-bulk {a MOS's bulk on the net is no terminal of it; the gate's own net selects (NG__q)} -body {
    lassign [run_script rsolve.tcl $nl ND sg13_lv_nmos:EN sg13_lv_nmos:NG [file join $::work r2]] st out err
    dict get [figures $out] to_terminals
} -result 2

test rsolve-port {the port: ND itself; with no resistor to it, it is not joined} -body {
    one_line_error [run_script rsolve.tcl $nl ND sg13_lv_nmos:EN port [file join $::work r3]] {not joined}
} -result 1

test rsolve-two-terminal {a two-terminal device and a comma-separated set} -body {
    set f [open $nl a]; puts $f "Rx ND__p1xt5 ND__p1xt2 5"; close $f
    lassign [run_script rsolve.tcl $nl ND cap_cmim sg13_lv_nmos:NG:1u,sg13_lv_nmos:NG:2u [file join $::work r4]] st out err
    format %.4f [dict get [figures $out] r_ohm]
} -result 5.0000

test rsolve-gate {a gate terminal (MODEL.g), picked by its length among the gates on NG} -body {
    set f [open $nl a]
    puts $f "X8 VSS NG__r VSS VSS sg13_lv_nmos w=1u l=0.5u\nRg1 NG NG__q 7\nRg2 NG NG__r 3"
    close $f
    lassign [run_script rsolve.tcl $nl NG port sg13_lv_nmos.g:NG:0.5u [file join $::work r5]] st out err
    list $st [format %.4f [dict get [figures $out] r_ohm]]
} -result {0 3.0000}

test rsolve-none {a spec that selects nothing on the net} -body {
    one_line_error [run_script rsolve.tcl $nl ND sg13_hv_nmos port [file join $::work r6]] {selects no terminal}
} -result 1

test rsolve-same {a piece both FROM and TO} -body {
    one_line_error [run_script rsolve.tcl $nl ND sg13_lv_nmos:NG:1u sg13_lv_nmos:NG:2u [file join $::work r7]] {both a FROM and a TO}
} -result 1

cleanupTests
