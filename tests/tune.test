# Bad input to `make tune` (scripts/tune.tcl): exit status 1, one line on stderr naming the valid
# values, no figure on stdout. None of these reaches ngspice.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

test tune-range {tune.tcl: unknown RANGE} -body {
    one_line_error [run_script tune.tcl mid 0x5A typ] {unknown RANGE 'mid'; valid: lo hi}
} -result 1
test tune-code-high {tune.tcl: CODE above 0xFF} -body {
    one_line_error [run_script tune.tcl lo 0x100 typ] {CODE '0x100' out of range; valid: 0x00 to 0xFF}
} -result 1
test tune-code-text {tune.tcl: CODE that is no number} -body {
    one_line_error [run_script tune.tcl lo 0xZZ typ] {CODE '0xZZ' out of range; valid: 0x00 to 0xFF}
} -result 1
test tune-corner {tune.tcl: unknown CORNER} -body {
    one_line_error [run_script tune.tcl lo 0x5A nokit] {unknown CORNER 'nokit'; valid: typ slow_cold slow_hot fast_cold fast_hot tt ss ff}
} -result 1
test tune-arguments {tune.tcl: too few arguments} -body {
    one_line_error [run_script tune.tcl lo] {usage: tune.tcl \[--netlist signoff\|schematic\|extracted\] RANGE CODE CORNER}
} -result 1

test tune-netlist {tune.tcl: an unknown --netlist (RV8: signoff, schematic or extracted)} -body {
    one_line_error [run_script tune.tcl --netlist layout lo 0x5A typ [file join $::work tn]] {NETLIST 'layout' is not valid; valid: signoff schematic extracted}
} -result 1

cleanupTests
