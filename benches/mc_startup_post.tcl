# mc_startup_post.tcl: figure of the mc_startup bench from su_lo_0 in $SIGNOFF_DIR (or
# the folder given as the first argument). EN rises at 1 ns.
#   t90_ns   from EN to the first cycle of v(DA)-v(DB) whose amplitude reaches 90% of the mean of the
#            last 20 cycles, lo 00
#   lo_div   carrier over the I output's frequency (rising crossings of v(DA)-v(DB), v(LOIP)-v(LOIN))
#            over 25 to 40 ns
#   ck_pp_v  the clock v(CKP)-v(CKN), least peak-to-peak of a cycle over 25 to 40 ns
source [file join [file dirname [info script]] .. scripts bench.tcl]
set spice::prog mc_startup_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set d [spice::read_wrdata [file join $dir su_lo_0] 40e-9 {v(xdut.da) v(xdut.db)}]
set t [dict get $d time]
set vd [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]
lassign [bench::cycle_amps $t $vd] ends amps cr
if {[llength $cr] < 60} { spice::die "lo_0: only [llength $cr] rising crossings in 40 ns: the oscillator does not start" }
puts "t90_ns = [format %.3f [bench::t_reach_ns $ends $amps [spice::mean [lrange $amps end-19 end]] 1e-9]]"
set wt {}; set wv {}
foreach tv $t vv $vd { if {$tv >= 25e-9} { lappend wt $tv; lappend wv $vv } }
set fc [bench::freq $wt $wv]
set l [spice::read_wrdata [file join $dir lo_lo_0] 40e-9 {v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)}]
set lt {}; set lo {}; set ck {}
foreach tv [dict get $l time] a [spice::diff [dict get $l v(loip)] [dict get $l v(loin)]] b [spice::diff [dict get $l v(xdut.ckp)] [dict get $l v(xdut.ckn)]] {
    if {$tv >= 25e-9} { lappend lt $tv; lappend lo $a; lappend ck $b }
}
bench::fig lo_div [expr {$fc / [bench::freq $lt $lo]}] %.6f
bench::fig ck_pp_v [bench::least_pp $lt $ck] %.4f
