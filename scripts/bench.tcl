# bench.tcl: post-processing shared by the bench scripts: spectra, impedance peaks, loop gain.
# Sources spice.tcl for reading ngspice's wrdata files and for the one-line error.

source [file join [file dirname [info script]] spice.tcl]

namespace eval bench {}

# Read an AC wrdata file (wr_singlescale, wr_vecnames): a header "frequency name ..." and then, per
# row, the frequency followed by a real and an imaginary part for each vector. Returns a dict:
# freq -> list, and for each vector name a list of {re im} pairs.
proc bench::read_ac {file need} {
    if {![file exists $file]} { spice::die "missing ngspice output [file tail $file]" }
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    if {[llength $lines] < 3} { spice::die "truncated ngspice output [file tail $file]" }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency"} { spice::die "garbled ngspice output [file tail $file]: no header" }
    # the header names each complex vector twice (real and imaginary columns)
    set vecs {}
    foreach {re im} [lrange $names 1 end] {
        if {$re ne $im} { spice::die "garbled ngspice output [file tail $file]: header '$re $im' is not one complex vector" }
        lappend vecs $re
    }
    set n [expr {1 + 2 * [llength $vecs]}]
    set out [dict create freq {}]
    foreach v $vecs { dict set out $v {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        # a frequency column repeats before each vector when wr_singlescale is off; refuse that too
        if {[llength $line] != $n} {
            spice::die "garbled ngspice output [file tail $file]: line $lineno has [llength $line] fields, expected $n"
        }
        foreach x $line {
            if {![string is double -strict $x] || [string match -nocase *nan* $x]} {
                spice::die "garbled ngspice output [file tail $file]: line $lineno holds '$x'"
            }
        }
        dict lappend out freq [lindex $line 0]
        set i 1
        foreach v $vecs {
            dict lappend out $v [list [lindex $line $i] [lindex $line [expr {$i + 1}]]]
            incr i 2
        }
    }
    foreach v $need {
        if {![dict exists $out [string tolower $v]]} { spice::die "ngspice output [file tail $file] misses '$v'" }
    }
    return $out
}

# complex arithmetic on {re im} pairs
proc bench::cadd {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }
proc bench::csub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar - $br}] [expr {$ai - $bi}] }
proc bench::cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc bench::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { spice::die "division by zero in a complex ratio" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc bench::cabs {a} { lassign $a r i; expr {hypot($r, $i)} }
proc bench::carg {a} { lassign $a r i; expr {atan2($i, $r)} }

# Frequencies of the local maxima of a magnitude list, lowest first (refined by a parabola through
# the three points around each, on a log-frequency axis).
proc bench::peaks {freq mag} {
    set out {}
    for {set i 1} {$i < [llength $mag] - 1} {incr i} {
        set m0 [lindex $mag [expr {$i - 1}]]; set m1 [lindex $mag $i]; set m2 [lindex $mag [expr {$i + 1}]]
        if {$m1 > $m0 && $m1 >= $m2} {
            set x0 [expr {log([lindex $freq [expr {$i - 1}]])}]
            set x1 [expr {log([lindex $freq $i])}]
            set x2 [expr {log([lindex $freq [expr {$i + 1}]])}]
            set den [expr {$m0 - 2*$m1 + $m2}]
            set dx [expr {$den == 0 ? 0 : 0.5 * ($m0 - $m2) / $den}]
            lappend out [list [expr {exp($x1 + $dx * ($x2 - $x0) / 2.0)}] $m1]
        }
    }
    return $out
}

# Loop gain by Middlebrook's double injection at a probe between x (forward side) and y (return
# side). Voltage run: vx, vy; current run (a current injected at x): ix, the current into the
# forward side, and iy, the current that the return side drives through the probe into x.
# Returns A = -T, the gain around the loop, so that a positive feedback loop at resonance gives a
# real A above 1.  T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -vy/vx, Ti = -iy/ix. (With the forward
# side's input admittance Yf, the return side's open-circuit gain Aoc and source impedance Zr:
# vy/vx = Aoc - Zr Yf and iy/ix = (Aoc - 1) / (Zr Yf), which give A = Aoc / (1 + Zr Yf).)
proc bench::middlebrook {vx vy ix iy} {
    set one {1.0 0.0}
    set tv [cdiv [cmul {-1.0 0.0} $vy] $vx]
    set ti [cdiv [cmul {-1.0 0.0} $iy] $ix]
    set num [csub [cmul $tv $ti] $one]
    set den [cadd [cadd $tv $ti] {2.0 0.0}]
    return [cmul {-1.0 0.0} [cdiv $num $den]]
}

# In-place radix-2 FFT of lists re, im (length a power of two). Returns {re im}.
proc bench::fft {re im} {
    set n [llength $re]
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} { set j [expr {$j - $k}]; set k [expr {$k >> 1}] }
        set j [expr {$j + $k}]
    }
    set pi 3.14159265358979
    for {set len 2} {$len <= $n} {set len [expr {$len << 1}]} {
        set ang [expr {-2.0 * $pi / $len}]
        set half [expr {$len >> 1}]
        for {set s 0} {$s < $n} {incr s $len} {
            for {set k 0} {$k < $half} {incr k} {
                set wr [expr {cos($ang * $k)}]; set wi [expr {sin($ang * $k)}]
                set a [expr {$s + $k}]; set b [expr {$a + $half}]
                set br [lindex $re $b]; set bi [lindex $im $b]
                set tr [expr {$wr*$br - $wi*$bi}]; set ti [expr {$wr*$bi + $wi*$br}]
                set ar [lindex $re $a]; set ai [lindex $im $a]
                lset re $b [expr {$ar - $tr}]; lset im $b [expr {$ai - $ti}]
                lset re $a [expr {$ar + $tr}]; lset im $a [expr {$ai + $ti}]
            }
        }
    }
    return [list $re $im]
}

