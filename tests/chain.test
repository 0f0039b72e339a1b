# Bad input to pn_chain.tcl and fom.tcl: exit status 1, one line on stderr naming the valid values,
# no figure on stdout. Each is refused before any simulation (no ngspice run, no output folder).
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]

# outside signoff whatever the caller's environment holds
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} { unset -nocomplain ::env($v) }
set nofolder [file join $::work chain_out]

test bad-chain-range {pn_chain.tcl: unknown range} -body {
    list [one_line_error [run_script pn_chain.tcl --range mid --code 0xFF --out $nofolder] {unknown RANGE 'mid'; valid: lo hi}] \
        [file exists $nofolder]
} -result {1 0}
test bad-chain-code {pn_chain.tcl: code 0x100} -body {
    list [one_line_error [run_script pn_chain.tcl --range hi --code 0x100 --out $nofolder] {CODE '0x100' out of range; valid: 0x00 to 0xFF}] \
        [file exists $nofolder]
} -result {1 0}
test bad-chain-corner {pn_chain.tcl: unknown corner} -body {
    list [one_line_error [run_script pn_chain.tcl --range hi --code 0xFF --corner nokit --out $nofolder] {unknown CORNER 'nokit'; valid: typ slow_cold slow_hot fast_cold fast_hot}] \
        [file exists $nofolder]
} -result {1 0}
test bad-chain-option {pn_chain.tcl: unknown option} -body {
    one_line_error [run_script pn_chain.tcl --range hi --code 0xFF --nokit 1] {unknown option '--nokit'.*valid options}
} -result 1
test bad-chain-missing {pn_chain.tcl: no code} -body {
    one_line_error [run_script pn_chain.tcl --range hi] {missing option --code}
} -result 1
test bad-chain-signoff {pn_chain.tcl: a missing signoff header file} -body {
    set ::env(SIGNOFF_HEADER) /nonexistent/nokit.spice
    set ::env(SIGNOFF_NETLIST) /nonexistent/nokit_cells.spice
    set ::env(SIGNOFF_DIR) $nofolder
    set ::env(SIGNOFF_CORNER) typ
    set r [run_script pn_chain.tcl --range hi --code 0xFF]
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} { unset ::env($v) }
    list [one_line_error $r {no readable file '/nonexistent/nokit.spice'}] [file exists $nofolder]
} -result {1 0}
test bad-push-nochain {push.tcl: no chain output in the given folder} -body {
    one_line_error [run_script push.tcl --range hi --code 0xFF --chain $nofolder] {no chain output '.*circuit.cir'; run make pn}
} -result 1
test bad-push-range {push.tcl: unknown range} -body {
    one_line_error [run_script push.tcl --range mid --code 0xFF] {unknown RANGE 'mid'; valid: lo hi}
} -result 1
test bad-chain-signoff-temp {pn_chain.tcl: under signoff, no SIGNOFF_TEMP and a header without .temp} -body {
    set h [file join $::work hdr.spice]
    set n [file join $::work cells.spice]
    foreach f [list $h $n] { set fh [open $f w]; puts $fh "* empty"; close $fh }
    set ::env(SIGNOFF_HEADER) $h
    set ::env(SIGNOFF_NETLIST) $n
    set ::env(SIGNOFF_DIR) $nofolder
    set ::env(SIGNOFF_CORNER) fast_cold
    unset -nocomplain ::env(SIGNOFF_TEMP)
    set r [run_script pn_chain.tcl --range hi --code 0xFF]
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} { unset ::env($v) }
    list [one_line_error $r {SIGNOFF_TEMP must be set}] [file exists $nofolder]
} -result {1 0}
test bad-fom-corner {fom.tcl: unknown corner} -body {
    one_line_error [run_script fom.tcl --corner nokit] {unknown CORNER 'nokit'; valid:}
} -result 1

test bad-fom-codes {fom.tcl: a code that is not an end code} -body {
    list [one_line_error [run_script fom.tcl --codes "hi 0x12" --out $nofolder] {not one of the end codes.*valid pairs: lo 0x00}] \
        [file exists $nofolder]
} -result {1 0}

test bad-fom-curve {pn_chain.tcl: a --curve that is no sweep} -body {
    one_line_error [run_script pn_chain.tcl --range hi --code 0xFF --curve "dec 20 1e4" --out $nofolder] {--curve: 'dec 20 1e4' is not a sweep}
} -result 1

test bad-ds-only {ds_runs.tcl: an unknown run} -body {
    list [one_line_error [run_script ds_runs.tcl --only "push plots" --out $nofolder] {unknown run 'plots'; valid: push startup standby pn fcode}] \
        [file exists $nofolder]
} -result {1 0}

test bad-ds-codes {ds_runs.tcl: a phase-noise code that is not an end code} -body {
    one_line_error [run_script ds_runs.tcl --pn-codes "lo 0x88" --out $nofolder] {not an end code; valid: lo 0x00}
} -result 1

test bad-ds-core {ds_runs.tcl: an unknown core} -body {
    list [one_line_error [run_script ds_runs.tcl --core layout --out $nofolder] {core 'layout' is not valid; valid: auto schematic extracted}] \
        [file exists $nofolder]
} -result {1 0}

cleanupTests
