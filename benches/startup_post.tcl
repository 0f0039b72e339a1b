# startup_post.tcl: figures of the startup bench from su_lo_0 and su_hi_255 in $SIGNOFF_DIR (or the
# folder given as the first argument). EN rises at 1 ns.
#   t90_ns          from EN to the first cycle of v(DA)-v(DB) whose amplitude (half its peak-to-peak
#                   between two rising crossings) reaches 90% of the settled amplitude, worst code
#   settle_err_pct  settled amplitude: mean over the last 20 cycles; the same 20-cycle window 200 ns
#                   earlier may differ by this much, worst code (DR7 asks under 0.1%)
source [file join [file dirname [info script]] .. scripts bench.tcl]
set spice::prog startup_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set ten 1e-9
set t90w 0; set errw 0
foreach run {lo_0 hi_255} {
    set d [spice::read_wrdata [file join $dir su_$run] 262e-9 {v(xdut.da) v(xdut.db)}]
    set t [dict get $d time]
    set vd [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]
    lassign [bench::cycle_amps $t $vd] mids amps cr
    if {[llength $cr] < 100} { spice::die "$run: only [llength $cr] rising crossings: the oscillator does not start" }
    set settled [spice::mean [lrange $amps end-19 end]]
    # the 20-cycle window that ends 200 ns before the last crossing
    set tend [expr {[lindex $mids end] - 200e-9}]
    set k [lsearch -real -sorted -bisect $mids $tend]
    if {$k < 19} { spice::die "$run: the run is too short for a window 200 ns before its end" }
    set earlier [spice::mean [lrange $amps [expr {$k - 19}] $k]]
    set err [expr {abs($settled - $earlier) / $settled * 100.0}]
    set t90 [bench::t_reach_ns $mids $amps $settled $ten]
    puts "t90_${run}_ns = [format %.3f $t90]"
    puts "settle_err_${run}_pct = [format %.4f $err]"
    puts "amp_${run}_v = [format %.4f $settled]"
    set t90w [expr {max($t90w, $t90)}]
    set errw [expr {max($errw, $err)}]
}
puts "t90_ns = [format %.3f $t90w]"
puts "settle_err_pct = [format %.4f $errw]"