# Largest spectral line of v (uniformly sampled at dt) that is not a harmonic of f0, in dB below the
# carrier. Blackman window on the last 2^k samples; the main lobe spans +-3 bins, so bins within 4
# of DC or of any k f0 are left out.
proc bench::other_tone_dbc {v dt f0} {
    set n 1
    while {2 * $n <= [llength $v]} { set n [expr {2 * $n}] }
    if {$n < 512} { spice::die "too few samples for a spectrum ([llength $v])" }
    set v [lrange $v end-[expr {$n - 1}] end]
    set m [spice::mean $v]
    set re {}; set im {}
    set pi 3.14159265358979
    for {set i 0} {$i < $n} {incr i} {
        set w [expr {0.42 - 0.5*cos(2*$pi*$i/($n-1)) + 0.08*cos(4*$pi*$i/($n-1))}]
        lappend re [expr {([lindex $v $i] - $m) * $w}]
        lappend im 0.0
    }
    lassign [fft $re $im] re im
    set df [expr {1.0 / ($n * $dt)}]
    set mag {}
    for {set i 0} {$i < $n / 2} {incr i} { lappend mag [expr {hypot([lindex $re $i], [lindex $im $i])}] }
    set kc [expr {int(round($f0 / $df))}]
    set carrier 0.0
    for {set i [expr {max(1, $kc - 3)}]} {$i <= $kc + 3} {incr i} { set carrier [expr {max($carrier, [lindex $mag $i])}] }
    set worst 0.0
    for {set i 5} {$i < $n / 2} {incr i} {
        set h [expr {$i * $df / $f0}]
        if {abs($i - round($h) * $f0 / $df) <= 4} { continue }
        set worst [expr {max($worst, [lindex $mag $i])}]
    }
    if {$carrier <= 0} { spice::die "no carrier line near $f0 Hz" }
    return [expr {$worst > 0 ? 20.0 * log10($worst / $carrier) : -400.0}]
}

