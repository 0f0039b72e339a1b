# layout/pex_merge.tcl on a small extraction with a known answer: parallel fingers merged into m, a
# shorted dummy dropped, a floating net taken out by the star-mesh transform, couplings split to
# ground or kept by the nets they join.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

set in [file join $::work in.spice]
set out [file join $::work out.spice]
set f [open $in w]
puts $f {* core, extracted by Magic
.subckt core VDD VSS EN NB DA DB C0 T
X0 DA G T VSS sg13_hv_nmos l=0.6u w=10u ad=1p as=2p pd=1u ps=2u
X1 T G DA VSS sg13_hv_nmos l=0.6u w=10u ad=3p as=4p pd=3u ps=4u
X2 VSS VSS VSS VSS sg13_lv_nmos l=1u w=10u ad=1p as=1p pd=1u ps=1u
X3 NB VSS cap_cmim l=30u w=30u m=2
X4 xbp_g_c0 C0 VSS VSS sg13_lv_nmos l=0.13u w=1u
X5 xtail_enb1 EN VSS VSS sg13_lv_nmos l=0.13u w=1u
X6 G xbp_g_c0 VSS rppd l=19u w=0.5u
Cw0 net_1_2 DA 3e-15
Cw1 net_1_2 DB 1e-15
Cw2 net_1_2 VSS 2e-15
Cw3 DA DB 5e-15
Cw4 DA T 0.5e-15
Cw5 xbp_g_c0 C0 4e-15
Cw6 DA NB 6e-15
Cw7 xtail_enb1 NB 7e-15
Cw8 DA VSS 10e-15
Rfloat0 net_1_2 0 1e15
.ends core}
close $f

proc lines {} {
    set f [open $::out]; set t [read $f]; close $f
    set d [dict create]
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string index $l 0] eq "C" && [llength $w] == 4} {
            lassign $w - a b v
            if {[string compare $a $b] > 0} { lassign [list $a $b] b a }
            dict set d "$a $b" $v
        }
    }
    list $t $d
}
set res [catch {exec tclsh [file join $::root layout pex_merge.tcl] $in $out} msg]
lassign [lines] text caps

test pex-runs {the merge runs} -body { set res } -result 0
test pex-fingers {two fingers of one device, drain and source swapped, become m = 2 with the mean of their junctions on each side} -body {
    regexp {XM0 DA G T VSS sg13_hv_nmos l=0.6u w=10u ad=2.5e-12 as=2.5e-12 pd=2.5e-06 ps=2.5e-06 m=2} $text
} -result 1
test pex-dummy {a MOS with every terminal on VSS goes} -body {
    regexp {VSS VSS VSS VSS} $text
} -result 0
test pex-float {a floating net goes, star-mesh: DA-DB gains 3 x 1 / 6 fF, DA to VSS 3 x 2 / 6 fF} -body {
    list [regexp {net_1_2} $text] [format %.4g [expr {[dict get $caps "DA DB"] * 1e15}]] \
        [format %.4g [expr {([dict get $caps "DA VSS"] - 10e-15 - 0.5e-15 - 6e-15) * 1e15}]]
} -result {0 5.5 1}
test pex-small {a coupling under 1 fF between signal nets goes to ground on both} -body {
    list [dict exists $caps "DA T"] [format %.4g [expr {[dict get $caps "T VSS"] * 1e15}]]
} -result {0 0.5}
test pex-static {a coupling between two static nets goes to ground} -body {
    list [dict exists $caps "C0 xbp_g_c0"] [format %.4g [expr {[dict get $caps "C0 VSS"] * 1e15}]]
} -result {0 4}
test pex-stiff {a coupling from a signal net to a stiff one (2.7 pF of MIM) goes to ground} -body {
    dict exists $caps "DA NB"
} -result 0
test pex-switching {EN's buffers keep their couplings, even to a stiff net} -body {
    format %.4g [expr {[dict get $caps "NB xtail_enb1"] * 1e15}]
} -result 7

cleanupTests
