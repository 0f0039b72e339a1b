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
#   sec_res_ghz          the secondaries' own resonance (primaries open), least of 00 88 FF (DR5);
#                        sec_res_ratio, that over f at 0xFF (the plan keeps it >= 1.4)
#   cm_loopgain          CM loop gain at its zero-phase frequencies, largest; where its phase never
#                        crosses zero, its size at the CM impedance peak
#   lo_div               carrier over the I output's frequency (rising crossings of v(DA)-v(DB) and
#                        v(LOIP)-v(LOIN) over 25 to 45 ns): 2 where the divider divides; the one
#                        furthest from 2 of 00 and FF (lo_div_00, lo_div_ff each)
#   ck_pp_v_C, lo_pp_v_C  (C = 00 ff) the buffer's clock v(CKP)-v(CKN) and the I output, least
#                        peak-to-peak of a cycle of the carrier or of the LO over the same window
#   h2_dbc_C, h2_phase_deg_C (C = 00 88 ff)
#                        the drain's (v(DA)) second harmonic against its fundamental in dB, and its
#                        phase to the fundamental, phi2 - 2 phi1 in degrees: near 0 it flattens the
#                        clipped trough (the class-F2 restore, RV7), near 180 it deepens it; h2_dbc and
#                        h2_phase_deg, the code whose phase is furthest from 0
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
    set tt($c) $t
    set vdd_($c) [spice::diff $da [dict get $d v(xdut.db)]]
}
bench::fig f_00_ghz [expr {$f(0) / 1e9}]
bench::fig f_ff_ghz [expr {$f(255) / 1e9}]
bench::fig f_88_ghz [expr {$f(136) / 1e9}]
bench::fig ad_00_v $amp(0)
bench::fig ad_ff_v $amp(255)

set lodiv 2.0
foreach c {0 255} name {00 ff} {
    set d [spice::read_wrdata [file join $dir lo_$c] {} {v(loip) v(loin) v(xdut.ckp) v(xdut.ckn)}]
    set t [dict get $d time]
    set lo [spice::diff [dict get $d v(loip)] [dict get $d v(loin)]]
    set ck [spice::diff [dict get $d v(xdut.ckp)] [dict get $d v(xdut.ckn)]]
    set r [expr {$f($c) / [bench::freq $t $lo]}]
    bench::fig lo_div_$name $r %.6f
    if {abs($r - 2.0) > abs($lodiv - 2.0)} { set lodiv $r }
    bench::fig ck_pp_v_$name [bench::least_pp $t $ck] %.4f
    bench::fig lo_pp_v_$name [bench::least_pp $t $lo] %.4f
}
bench::fig lo_div $lodiv %.6f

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

set h2worst ""
foreach c {0 136 255} name {00 88 ff} {
    lassign [bench::harmonic2 $tt($c) $vda($c) $vdd_($c) $f($c)] h2 ph
    bench::fig h2_dbc_$name $h2
    bench::fig h2_phase_deg_$name $ph
    if {$h2worst eq "" || abs($ph) > abs([lindex $h2worst 1])} { set h2worst [list $h2 $ph] }
}
bench::fig h2_dbc [lindex $h2worst 0]
bench::fig h2_phase_deg [lindex $h2worst 1]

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
    set g [bench::dm_loopgain $dir $c $f($c)]
    bench::fig loopgain_en_$c $g
    set lg [expr {min($lg, $g)}]
    lassign [bench::loopgain $dir c $c] frc gain
    set zero [bench::zero_phase $frc $gain]
    if {[llength $zero]} {
        foreach z $zero { set cmlg [expr {max($cmlg, [lindex $z 1])}] }
    } else {
        set k [lsearch -real -sorted -bisect $frc $fcm]
        set cmlg [expr {max($cmlg, [bench::cabs [lindex $gain $k]])}]
    }
}
# the secondaries' own resonance (DR5, kept >= 1.4 f_max): least over the codes, over f at 0xFF
set fs 1e99
foreach c {0 136 255} { set fs [expr {min($fs, [bench::dm_peak [file join $dir sec_$c] v(xdut.ga) v(xdut.gb)])}] }
bench::fig sec_res_ghz [expr {$fs / 1e9}]
bench::fig sec_res_ratio [expr {$fs / $f(255)}]
bench::fig other_tone_dbc $tone
bench::fig mode_err_pct $moderr
if {$mode2 < 1e9} { bench::fig mode2_ratio $mode2 } else { puts "# mode2_ratio: no second DM peak below 20 GHz" }
bench::fig cm_peak_ratio $cmr
bench::fig loopgain_en $lg
bench::fig cm_loopgain $cmlg
