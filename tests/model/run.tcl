#!/usr/bin/env tclsh
# run.tcl: the model's own tests in Icarus and Verilator (make model, after scripts/model_fit.tcl).
#
#   tclsh tests/model/run.tcl [--corner typ] [--params FILE] [--out DIR]
#
# - jitter_tb.sv: the accumulated jitter's slope over 1e5 cycles within 10% of c (each simulator)
# - badinput_tb.sv: its checks all right, and the model's messages present: in Icarus the x and z
#   CODE refusals, the BAND change and the x CODE at en's rise; in Verilator (two-state: no x or z)
#   the BAND change
# - table_tb.sv: the model's 512 frequencies; the two simulators agree within 1e-6; written with the
#   fit's transients (build/model/<corner>/tr_*) to <out>/table.csv
# Prints one line a check and "model tests: N passed, M failed"; exits 1 on any failure.

source [file join [file dirname [file normalize [info script]]] .. .. scripts model_sim.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. scripts bench.tcl]
set spice::prog model_tests
set o [spice::parse_opts $argv {
    {corner string typ "corner of the params file"}
    {params string "" "params file (default model/params_<corner>.svh)"}
    {out dir "" "run folder (default build/model/<corner>)"}
}]
set cname [dict get $o corner]
set params [dict get $o params]
if {$params eq ""} { set params [file join $msim::root model params_$cname.svh] }
if {![file readable $params]} { spice::die "no params file '$params': run scripts/model_fit.tcl --corner $cname first (make model)" }
set out [dict get $o out]
if {$out eq ""} { set out [file join $msim::root build model $cname] }
file mkdir $out
set passed 0; set failed 0
proc check {name ok detail} {
    global passed failed
    if {$ok} { incr passed; puts "ok    $name: $detail" } else { incr failed; puts "FAIL  $name: $detail" }
}

foreach sim {icarus verilator} {
    set dir [file join $out $sim]
    set t0 [clock milliseconds]
    set log [msim::run $sim jitter_tb.sv $params $dir]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ratio ""; regexp -line {^jitter_slope_ratio (\S+)} $log -> ratio
    set slope ""; regexp -line {^jitter_slope_s (\S+)} $log -> slope
    set cc ""; regexp -line {^c_s (\S+)} $log -> cc
    check "$sim jitter" [expr {$ratio ne "" && abs($ratio - 1.0) < 0.1}] \
        "slope $slope s against c $cc s over 1e5 cycles, ratio $ratio (limit 0.9 to 1.1), [format %.1f $secs] s compile and run"

    set args [expr {$sim eq "verilator" ? "+verilator+error+limit+10" : ""}]
    set log [msim::run $sim badinput_tb.sv $params $dir $args]
    set ok [regexp -line {^badinput_checks (\d+) failed 0} $log -> n]
    check "$sim bad input, behaviour" $ok [expr {$ok ? "$n checks right" : "[regexp -all -line {WRONG} $log] wrong"}]
    set expect [list {BAND changed to 0 at [0-9.]+ ns while en = 1: refused}]
    if {$sim eq "icarus"} {
        lappend expect {CODE = 1x110x00 has x or z bits at [0-9.]+ ns: refused} {CODE = 0z001z11 has x or z bits at [0-9.]+ ns: refused} \
            {CODE = xxxx0000 has x or z bits at en's rise}
    }
    foreach e $expect {
        check "$sim bad input, message" [regexp -- $e $log] "expects /$e/"
    }

    set tab($sim) [msim::table $sim $params $dir]
}
set worst 0
dict for {k f} $tab(icarus) { set worst [expr {max($worst, abs($f - [dict get $tab(verilator) $k]) / $f)}] }
check "icarus and verilator tables" [expr {$worst < 1e-6}] "512 codes, largest difference [format %.2e $worst] relative"
set tran [dict create]
foreach f [glob -nocomplain -directory $out tr_*_*] {
    if {[regexp {tr_([01])_(\d+)$} $f -> b c]} {
        set d [spice::read_wrdata $f 28e-9 {v(xdut.da) v(xdut.db)}]
        dict set tran $b,$c [bench::freq [dict get $d time] [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]]
    }
}
msim::write_csv [file join $out table.csv] $tab(icarus) $tran
puts "model fine_cover [format %.5f [msim::fine_cover $tab(icarus)]] (all 15 coarse steps of both ranges, the model)"
dict for {k f} $tran {
    lassign [split $k ,] b c
    set fm [dict get $tab(icarus) $k]
    puts [format "model %s 0x%02X: %.6f GHz, transient %.6f GHz, %+.4f%%" [expr {$b ? "hi" : "lo"}] $c [expr {$fm / 1e9}] [expr {$f / 1e9}] [expr {($fm - $f) / $f * 100}]]
}
puts "table: [file join $out table.csv]"
puts "model tests: $passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
