#!/usr/bin/env tclsh
# model_bench.tcl: the bench 'model' (architecture, "Benches and rows"; rows model_freq and
# fine_cover_model). A command bench: it lists its cells in signoff/bhandclip.toml and simulates them
# through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner signoff gives.
#
#   tclsh scripts/model_bench.tcl [--corner NAME] [--out DIR] [--step-ps 2]
#
# 1. The fit at the corner (scripts/model_fit.tcl: AC runs at the EN operating point, the transients
#    at 0x44 of both ranges), written to <run folder>/params_<corner>.svh.
# 2. Transients of the transistors at 0x00, 0x88, 0xFF of both ranges from the EN-low op, 28 ns at
#    2 ps (FC8: within 0.05% of 1 ps; 0.009% at hi FF, typ), the carrier from the rising crossings of
#    v(DA,DB) over 18 to 28 ns, as the tune benches' fine-cover codes (their 00, 88, FF run 45 ns and
#    read 25 to 45 ns: the same carrier to 5 digits at typ, lo 00 3.2652 GHz in both; hi FF at
#    fast_cold, one 45 ns run: 4.311840 GHz over 18 to 28 ns, 4.311823 over 25 to 45 ns).
# 3. The model in Icarus (tests/model/table_tb.sv) with that params file, at every band and code.
# 4. The same with the committed model/params_<corner>.svh, the constants a user gets with the model.
# Prints freq_err_pct (worst |f_model - f_tran| / f_tran over the six codes, %), committed_err_pct (the
# same with the committed params file; each code's committed_err_<code>_pct), fine_cover (least
# over the 15 coarse steps of both ranges of (f(c,F) - f(c,0)) / (f(c+1,0) - f(c,0)), on the model),
# each code's figures, the fit's, and bench_core_seconds. Writes <run folder>/table.csv
# (band,code,f_model_ghz,f_tran_ghz; f_tran_ghz where a transient ran). Exits non-zero when a
# simulation fails.
# Runs: 1 AC deck (24 AC sweeps), 8 transients in two decks, two ngspice at a time. Cost: README,
# "Model" (measured at typ).

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]
source [file join [file dirname [file normalize [info script]]] model_sim.tcl]
set spice::prog model_bench
set o [spice::parse_opts $argv {
    {corner string "" "corner name (not under signoff)"}
    {out dir "" "run folder"}
    {step-ps posnumber 2 "transient step, ps"}
}]
if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
    foreach v {SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { spice::die "under signoff $v must be set too (SIGNOFF_HEADER is)" }
    }
    if {[dict get $o corner] ne "" && [dict get $o corner] ne $::env(SIGNOFF_CORNER)} {
        spice::die "--corner: not given under signoff (the corner is SIGNOFF_CORNER, $::env(SIGNOFF_CORNER))"
    }
    set cname $::env(SIGNOFF_CORNER)
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set cellfile [file normalize $::env(SIGNOFF_NETLIST)]
    foreach f [list $header $cellfile] { if {![file readable $f]} { spice::die "no readable file '$f' (from the signoff environment)" } }
    set c ""
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set cname [dict get $o corner]; if {$cname eq ""} { set cname typ }
    set c [dco::corner $cname]; set header ""; set cellfile ""
    set dir [file join $dco::root build model bench_$cname]
}
if {[dict get $o out] ne ""} { set dir [dict get $o out] }
set t0 [clock milliseconds]
set codes {{0 0} {0 136} {0 255} {1 0} {1 136} {1 255}}
set r [fit::fit $cname $header $cellfile $c $dir $codes [dict get $o step-ps] 2]
set params [file join $dir params_$cname.svh]
fit::write_params $params $r "the bench 'model' (scripts/model_bench.tcl) at $cname, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
set t [msim::table icarus $params [file join $dir icarus]]
set tran [dict get $r tran]
dict set tran 0,68 [dict get $r f_tran_44_0]
dict set tran 1,68 [dict get $r f_tran_44_1]
msim::write_csv [file join $dir table.csv] $t $tran
set worst 0
foreach bc $codes {
    lassign $bc b code
    set fm [dict get $t $b,$code]; set ft [dict get $tran $b,$code]
    set e [expr {($fm - $ft) / $ft * 100.0}]
    set tag [format %s_%02X [expr {$b ? "hi" : "lo"}] $code]
    bench::fig f_tran_${tag}_ghz [expr {$ft / 1e9}] %.6f
    bench::fig f_model_${tag}_ghz [expr {$fm / 1e9}] %.6f
    bench::fig err_${tag}_pct $e %.4f
    set worst [expr {max($worst, abs($e))}]
}
# the committed constants, as a user gets them, against the same transients
set committed [file join $dco::root model params_$cname.svh]
if {![file readable $committed]} { spice::die "no committed params file $committed" }
set tc [msim::table icarus $committed [file join $dir icarus_committed]]
set cworst 0
foreach bc $codes {
    lassign $bc b code
    set ft [dict get $tran $b,$code]
    set e [expr {([dict get $tc $b,$code] - $ft) / $ft * 100.0}]
    bench::fig committed_err_[format %s_%02X [expr {$b ? "hi" : "lo"}] $code]_pct $e %.4f
    set cworst [expr {max($cworst, abs($e))}]
}
bench::fig committed_err_pct $cworst %.4f
foreach key {kls_lo kls_hi ac_err_pct bit_spread_pct} { bench::fig $key [dict get $r $key] }
bench::fig fit_core_seconds [dict get $r core_seconds] %.1f
bench::fig bench_wall_seconds [expr {([clock milliseconds] - $t0) / 1000.0}] %.1f
bench::fig fine_cover [msim::fine_cover $t] %.5f
bench::fig freq_err_pct $worst %.4f