# Second harmonic of a drain's voltage v against its fundamental, over the whole periods of the
# differential voltage vd (rising crossings, first to last) at the carrier f0: Fourier sums by the
# trapezoid rule at f0 and 2 f0. Returns {dbc deg}: |H2| / |H1| in dB, and the phase of H2 against
# the fundamental, phi2 - 2 phi1, in degrees within -180 to 180. At 0 the second harmonic is at its
# crest where the fundamental is at its trough (and at its crest), so it flattens the trough (the
# class-F2 restore); at 180 it deepens it.
proc bench::harmonic2 {t v vd f0} {
    set c [spice::crossings $t $vd 1]
    if {[llength $c] < 3} { spice::die "too few periods for the second harmonic" }
    set ta [lindex $c 0]; set tb [lindex $c end]
    set pi 3.14159265358979
    set w [expr {2 * $pi * $f0}]
    set s1 0.0; set c1 0.0; set s2 0.0; set c2 0.0
    set tp ""; set vp ""
    foreach ti $t vi $v {
        if {$ti < $ta} { set tp $ti; set vp $vi; continue }
        if {$ti > $tb} { break }
        if {$tp ne "" && $tp >= $ta} {
            set h [expr {$ti - $tp}]
            foreach {tt vv} [list $tp $vp $ti $vi] {
                set c1 [expr {$c1 + 0.5 * $h * $vv * cos($w * $tt)}]
                set s1 [expr {$s1 - 0.5 * $h * $vv * sin($w * $tt)}]
                set c2 [expr {$c2 + 0.5 * $h * $vv * cos(2 * $w * $tt)}]
                set s2 [expr {$s2 - 0.5 * $h * $vv * sin(2 * $w * $tt)}]
            }
        }
        set tp $ti; set vp $vi
    }
    set a1 [expr {hypot($c1, $s1)}]; set a2 [expr {hypot($c2, $s2)}]
    if {$a1 <= 0} { spice::die "no fundamental in the drain's voltage" }
    set d [expr {(atan2($s2, $c2) - 2 * atan2($s1, $c1)) * 180.0 / $pi}]
    while {$d > 180} { set d [expr {$d - 360}] }
    while {$d <= -180} { set d [expr {$d + 360}] }
    return [list [expr {20 * log10($a2 / $a1)}] $d]
}

# Frequency (rising zero crossings of vd, first to last) and the list of crossings.
proc bench::freq {t vd} {
    set c [spice::crossings $t $vd 1]
    if {[llength $c] < 20} { spice::die "only [llength $c] rising crossings: the oscillator does not run" }
    return [expr {([llength $c] - 1) / ([lindex $c end] - [lindex $c 0])}]
}

proc bench::fig {name value {fmt %.6g}} { puts "$name = [format $fmt $value]" }

# Loop gain of one mode (d: DM, c: CM) at code c from the files lg{mode}v_C and lg{mode}i_C that the
# tune and mc_ac decks write (Middlebrook's double injection at the loop probes VPRA, VPRB). Returns
# {freq gain}: the sweep's frequencies and the complex loop gain A at each.
proc bench::loopgain {dir mode c} {
    set v [read_ac [file join $dir lg${mode}v_$c] {v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)}]
    set i [read_ac [file join $dir lg${mode}i_$c] {i(v.xdut.vpra) i(v.xdut.vprb)}]
    set sgn [expr {$mode eq "d" ? -1.0 : 1.0}]
    set gain {}
    foreach ga [dict get $v v(xdut.ga)] gat [dict get $v v(xdut.gat)] gb [dict get $v v(xdut.gb)] \
            gbt [dict get $v v(xdut.gbt)] ia [dict get $i i(v.xdut.vpra)] ib [dict get $i i(v.xdut.vprb)] {
        # side B enters with the sign of the mode: DM differences, CM sums
        set vx [cadd $ga [cmul [list $sgn 0] $gb]]
        set vy [cadd $gat [cmul [list $sgn 0] $gbt]]
        # the injected current (1 A into GA, +-1 A into GB) meets the current that the probe returns
        # from the tank (i(probe) flows from GAT through the probe into GA): iy = i(probe), the
        # return side's current, and ix = injected + iy, the current into the gate
        set iy [cadd $ia [cmul [list $sgn 0] $ib]]
        set ix [cadd {2.0 0.0} $iy]
        lappend gain [middlebrook $vx $vy $ix $iy]
    }
    return [list [dict get $v freq] $gain]
}

