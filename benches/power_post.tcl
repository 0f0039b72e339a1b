# power_post.tcl: figures of the power bench from the file power in $SIGNOFF_DIR (or the folder given
# as the first argument), 40 to 60 ns after EN.
#   p_mw     -mean(i(VDD)) x mean(v(VDD)), printed only if v(DA) swings more than 0.4 V peak to peak
#   lo_div   carrier frequency over the I output's (rising zero crossings of v(DA)-v(DB), v(LOIP)-v(LOIN))
source [file join [file dirname [info script]] .. scripts bench.tcl]
set spice::prog power_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set d [spice::read_wrdata [file join $dir power] 60e-9 {v(xdut.da) v(xdut.db) v(loip) v(loin) i(vdd) v(vdd)}]
set t [dict get $d time]
set da [dict get $d v(xdut.da)]
set swing [expr {[tcl::mathfunc::max {*}$da] - [tcl::mathfunc::min {*}$da]}]
if {$swing <= 0.4} { spice::die "the oscillator does not run (v(DA) swings [format %.3f $swing] V)" }
bench::fig p_mw [expr {-[spice::mean [dict get $d i(vdd)]] * [spice::mean [dict get $d v(vdd)]] * 1000.0}]
set fc [bench::freq $t [spice::diff $da [dict get $d v(xdut.db)]]]
set flo [bench::freq $t [spice::diff [dict get $d v(loip)] [dict get $d v(loin)]]]
bench::fig lo_div [expr {$fc / $flo}]
