# The chain's temperature offsets (scripts/trise.tcl): which devices get trise or dtemp, the header
# at 27 C, and a kit device of unknown temperature refused. Text only, no simulation.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]
source [file join $::root scripts spice.tcl]
source [file join $::root scripts trise.tcl]

set cell {* a cell
.subckt demo A B VDD VSS
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ a comment with = in it
XM2 A B VDD VDD sg13_lv_pmos w=2u
+ l=0.13u ng=1
XH A B VSS VSS sg13_hv_nmos w=10u l=0.6u ng=1 m=20
XR A B VSS rppd w=0.5u l=19u b=0
XC A VSS cap_cmim w=10u l=10u
XSUB A B other
R1 A B 100 tc1=3.8e-3
C1 A VSS 10f
C2 A VSS 10f tc1=1e-4
.ends demo}

test trise-devices {MOS and rppd get trise, R dtemp, a C only with a tc, MIM and hierarchy nothing} -body {
    set t [trise::cells $cell -67 {demo other}]
    set got {}
    foreach l [split $t \n] {
        if {[regexp {(trise|dtemp)=(\S+)} $l -> k v]} { lappend got [lindex $l 0]:$k=$v }
    }
    list $got [regexp -line {^\+ l=0.13u ng=1 trise=-67$} $t] [regexp -line {ng=1 trise=-67 \$ a comment} $t]
} -result {{XM1:trise=-67 +:trise=-67 XH:trise=-67 XR:trise=-67 R1:dtemp=-67 C2:dtemp=-67} 1 1}

test trise-unknown {a kit device of unknown temperature ends the run with one line} -body {
    set f [file join $::work unk.tcl]
    set fh [open $f w]
    puts $fh "source [file join $::root scripts spice.tcl]; source [file join $::root scripts trise.tcl]"
    puts $fh {set spice::prog t; trise::cells "XD a b dantenna l=1u w=1u" 58 {}}
    close $fh
    set rc [catch {exec tclsh $f 2>@1} res]
    list $rc [regexp {no offset known for 'dantenna'} $res]
} -result {1 1}

test trise-header {the header at 27 C: .temp and an option's temp=, its temperature read back} -body {
    set h ".lib x.lib mos_tt\n.temp -40\n.options seed=1 temp=-40 reltol=1e-3\n.param vdd=1.26"
    list [trise::temp_of $h] [trise::at27 $h]
} -result {-40 {.lib x.lib mos_tt
.temp 27
.options seed=1 temp=27 reltol=1e-3
.param vdd=1.26}}

cleanupTests