# Zero-phase points of a loop gain: {freq |A|} where the phase falls through zero with a positive
# real part (the imaginary part goes from above zero to zero or below), as it does at a resonance
# of the loop. A phase that rises through zero marks the probe node's own series resonance (the
# gate's input admittance against the secondary's source impedance), where the return ratio is
# large while no mode is undamped: the CM impedance at the drains there has a Q of about 3.
proc bench::zero_phase {fr gain} {
    set zero {}
    for {set k 1} {$k < [llength $fr]} {incr k} {
        set a0 [lindex $gain [expr {$k - 1}]]; set a1 [lindex $gain $k]
        if {[lindex $a0 1] > 0 && [lindex $a1 1] <= 0 && [lindex $a1 0] > 0} {
            lappend zero [list [lindex $fr $k] [cabs $a1]]
        }
    }
    return $zero
}

# DM loop gain at its zero-phase frequency nearest f0 (the EN operating point's start-up gain).
proc bench::dm_loopgain {dir c f0} {
    lassign [loopgain $dir d $c] fr gain
    set best {}
    foreach z [zero_phase $fr $gain] {
        if {$best eq "" || abs([lindex $z 0] - $f0) < abs([lindex $best 0] - $f0)} { set best $z }
    }
    if {$best eq ""} { spice::die "code $c: DM loop gain never reaches zero phase" }
    return [lindex $best 1]
}

# Lowest DM impedance peak, |v(a) - v(b)|, in an AC wrdata file (by default a current into DA alone,
# as the files ac_C).
proc bench::dm_peak {file {a v(xdut.da)} {b v(xdut.db)}} {
    set ac [read_ac $file [list $a $b]]
    set zd {}
    foreach x [dict get $ac $a] y [dict get $ac $b] { lappend zd [cabs [csub $x $y]] }
    set pd [peaks [dict get $ac freq] $zd]
    if {![llength $pd]} { spice::die "[file tail $file]: no DM impedance peak in the sweep" }
    return [lindex $pd 0 0]
}

# Cycle amplitudes of a differential oscillation: one per pair of rising crossings, half the
# peak-to-peak between them. Returns {ends amps crossings}: each cycle's end time and amplitude.
proc bench::cycle_amps {t vd} {
    set cr [spice::crossings $t $vd 1]
    set amps {}; set ends {}
    set i 0
    foreach ta [lrange $cr 0 end-1] tb [lrange $cr 1 end] {
        set mx -1e9; set mn 1e9
        while {$i < [llength $t] && [lindex $t $i] < $ta} { incr i }
        set j $i
        while {$j < [llength $t] && [lindex $t $j] <= $tb} {
            set v [lindex $vd $j]
            if {$v > $mx} { set mx $v }; if {$v < $mn} { set mn $v }
            incr j
        }
        lappend amps [expr {($mx - $mn) / 2.0}]
        lappend ends $tb
    }
    return [list $ends $amps $cr]
}

# Least peak-to-peak of vd over a cycle (between rising zero crossings) of its own
proc bench::least_pp {t vd} {
    set amps [lindex [cycle_amps $t $vd] 1]
    if {[llength $amps] < 2} { spice::die "fewer than 3 rising crossings: no cycle to measure" }
    return [expr {2.0 * [tcl::mathfunc::min {*}$amps]}]
}

# Time from EN (ten) to the end of the first cycle whose amplitude reaches frac of settled, in ns.
proc bench::t_reach_ns {ends amps settled ten {frac 0.9}} {
    foreach a $amps m $ends { if {$a >= $frac * $settled} { return [expr {($m - $ten) * 1e9}] } }
    spice::die "never reaches [expr {$frac * 100}]% of its settled amplitude"
}
