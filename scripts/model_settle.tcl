#!/usr/bin/env tclsh
# model_settle.tcl: the code-change settling that the model states (model/bhandclip_dco.sv,
# BHC_T_SETTLE_NS; design failures, entries 9 and 80). One transient of the DCO with CODE stepped
# while running, and a fresh start at the new code on the same step; prints the carrier over
# 20-cycle windows against the fresh start and the time after the write from which it stays within
# 2, 1, 0.5, 0.2, 0.1 and 0.05%.
#
#   tclsh scripts/model_settle.tcl [--corner typ] [--range hi] [--from 0x00] [--to 0xFF]
#       [--step-ps 4] [--tstop-ns 520] [--out DIR]
#
# The deck: benches/dut.sp at --from (dco.tcl's circuit), each bit's source a PWL from its --from
# level to its --to level at 20 ns (50 ps edge); EN up at 1 ns as in every bench. The fresh start:
# the same circuit at --to, 45 ns, its carrier over 25 to 45 ns. Run on 2026-12-21 at typ with the
# defaults (hi 0x00 to 0xFF, 4 ps, 520 ns: within 0.5% from 161 ns) and with --from 0xFF --to 0x00
# --step-ps 2 --tstop-ns 120 (within 0.5% from about 60 ns, against the fit's 2 ps fresh start).
# Cost: the 520 ns run at 4 ps about 600 core-seconds.

source [file join [file dirname [file normalize [info script]]] dco.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set spice::prog model_settle
set o [spice::parse_opts $argv {
    {corner string typ "corner"}
    {range string hi "lo or hi"}
    {from string 0x00 "code before the write"}
    {to string 0xFF "code written at 20 ns"}
    {step-ps posnumber 4 "transient step, ps"}
    {tstop-ns posnumber 520 "length of the stepped run, ns"}
    {out dir "" "run folder"}
}]
set c [dco::corner [dict get $o corner]]
set band [dco::band [dict get $o range]]
set from [dco::code [dict get $o from]]
set to [dco::code [dict get $o to]]
set step [dict get $o step-ps]
set tstop [dict get $o tstop-ns]
set dir [dict get $o out]
if {$dir eq ""} { set dir [file join $dco::root build model [format settle_%s_%02X_%02X_%s [dict get $o range] $from $to [dict get $o corner]]] }
dco::rundir $dir
dco::circuit [file join $dir ref.cir] $band $to "" "" $c
dco::circuit [file join $dir circuit.cir] $band $from "" "" $c
set lines {}
foreach line [split [spice::read_file [file join $dir circuit.cir]] \n] {
    if {[regexp {^V([CF])([0-3]) (\S+) 0 } $line -> k i node]} {
        set bit [expr {$k eq "C" ? 4 + $i : $i}]
        set v0 [expr {($from >> $bit) & 1}]; set v1 [expr {($to >> $bit) & 1}]
        set line "V$k$i $node 0 pwl(0 {vdd*$v0} 20n {vdd*$v0} 20.05n {vdd*$v1})"
    }
    lappend lines $line
}
spice::write_file [file join $dir circuit.cir] [join $lines \n]\n
foreach {deck cir ts} [list ref ref.cir 45 long circuit.cir $tstop] {
    spice::write_file [file join $dir $deck.sp] [join [list "* model_settle $deck" ".include $cir" \
        ".options method=gear" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10" "save v(xdut.da) v(xdut.db)" "tran ${step}p ${ts}n 5n" \
        "linearize v(xdut.da) v(xdut.db)" "wrdata $deck v(xdut.da) v(xdut.db)" ".endc" ".end"] \n]\n
}
set cwd [pwd]
cd $dir
spice::run ref.sp
spice::run long.sp
cd $cwd

proc crossings_of {file ts} {
    set d [spice::read_wrdata $file $ts {v(xdut.da) v(xdut.db)}]
    return [spice::crossings [dict get $d time] [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]] 1]
}
set w {}
foreach x [crossings_of [file join $dir ref] 45e-9] { if {$x >= 25e-9} { lappend w $x } }
set fref [expr {([llength $w] - 1) / ([lindex $w end] - [lindex $w 0])}]
bench::fig f_fresh_ghz [expr {$fref / 1e9}] %.6f
set cr [crossings_of [file join $dir long] [expr {$tstop * 1e-9}]]
set thr {2.0 1.0 0.5 0.2 0.1 0.05}
foreach x $thr { set last($x) 20.05e-9 }
for {set i 0} {$i + 20 < [llength $cr]} {incr i 10} {
    set ta [lindex $cr $i]; set tb [lindex $cr [expr {$i + 20}]]
    set e [expr {(20.0 / ($tb - $ta) - $fref) / $fref * 100.0}]
    puts [format "window at %.1f ns after the write: %+.3f%%" [expr {(($ta + $tb) / 2 - 20.05e-9) * 1e9}] $e]
    if {$ta > 20.05e-9} { foreach x $thr { if {abs($e) > $x} { set last($x) $tb } } }
}
foreach x $thr {
    bench::fig settle_[string map {. p} $x]pct_ns [expr {($last($x) - 20.05e-9) * 1e9}] %.1f
}
bench::fig settle_core_seconds $spice::seconds %.1f
