# mc_ac_post.tcl: figures of the mc_ac bench from the files its deck wrote in $SIGNOFF_DIR (or the
# folder given as the first argument): res_B_C (DM impedance, band B, code C) and lgdv_B_C, lgdi_B_C
# (DM loop gain, codes 0 and 255).
#   overlap_lo, overlap_hi   least over the 15 coarse steps c of (f(c,15) - f(c,0)) / (f(c+1,0) - f(c,0))
#                            from the AC resonances (the fine range overlaps the step where >= 1)
#   loopgain_lo, loopgain_hi DM loop gain at the EN operating point, least of codes 00 and FF
source [file join [file dirname [info script]] .. scripts bench.tcl]
set spice::prog mc_ac_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
foreach b {0 1} name {lo hi} {
    for {set c 0} {$c < 16} {incr c} {
        foreach fine {0 15} { set f($c,$fine) [bench::dm_peak [file join $dir res_${b}_[expr {16 * $c + $fine}]]] }
    }
    set cover 1e9
    for {set c 0} {$c < 15} {incr c} {
        set step [expr {$f([expr {$c + 1}],0) - $f($c,0)}]
        if {$step <= 0} { spice::die "$name: coarse step $c to [expr {$c + 1}] does not raise the resonance" }
        set cover [expr {min($cover, ($f($c,15) - $f($c,0)) / $step)}]
    }
    bench::fig overlap_$name $cover
    set lg 1e9
    foreach code {0 255} fine {0 15} c {0 15} {
        set lg [expr {min($lg, [bench::dm_loopgain $dir ${b}_$code $f($c,$fine)])}]
    }
    bench::fig loopgain_$name $lg
}
