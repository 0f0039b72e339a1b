# Restart from the saved state on an oscillator of the kit's PSP transistors, whose OSDI internal
# nodes no .ic can reach (tests/fixtures/kit_psp_osc.sp). Skipped where the kit is not installed.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

set spiceinit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/nonexistent"}] \
    ihp-sg13g2 libs.tech ngspice .spiceinit]
testConstraint kit [file readable $spiceinit]
if {[testConstraint kit]} {
    # ngspice reads the kit's .spiceinit (OSDI libraries, model path) from its working folder
    set ::env(PDK) ihp-sg13g2
    file copy -force $spiceinit [file join $::work .spiceinit]
    set here [pwd]
    cd $::work
    set kit [run_script isf.tcl --circuit [file join $::fix kit_psp_osc.sp] --pos da --neg db \
        --inject da=1e-12 --settle-ns 260 --cycles 8 --phases 4 --dq 1e-15 --out [file join $::work kit]]
    cd $here
}

test kit-restart {PSP oscillator: the restart repeats the unperturbed crossings within 1e-4 of a period} -constraints kit -body {
    lassign $kit status out err
    if {$status} { return $err }
    expr {[dict get [figures $out] restart_err_period] < 1e-4}
} -result 1

cleanupTests
