#!/usr/bin/env tclsh
# ctrl_sim.tcl: the control logic's bench (tests/rtl/dco_ctrl_tb.sv on rtl/dco_ctrl.sv), built and
# run twice: Verilator (--binary --timing, 2 build jobs) and Icarus (iverilog -g2012), and the logic
# against the DCO's model (tests/rtl/ctrl_model_tb.sv with model/bhandclip_dco.sv at its default
# corner, typ), built and run in both too; a missing model is an error.
# Prints every failed check's line, and the figures
#   failures = N             failed checks of all builds (signoff's row ctrl_sim.failures)
#   failures_verilator = N, failures_icarus = N, failures_model_verilator = N,
#   failures_model_icarus = N
# A build that fails, or a run that prints no count, ends with an error exit.
#   tclsh scripts/ctrl_sim.tcl [--icarus 0|1]
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set icarus 1
foreach {k v} $argv {
    switch -- $k {
        --icarus { set icarus $v }
        default { puts stderr "ctrl_sim.tcl: unknown option '$k' (valid: --icarus 0|1)"; exit 2 }
    }
}
set srcs [list $root/rtl/dco_ctrl.sv $root/tests/rtl/dco_ctrl_tb.sv]
set top dco_ctrl_tb
set build [file join $root build ctrl_sim]
file delete -force $build
file mkdir $build

proc fail {msg} { puts stderr "ctrl_sim.tcl: $msg"; exit 1 }

# run one build's binary; returns the count it printed, after echoing its failed checks
proc run_bench {name cmd log} {
    if {[catch {exec {*}$cmd >& $log} err]} {
        # a run that ends with an error status but printed its count still counts its failures
        puts "# $name: the run exited with an error status ($err)"
    }
    set fh [open $log]; set txt [read $fh]; close $fh
    foreach line [split $txt \n] {
        if {[string match "# FAIL*" $line]} { puts "# $name: [string range $line 2 end]" }
    }
    if {![regexp -line {^failures = ([0-9]+)$} $txt -> n]} { fail "$name: no failure count in $log" }
    set m [regexp -all -line {^# FAIL} $txt]
    if {$m != $n} { fail "$name: $m failed-check lines against a count of $n in $log" }
    set refused [regexp -all {BAND change to [01] refused} $txt]
    puts "# $name: $n failed checks, $refused refused-BAND messages (log $log)"
    return [list $n $refused]
}

# the logic alone: Verilator's lint with every warning
if {[catch {exec verilator --lint-only -Wall -I$root/rtl $root/rtl/dco_ctrl.sv >& $build/lint.log} err]} {
    fail "Verilator lint of rtl/dco_ctrl.sv: [exec tail -20 $build/lint.log]"
}
# one bench top in both simulators; returns its failures in Verilator and in Icarus
# refused: the refused-BAND messages that the bench provokes (the bench cannot read its own
# simulator's messages; they are counted here), or -1 for no count
proc bench {tag top srcs incdirs refused vflags} {
    global build icarus
    set dir $build/$tag
    file mkdir $dir/verilator $dir/icarus
    set vinc {}; set iinc {}
    foreach d $incdirs { lappend vinc -I$d; lappend iinc -I $d }
    # Verilator: no -march=native; its own build jobs limited to 2
    set vlog $dir/verilator/build.log
    if {[catch {exec verilator --binary --timing -j 2 --top-module $top {*}$vinc {*}$vflags \
            -Mdir $dir/verilator/obj {*}$srcs >& $vlog} err]} {
        fail "$tag: Verilator build failed: [exec tail -20 $vlog]"
    }
    # the refused BAND is an $error in the logic; the bench goes on past it
    lassign [run_bench "$tag verilator" [list $dir/verilator/obj/V$top +verilator+error+limit+1000 +verilator+seed+1] $dir/verilator/run.log] nv rv
    if {$refused >= 0 && $rv != $refused} {
        puts "# $tag verilator: FAIL: $rv refused-BAND messages from the logic, not $refused"
        incr nv
    }
    set ni 0
    if {$icarus} {
        set ilog $dir/icarus/build.log
        if {[catch {exec iverilog -g2012 -s $top {*}$iinc -o $dir/icarus/$top.vvp {*}$srcs >& $ilog} err]} {
            fail "$tag: Icarus build failed: [exec tail -20 $ilog]"
        }
        lassign [run_bench "$tag icarus" [list vvp -n $dir/icarus/$top.vvp] $dir/icarus/run.log] ni ri
        if {$refused >= 0 && $ri != $refused} {
            puts "# $tag icarus: FAIL: $ri refused-BAND messages from the logic, not $refused"
            incr ni
        }
    }
    return [list $nv $ni]
}

# the logic bench refuses BAND three times: while running, while stopping, on the edge of enable
lassign [bench logic $top $srcs [list $root/rtl] 3 {}] nv ni
set total [expr {$nv + $ni}]
puts "failures_verilator = $nv"
if {$icarus} { puts "failures_icarus = $ni" }
set model $root/model/bhandclip_dco.sv
# the logic against the model: a missing model is an error, never a skipped check
if {![file exists $model]} { puts stderr "ctrl_sim.tcl: no $model: the logic cannot be run against the model"; exit 1 }
# the model's lint warnings are the model's own: logged in its build log, not fatal here
lassign [bench model ctrl_model_tb [list $root/rtl/dco_ctrl.sv $model $root/tests/rtl/ctrl_model_tb.sv] [list $root/model $root/rtl] 0 {-Wno-fatal}] mv mi
puts "failures_model_verilator = $mv"
if {$icarus} { puts "failures_model_icarus = $mi" }
incr total [expr {$mv + $mi}]
puts "failures = $total"
