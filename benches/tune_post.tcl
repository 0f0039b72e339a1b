# tune_post.tcl: figures of the tune_lo and tune_hi benches from the files their deck wrote in
# $SIGNOFF_DIR (or the folder given as the first argument): tr_C (each code's steady window), ac_C
# and lg{d,c}{v,i}_C for C = 0, 136, 255.
#   f_00_ghz, f_ff_ghz   carrier at codes 0x00 and 0xFF
#   fine_cover           least of (f(c,F) - f(c,0)) / (f(c+1,0) - f(c,0)) over c = 0, 7, 14
#   other_tone_dbc       largest line of v(DA) not at k f0, worst of 00 88 FF
#   mode_err_pct         |f0 - f_DM1| / f_DM1, f_DM1 the lowest DM impedance peak at the EN operating
#                        point, worst of 00 88 FF
#   mode2_ratio          second DM peak / f0, least of 00 88 FF
#   cm_peak_ratio        lowest CM impedance peak / (2 f0), the one furthest from 1 of 00 88 FF
#   loopgain_en          DM loop gain at its zero-phase frequency next to f0, least of 00 88 FF
#   cm_loopgain          CM loop gain at its zero-phase frequencies, largest; where its phase never
#                        crosses zero, its size at the CM impedance peak
source [file join [file dirname [info script]] .. scripts bench.tcl]
set spice::prog tune_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]

foreach c {0 15 16 112 127 128 136 224 239 240 255} {
    set d [spice::read_wrdata [file join $dir tr_$c] {} {v(xdut.da) v(xdut.db)}]
    set t [dict get $d time]
    set da [dict get $d v(xdut.da)]
    set f($c) [bench::freq $t [spice::diff $da [dict get $d v(xdut.db)]]]
    set amp($c) [spice::amplitude $t $da [lindex $t 0] [lindex $t end]]
    set dt($c) [expr {[lindex $t 1] - [lindex $t 0]}]
    set vda($c) $da
}
bench::fig f_00_ghz [expr {$f(0) / 1e9}]
bench::fig f_ff_ghz [expr {$f(255) / 1e9}]
bench::fig f_88_ghz [expr {$f(136) / 1e9}]
bench::fig ad_00_v $amp(0)
bench::fig ad_ff_v $amp(255)

set cover 1e9
foreach c {0 7 14} {
    set a [expr {16 * $c}]; set b [expr {16 * $c + 15}]; set n [expr {16 * ($c + 1)}]
    set step [expr {$f($n) - $f($a)}]
    if {$step <= 0} { spice::die "coarse step $c to [expr {$c + 1}] does not raise the frequency" }
    set r [expr {($f($b) - $f($a)) / $step}]
    bench::fig fine_cover_c$c $r
    set cover [expr {min($cover, $r)}]
}
bench::fig fine_cover $cover

set tone -1e9; set moderr 0; set mode2 1e9; set cmr 1.0; set lg 1e9; set cmlg 0
foreach c {0 136 255} {
    set tone [expr {max($tone, [bench::other_tone_dbc $vda($c) $dt($c) $f($c)])}]
    # DM and CM impedance from the current into DA alone
    set ac [bench::read_ac [file join $dir ac_$c] {v(xdut.da) v(xdut.db)}]
    set fr [dict get $ac freq]
    set zd {}; set zc {}
    foreach a [dict get $ac v(xdut.da)] b [dict get $ac v(xdut.db)] {
        lappend zd [bench::cabs [bench::csub $a $b]]
        lappend zc [bench::cabs [bench::cadd $a $b]]
    }
    set pd [bench::peaks $fr $zd]
    set pc [bench::peaks $fr $zc]
    if {[llength $pd] < 1} { spice::die "code $c: no DM impedance peak" }
    if {[llength $pc] < 1} { spice::die "code $c: no CM impedance peak" }
    set fdm1 [lindex $pd 0 0]
    set moderr [expr {max($moderr, abs($f($c) - $fdm1) / $fdm1 * 100.0)}]
    if {[llength $pd] >= 2} {
        set mode2 [expr {min($mode2, [lindex $pd 1 0] / $f($c))}]
    }
    set fcm [lindex $pc 0 0]
    set r [expr {$fcm / (2.0 * $f($c))}]
    bench::fig cm_peak_ratio_$c $r
    if {abs($r - 1.0) > abs($cmr - 1.0)} { set cmr $r }
    # loop gains (Middlebrook) in DM and CM
    foreach mode {d c} {
        set v [bench::read_ac [file join $dir lg${mode}v_$c] {v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)}]
        set i [bench::read_ac [file join $dir lg${mode}i_$c] {i(v.xdut.vpra) i(v.xdut.vprb)}]
        set sgn [expr {$mode eq "d" ? -1.0 : 1.0}]
        set gain {}
        foreach ga [dict get $v v(xdut.ga)] gat [dict get $v v(xdut.gat)] gb [dict get $v v(xdut.gb)] \
                gbt [dict get $v v(xdut.gbt)] ia [dict get $i i(v.xdut.vpra)] ib [dict get $i i(v.xdut.vprb)] {
            # side B enters with the sign of the mode: DM differences, CM sums
            set vx [bench::cadd $ga [bench::cmul [list $sgn 0] $gb]]
            set vy [bench::cadd $gat [bench::cmul [list $sgn 0] $gbt]]
            # the injected current (1 A into GA, +-1 A into GB) splits: iy = -i(probe) into the
            # return side, ix = injected - iy into the gate
            set iya [bench::cmul {-1.0 0.0} $ia]
            set iyb [bench::cmul {-1.0 0.0} $ib]
            set iy [bench::cadd $iya [bench::cmul [list $sgn 0] $iyb]]
            set ix [bench::csub [list [expr {1.0 + 1.0}] 0.0] $iy]
            lappend gain [bench::middlebrook $vx $vy $ix $iy]
        }
        set zero {}
        for {set k 1} {$k < [llength $fr]} {incr k} {
            set a0 [lindex $gain [expr {$k - 1}]]; set a1 [lindex $gain $k]
            # zero-phase crossing: imaginary part changes sign where the real part is positive
            if {[lindex $a0 1] * [lindex $a1 1] <= 0 && [lindex $a1 0] > 0} {
                lappend zero [list [lindex $fr $k] [bench::cabs $a1]]
            }
        }
        if {$mode eq "d"} {
            if {![llength $zero]} { spice::die "code $c: DM loop gain never reaches zero phase" }
            set best {}
            foreach z $zero { if {$best eq "" || abs([lindex $z 0] - $f($c)) < abs([lindex $best 0] - $f($c))} { set best $z } }
            bench::fig loopgain_en_$c [lindex $best 1]
            set lg [expr {min($lg, [lindex $best 1])}]
        } else {
            if {[llength $zero]} {
                foreach z $zero { set cmlg [expr {max($cmlg, [lindex $z 1])}] }
            } else {
                set k [lsearch -real -sorted -bisect $fr $fcm]
                set cmlg [expr {max($cmlg, [bench::cabs [lindex $gain $k]])}]
            }
        }
    }
}
bench::fig other_tone_dbc $tone
bench::fig mode_err_pct $moderr
if {$mode2 < 1e9} { bench::fig mode2_ratio $mode2 } else { puts "# mode2_ratio: no second DM peak below 20 GHz" }
bench::fig cm_peak_ratio $cmr
bench::fig loopgain_en $lg
bench::fig cm_loopgain $cmlg
