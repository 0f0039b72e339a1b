# mc_startup_post.tcl: figure of the mc_startup bench from su_lo_0 in $SIGNOFF_DIR (or
# the folder given as the first argument). EN rises at 1 ns.
#   t90_ns   from EN to the first cycle of v(DA)-v(DB) whose amplitude reaches 90% of the mean of the
#            last 20 cycles, lo 00
source [file join [file dirname [info script]] .. scripts bench.tcl]
set spice::prog mc_startup_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set d [spice::read_wrdata [file join $dir su_lo_0] 40e-9 {v(xdut.da) v(xdut.db)}]
set t [dict get $d time]
lassign [bench::cycle_amps $t [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]] ends amps cr
if {[llength $cr] < 60} { spice::die "lo_0: only [llength $cr] rising crossings in 40 ns: the oscillator does not start" }
puts "t90_ns = [format %.3f [bench::t_reach_ns $ends $amps [spice::mean [lrange $amps end-19 end]] 1e-9]]"
