#!/usr/bin/env tclsh
# model_fit.tcl: the real-number model's constants at one corner, from AC runs of the transistors and
# one transient (architecture, "Model"; issue 7, item 1). Writes the generated include
# model/params_<corner>.svh (or --params FILE) that model/bhandclip_dco.sv reads.
#
#   tclsh scripts/model_fit.tcl [--corner NAME] [--out DIR] [--params FILE] [--step-ps 2]
#       [--tran "1:0x00 1:0xFF"] [--jobs 2]
#
# Under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER set; cwd the project's
# root) the kit header is $SIGNOFF_HEADER, the cells $SIGNOFF_NETLIST, the runs go to $SIGNOFF_DIR and
# --corner is not given; otherwise the header of --corner (default typ) from dco.tcl, the cells the
# sign-off simulates (dco::cellfile: the extracted core once it has its layout key), the runs in
# build/model/<corner>. The same script is sourced by scripts/model_bench.tcl,
# which adds its check transients through --tran (band:code pairs) so that they share its two jobs.
#
# What is fitted, and why this way. The plan's equation for the carrier is the lower root of the two
# coupled resonators, (1 - k^2) Lp Ls Cp Cs w^4 - (Lp Cp + Ls Cs) w^2 + 1 = 0, with Cp the capacitance
# of one drain and Cs of one gate in differential mode. Lp, Ls and k are the tank's (the .param line
# of cells/tank.sp). Cp and Cs are not read from any cell: they come from the AC of the whole DCO at
# the EN operating point, the tune benches' set-up (benches/dut.sp with en_ac = 1, a current into DA
# alone, the lowest peak of |v(DA) - v(DB)|, i.e. the main DM resonance f1):
#   1. Cs at code 0x00 of each range from the secondaries' own resonance f_s (the tune benches'
#      sec_ run: primaries opened, drains held at AC ground, DM current into the gates):
#      Cs = 1 / (Ls (2 pi f_s)^2). This is the gate side's C in DM with every gate-side part in it
#      (gm pair's Cgs and Cgd, the fine bank, windings, routes as seen from the tank terminal).
#   2. Cp at code 0x00 from f1 with that Cs: the quartic is linear in Cp,
#      Cp = (Ls Cs w^2 - 1) / ((1 - k^2) Lp Ls Cs w^4 - Lp w^2).
#   3. Each bit toggled alone from 0x00 (a bit at 1 takes its units out): its f1 gives, with the other
#      side's C held, the new Cp (drain bits C3..C0) or Cs (gate bits F3..F0); the bit's on C minus
#      its off C is the difference. BAND's from code 0x00 of the two ranges. The resonance with one
#      bit toggled is right for the coupled equation because it is the equation's own root that the
#      model computes: whatever the transistors add to that root (Miller coupling across Cgd, the
#      routes' L in series with the core, the gm pair's reactive part at the EN op) is carried into
#      the bit's C on its side, where a DM admittance of the core alone, with the other side held,
#      would miss it.
#   The AC runs give only the difference between a bit's on and off C (an off unit's C and the fixed
#   C sit in parallel on the same node), so each bit's off C is written as 0 and carried in the fixed
#   part: CP_FIX and CS_FIX are the C with every bit off (high range, code 0xFF).
#   Each bit's C is the mean of its toggle in the two ranges (their spread is printed: bit_spread_pct).
#   Check: the AC root at 0x88 and 0xFF of both ranges against the equation (ac_err_pct, printed).
#   4. The large-signal factor: the carrier of a transient stands above the AC root (1.007 at lo 00
#      to 1.028 at hi FF at typ): at the EN operating point the gm pair sits in saturation with its
#      full Cgs, while over the large swing it spends part of each cycle off or in triode, with less.
#      The gm gates dominate the gate side (architecture, "Tank, tuning and modes"), so the factor
#      scales the gate side's fixed C: Cs = KLS CS_FIX + the fine bits' C; the equation then carries
#      the shift to every code with the share of the tank's energy that the gates hold. KLS is solved
#      so that the equation's root meets the transient at code 0x44 (no compared code). Each range's
#      0x44 is used (KLS_LO, KLS_HI): the BAND units are on in the low range only, and their
#      switches, driven by the drain swing, move the large-signal drain C there; one factor (hi 0x44)
#      read lo 00 0.70% high at typ, each range's 0.51% (design failures, entry 83).
# Transients: from the EN-low op, 28 ns at --step-ps (FC8: 2 ps reads 0.009% under 1 ps at hi FF),
# the carrier over 18 to 28 ns (rising crossings of v(DA,DB)), as the tune benches' fine-cover codes.
# Jitter constant c = L(1 MHz) df^2 / f0^2 with L normalised to 4 GHz: c = L_4G df^2 / (4 GHz)^2, the
# same at every carrier; L from the phase-noise chains (README, Model: hi 00 and
# hi FF at each corner; the table below). Between hi 00's and hi FF's carrier c follows L linearly in
# frequency; the low range (no chain ran there) takes the high range's figure at the same carrier,
# held at hi 00's below it.
# Cost (core-seconds, wall seconds of each ngspice run, printed as fit_core_seconds and written in
# the params file's header): measured at typ, see the README's "Model".

source [file join [file dirname [file normalize [info script]]] dco.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval fit {
    # L(1 MHz) normalised to 4 GHz, dBc/Hz, hi 00 / hi FF, from the phase-noise chains on the drawn
    # core's merged extraction: `signoff sim signoff/bhandclip.toml pn_hi_00 pn_hi_ff` at each corner
    # on 8944a2d, 2026-12-25 (README, Model)
    variable pn {
        typ       {-125.08 -122.56}
        slow_cold {-126.78 -123.24}
        slow_hot  {-125.58 -123.53}
        fast_cold {-125.72 -122.58}
        fast_hot  {-124.03 -122.12}
    }
    variable pn_run "the phase-noise chains pn_hi_00 and pn_hi_ff at each corner on the drawn core's merged extraction (signoff sim on 8944a2d, 2026-12-25; README, Model)"
    variable seconds 0.0
    variable runs 0
    variable reuse 0    ;# 1: a deck whose run ended well in the folder before is not run again
}

# A SPICE number with an engineering suffix
proc fit::num {text} {
    set t [string tolower [string trim $text "' "]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?} $t -> v s]} { spice::die "not a number: '$text'" }
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    if {$s ne ""} { set v [expr {$v * [dict get $m $s]}] }
    return [expr {double($v)}]
}

# Lp, Ls, k from the tank's .param line (cells/tank.sp): lp=... ls='N*lp' or a number, kc=...
proc fit::tank_params {file} {
    set text [spice::read_file $file]
    if {![regexp -nocase -line {^\s*\.param\s+(.*lp\s*=.*)$} $text -> line]} { spice::die "[file tail $file]: no .param line with lp" }
    if {![regexp -nocase {\mlp\s*=\s*([^\s']+)} $line -> lp]} { spice::die "[file tail $file]: no lp" }
    set lp [num $lp]
    if {[regexp -nocase {\mls\s*=\s*'?\s*([0-9.eE+-]+)\s*\*\s*lp\s*'?} $line -> n]} {
        set ls [expr {$n * $lp}]
    } elseif {[regexp -nocase {\mls\s*=\s*([^\s']+)} $line -> ls]} {
        set ls [num $ls]
    } else { spice::die "[file tail $file]: no ls" }
    if {![regexp -nocase {\mkc\s*=\s*([^\s']+)} $line -> k]} { spice::die "[file tail $file]: no kc" }
    return [list $lp $ls [num $k]]
}

# The quartic's lower root, Hz
proc fit::f_low {lp ls k cp cs} {
    set a [expr {(1.0 - $k*$k) * $lp * $ls * $cp * $cs}]
    set b [expr {$lp * $cp + $ls * $cs}]
    set w2 [expr {($b - sqrt($b*$b - 4.0*$a)) / (2.0*$a)}]
    return [expr {sqrt($w2) / (2.0 * acos(-1))}]
}
# Cp from the lower root f with Cs known, and Cs from f with Cp known
proc fit::cp_of {lp ls k cs f} {
    set w2 [expr {pow(2.0 * acos(-1) * $f, 2)}]
    return [expr {($ls*$cs*$w2 - 1.0) / ((1.0 - $k*$k)*$lp*$ls*$cs*$w2*$w2 - $lp*$w2)}]
}
proc fit::cs_of {lp ls k cp f} {
    set w2 [expr {pow(2.0 * acos(-1) * $f, 2)}]
    return [expr {($lp*$cp*$w2 - 1.0) / ((1.0 - $k*$k)*$lp*$ls*$cp*$w2*$w2 - $ls*$w2)}]
}

# Check one ngspice log as spice::run does (an error line, a failed step, a non-zero exit). A singular
# matrix met by an operating-point attempt and then passed by gmin or source stepping (ngspice prints
# "... stepping completed" after it) is not a failure, as in spice::run: on the extracted core at
# -40 C and at 85 C the first attempt stalls on a resistor model's inner node and dynamic gmin
# stepping then converges (design failures 90); one that no completed stepping follows fails.
proc fit::check_log {deck rc} {
    set log [file rootname $deck].log
    set text [expr {[file exists $log] ? [spice::read_file $log] : ""}]
    set singular ""
    foreach line [split $text \n] {
        if {[regexp -nocase {singular matrix} $line]} { set singular [string trim $line]; continue }
        if {[regexp -nocase {stepping completed} $line]} { set singular ""; continue }
        if {[regexp -nocase {^\s*error|\berror:|timestep too small|simulation\(s\) aborted|no convergence|doAnalyses:|is not a valid .* line|unknown subckt|could not find|cannot open} $line]} {
            spice::die "ngspice failed in [file tail $deck]: [string trim $line] (log [file tail $log])"
        }
    }
    if {$singular ne ""} { spice::die "ngspice failed in [file tail $deck]: $singular (log [file tail $log])" }
    if {$rc ne "0"} { spice::die "ngspice failed in [file tail $deck]: exit status $rc (log [file tail $log])" }
}

# Run decks (paths) in their folder, at most jobs at a time; each run's wall seconds are counted.
proc fit::run_all {dir decks jobs} {
    variable seconds
    variable runs
    set queue $decks
    set live [dict create]
    while {[llength $queue] || [dict size $live]} {
        while {[llength $queue] && [dict size $live] < $jobs} {
            set d [lindex $queue 0]; set queue [lrange $queue 1 end]
            set base [file rootname [file tail $d]]
            set rcf [file join $dir $base.rc]
            if {$fit::reuse && [file exists $rcf] && [string trim [spice::read_file $rcf]] eq "0"} { continue }
            file delete -force [file join $dir $base.rc]
            set cmd "cd '$dir' && [spice::ngspice_cmd] -b '[file tail $d]' > '$base.log' 2>&1; echo \$? > '$base.rc'"
            exec sh -c $cmd &
            dict set live $d [clock milliseconds]
        }
        after 500
        dict for {d t0} $live {
            set rcf [file join $dir [file rootname [file tail $d]].rc]
            if {[file exists $rcf]} {
                set rc [string trim [spice::read_file $rcf]]
                if {$rc eq ""} { continue }
                set seconds [expr {$seconds + ([clock milliseconds] - $t0) / 1000.0}]
                incr runs
                dict unset live $d
                check_log $d $rc
            }
        }
    }
}

# Deck text: header lines of a deck including circuit.cir
proc fit::deck_head {title} {
    return [list "* $title" ".include circuit.cir" ".options method=gear" ".control" \
        "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"]
}

# AC deck: for each {band code}, the DM impedance from a current into DA at the EN op (ac_B_C);
# for each band in secs, the secondaries' own resonance at code 0 (sec_B)
proc fit::ac_deck {path configs secs} {
    set l [deck_head "model fit: AC at the EN operating point"]
    foreach bc $configs {
        lassign $bc b c
        lappend l "alterparam band=$b" "alterparam code=$c" "alterparam en_ac=1" "reset" \
            "save v(xdut.da) v(xdut.db)" "alter iaca acmag = 1" "ac lin 1101 2.8e9 5.0e9" \
            "wrdata ac_${b}_$c v(xdut.da) v(xdut.db)" "destroy all" "alter iaca acmag = 0"
    }
    foreach b $secs {
        lappend l "alterparam band=$b" "alterparam code=0" "alterparam en_ac=1" "reset" \
            "save v(xdut.ga) v(xdut.gb)" \
            "alter @r.xdut.xtank.rpa\[resistance\] = 1e12" "alter @r.xdut.xtank.rpb\[resistance\] = 1e12" \
            "alter @c.xdut.xtank.cwpa\[capacitance\] = 1" "alter @c.xdut.xtank.cwpb\[capacitance\] = 1" \
            "alter iina acmag = 1" "alter iinb acmag = 1" "alter iinb acphase = 180" \
            "ac lin 701 3.5e9 7.0e9" "wrdata sec_$b v(xdut.ga) v(xdut.gb)" "destroy all" \
            "alter iina acmag = 0" "alter iinb acmag = 0" "alter iinb acphase = 0"
    }
    lappend l ".endc" ".end"
    spice::write_file $path [join $l \n]\n
}

# Transient deck: for each {band code}, 28 ns from the EN-low op, v(DA), v(DB) over 18 to 28 ns (tr_B_C)
proc fit::tran_deck {path configs step_ps} {
    set l [deck_head "model fit: transients from the EN-low operating point, ${step_ps} ps"]
    foreach bc $configs {
        lassign $bc b c
        lappend l "alterparam band=$b" "alterparam code=$c" "alterparam en_ac=0" "reset" \
            "save v(xdut.da) v(xdut.db)" "tran ${step_ps}p 28n 18n" "linearize v(xdut.da) v(xdut.db)" \
            "wrdata tr_${b}_$c v(xdut.da) v(xdut.db)" "destroy all"
    }
    lappend l ".endc" ".end"
    spice::write_file $path [join $l \n]\n
}

proc fit::tran_freq {dir b c} {
    set d [spice::read_wrdata [file join $dir tr_${b}_$c] 28e-9 {v(xdut.da) v(xdut.db)}]
    return [bench::freq [dict get $d time] [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]]
}

# c = L df^2 / f0^2 at 1 MHz, L normalised to 4 GHz (so c holds at every carrier), in s
proc fit::c_of_dbc {l} { expr {pow(10.0, $l / 10.0) * 1e12 / 1.6e19} }

# The whole fit. Returns a dict of the constants and the check transients' frequencies.
#   cname: corner name; header, cellfile: signoff's files or ""; c: corner dict (own header); dir:
#   run folder; extra: more {band code} transients (the bench's); step_ps; jobs
proc fit::fit {cname header cellfile c dir extra step_ps jobs} {
    variable pn
    dco::rundir $dir
    dco::circuit [file join $dir circuit.cir] 0 0 $header $cellfile $c
    lassign [tank_params [file join $dco::root cells tank.sp]] lp ls k
    # AC set: code 0 of each range, each bit alone in each range, the checks 0x88, 0xFF
    set bits {128 64 32 16 8 4 2 1}
    set acs {}
    foreach b {0 1} { foreach code [concat 0 $bits 136 255] { lappend acs [list $b $code] } }
    ac_deck [file join $dir ac.sp] $acs {0 1}
    # transients: 0x44 of each range (the factors), then the bench's, shared over two decks
    set trs [concat [list {1 68} {0 68}] $extra]
    set decks [list [file join $dir ac.sp]]
    set na [expr {$jobs > 1 ? 2 : 1}]
    for {set j 0} {$j < $na} {incr j} {
        set part {}
        for {set i $j} {$i < [llength $trs]} {incr i $na} { lappend part [lindex $trs $i] }
        if {[llength $part]} {
            tran_deck [file join $dir tr$j.sp] $part $step_ps
            lappend decks [file join $dir tr$j.sp]
        }
    }
    run_all $dir $decks $jobs
    foreach bc $acs { lassign $bc b code; set f1($b,$code) [bench::dm_peak [file join $dir ac_${b}_$code]] }
    foreach b {0 1} { set fs($b) [bench::dm_peak [file join $dir sec_$b] v(xdut.ga) v(xdut.gb)] }
    set pi2 [expr {2.0 * acos(-1)}]
    foreach b {0 1} {
        set cs0($b) [expr {1.0 / ($ls * pow($pi2 * $fs($b), 2))}]
        set cp0($b) [cp_of $lp $ls $k $cs0($b) $f1($b,0)]
        foreach code $bits {
            if {$code >= 16} {
                set d($b,$code) [expr {$cp0($b) - [cp_of $lp $ls $k $cs0($b) $f1($b,$code)]}]
            } else {
                set d($b,$code) [expr {$cs0($b) - [cs_of $lp $ls $k $cp0($b) $f1($b,$code)]}]
            }
        }
    }
    set r [dict create corner $cname lp $lp ls $ls k $k]
    set spread 0
    foreach code $bits name {C3 C2 C1 C0 F3 F2 F1 F0} {
        set m [expr {($d(0,$code) + $d(1,$code)) / 2.0}]
        set spread [expr {max($spread, abs($d(0,$code) - $d(1,$code)) / abs($m) * 100.0)}]
        dict set r con_$name $m
    }
    # BAND's C: the drain C of the two ranges at code 0 (each with its own Cs), on the equation
    dict set r con_BAND [expr {$cp0(0) - $cp0(1)}]
    dict set r cs_band_pct [expr {($cs0(0) - $cs0(1)) / $cs0(1) * 100.0}]
    set sump 0.0; foreach n {C3 C2 C1 C0} { set sump [expr {$sump + [dict get $r con_$n]}] }
    set sums 0.0; foreach n {F3 F2 F1 F0} { set sums [expr {$sums + [dict get $r con_$n]}] }
    dict set r cp_fix [expr {$cp0(1) - $sump}]
    dict set r cs_fix [expr {($cs0(0) + $cs0(1)) / 2.0 - $sums}]
    dict set r bit_spread_pct $spread
    dict set r f_sec [list $fs(0) $fs(1)]
    # the large-signal factor of each range at its 0x44: the root meets the transient there
    foreach b {0 1} name {kls_lo kls_hi} {
        set ft44 [tran_freq $dir $b 68]
        dict set r f_tran_44_$b $ft44
        dict set r $name 1.0
        set lo 0.3; set hi 1.7
        for {set i 0} {$i < 100} {incr i} {
            set m [expr {($lo + $hi) / 2.0}]
            dict set r $name $m
            if {[f_ac $r $b 68] > $ft44} { set lo $m } else { set hi $m }
        }
        if {$lo <= 0.3001 || $hi >= 1.6999} { spice::die "no large-signal factor in 0.3 to 1.7 meets the transient at [expr {$b ? "hi" : "lo"}] 0x44" }
    }
    # checks against the AC roots
    set worst 0
    foreach b {0 1} {
        foreach code {0 136 255} {
            set e [expr {([f_root $r $b $code] - $f1($b,$code)) / $f1($b,$code) * 100.0}]
            dict set r ac_err_${b}_$code $e
            set worst [expr {max($worst, abs($e))}]
        }
    }
    dict set r ac_err_pct $worst
    set tr [dict create]
    foreach bc $extra { lassign $bc b code; dict set tr $b,$code [tran_freq $dir $b $code] }
    dict set r tran $tr
    # jitter: L at 1 MHz (normalised to 4 GHz) at hi 00 and hi FF, with their carriers on the model
    if {![dict exists $pn $cname]} { spice::die "no phase-noise figure for corner '$cname'; known: [dict keys $pn]" }
    lassign [dict get $pn $cname] l00 lff
    dict set r pn_00 $l00
    dict set r pn_ff $lff
    dict set r core_seconds $fit::seconds
    dict set r runs $fit::runs
    dict set r jobs $jobs
    return $r
}

# Cp, Cs of a band and code on the fitted constants (ls 1: the factor on CS_FIX; 0: none, the AC's)
proc fit::caps {r b code {ls 1}} {
    set cp [dict get $r cp_fix]; set cs [dict get $r cs_fix]
    if {$ls && [dict exists $r kls_lo]} { set cs [expr {$cs * [dict get $r [expr {$b ? "kls_hi" : "kls_lo"}]]}] }
    if {!$b} { set cp [expr {$cp + [dict get $r con_BAND]}] }
    foreach bit {7 6 5 4} n {C3 C2 C1 C0} { if {!(($code >> $bit) & 1)} { set cp [expr {$cp + [dict get $r con_$n]}] } }
    foreach bit {3 2 1 0} n {F3 F2 F1 F0} { if {!(($code >> $bit) & 1)} { set cs [expr {$cs + [dict get $r con_$n]}] } }
    return [list $cp $cs]
}
# the carrier on the equation (with the factor), and the AC root it was fitted from (without)
proc fit::f_ac {r b code} {
    lassign [caps $r $b $code] cp cs
    return [f_low [dict get $r lp] [dict get $r ls] [dict get $r k] $cp $cs]
}
proc fit::f_root {r b code} {
    lassign [caps $r $b $code 0] cp cs
    return [f_low [dict get $r lp] [dict get $r ls] [dict get $r k] $cp $cs]
}

# The generated include
proc fit::write_params {path r run} {
    set f [open $path w]
    puts $f "// GENERATED by scripts/model_fit.tcl (do not edit): constants of model/bhandclip_dco.sv at corner [dict get $r corner]."
    puts $f "// Run: $run"
    puts $f [format "// Cost: %d ngspice runs, %.0f core-seconds (wall seconds of each run, at most %d at a time)." [dict get $r runs] [dict get $r core_seconds] [dict get $r jobs]]
    puts $f "// Tank (cells/tank.sp .param line); Cp, Cs per side in DM, from AC roots at the EN operating point"
    puts $f [format "// (scripts/model_fit.tcl header). Check against the AC roots at 00, 88, FF of both ranges: worst %.3f%%;" [dict get $r ac_err_pct]]
    puts $f [format "// the bits' toggles in the two ranges differ by up to %.2f%%; Cs of the low range over the high's %+.3f%%." [dict get $r bit_spread_pct] [dict get $r cs_band_pct]]
    puts $f "// A bit at 1 takes its units out: the bit's C below is added while the bit is 0. Each bit's off C is 0"
    puts $f "// here and sits in the fixed part (the AC runs give only a bit's on minus off C)."
    puts $f [format "localparam string BHC_CORNER = \"%s\";" [dict get $r corner]]
    puts $f [format "localparam real BHC_LP = %.6e;   // H, primary" [dict get $r lp]]
    puts $f [format "localparam real BHC_LS = %.6e;   // H, secondary" [dict get $r ls]]
    puts $f [format "localparam real BHC_K  = %.6f;       // coupling" [dict get $r k]]
    puts $f [format "localparam real BHC_CP_FIX = %.6e; // F, a drain with every bit off (high range, 0xFF)" [dict get $r cp_fix]]
    puts $f [format "localparam real BHC_CS_FIX = %.6e; // F, a gate with every fine bit off" [dict get $r cs_fix]]
    puts $f "// on C of BAND, C3..C0 (drain side) and F3..F0 (gate side), F; off C 0 (in the fixed part)"
    puts $f [format "localparam real BHC_CON_BAND = %.6e;" [dict get $r con_BAND]]
    puts $f "localparam real BHC_COFF_BAND = 0.0;"
    foreach n {C3 C2 C1 C0 F3 F2 F1 F0} {
        puts $f [format "localparam real BHC_CON_%s = %.6e;  localparam real BHC_COFF_%s = 0.0;" $n [dict get $r con_$n] $n]
    }
    puts $f [format "// large-signal factor on CS_FIX, each range's 0x44: the transient there, lo %.6f GHz, hi %.6f GHz" [expr {[dict get $r f_tran_44_0] / 1e9}] [expr {[dict get $r f_tran_44_1] / 1e9}]]
    puts $f [format "localparam real BHC_KLS_LO = %.6f;" [dict get $r kls_lo]]
    puts $f [format "localparam real BHC_KLS_HI = %.6f;" [dict get $r kls_hi]]
    puts $f "// phase noise at 1 MHz, normalised to 4 GHz, dBc/Hz: $fit::pn_run"
    puts $f [format "localparam real BHC_PN_HI00_DBC = %.2f;" [dict get $r pn_00]]
    puts $f [format "localparam real BHC_PN_HIFF_DBC = %.2f;" [dict get $r pn_ff]]
    puts $f [format "localparam real BHC_C_HI00 = %.6e; // s, c = L df^2 / (4 GHz)^2 at hi 00" [c_of_dbc [dict get $r pn_00]]]
    puts $f [format "localparam real BHC_C_HIFF = %.6e; // s, at hi FF" [c_of_dbc [dict get $r pn_ff]]]
    close $f
}

# ---- command line (not when sourced by the bench) ----
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set spice::prog model_fit
    set o [spice::parse_opts $argv {
        {corner string "" "corner name (not under signoff)"}
        {out dir "" "run folder"}
        {params string "" "the include to write (default model/params_<corner>.svh)"}
        {step-ps posnumber 2 "transient step, ps"}
        {tran string "" "more transients, band:code pairs"}
        {jobs posint 2 "ngspice runs at a time"}
        {reuse int 0 "1: keep the runs already in the folder (development; the cost then counts only new runs)"}
    }]
    set fit::reuse [dict get $o reuse]
    if {[info exists ::env(SIGNOFF_HEADER)] && $::env(SIGNOFF_HEADER) ne ""} {
        if {[dict get $o corner] ne ""} { spice::die "--corner: not given under signoff (the corner is SIGNOFF_CORNER)" }
        set cname $::env(SIGNOFF_CORNER); set header [file normalize $::env(SIGNOFF_HEADER)]
        set cellfile [file normalize $::env(SIGNOFF_NETLIST)]; set c ""; set dir [file normalize $::env(SIGNOFF_DIR)]
        set params [file join $dir params_$cname.svh]
    } else {
        set cname [dict get $o corner]; if {$cname eq ""} { set cname typ }
        set c [dco::corner $cname]; set header ""
        set dir [file join $dco::root build model $cname]
        # the cells the sign-off simulates: the extracted core once signoff/bhandclip.toml gives it
        # its layout, else the schematic (dco::cellfile)
        set cellfile [dco::cellfile $dir]
        set params [file join $dco::root model params_$cname.svh]
    }
    if {[dict get $o out] ne ""} { set dir [dict get $o out] }
    if {[dict get $o params] ne ""} { set params [file normalize [dict get $o params]] }
    set extra {}
    foreach p [dict get $o tran] {
        if {![regexp {^([01]):(\S+)$} $p -> b ct]} { spice::die "--tran: '$p' is not band:code (band 0 or 1)" }
        lappend extra [list $b [dco::code $ct]]
    }
    set r [fit::fit $cname $header $cellfile $c $dir $extra [dict get $o step-ps] [dict get $o jobs]]
    file mkdir [file dirname $params]
    fit::write_params $params $r "tclsh scripts/model_fit.tcl --corner $cname ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)"
    foreach key {cp_fix cs_fix con_BAND con_C3 con_C2 con_C1 con_C0 con_F3 con_F2 con_F1 con_F0 kls_lo kls_hi ac_err_pct bit_spread_pct cs_band_pct} {
        bench::fig $key [dict get $r $key]
    }
    foreach key [lsort [dict keys $r ac_err_*_*]] { bench::fig $key [dict get $r $key] }
    dict for {k v} [dict get $r tran] { lassign [split $k ,] b code; bench::fig [format "f_tran_%s_%02X_ghz" [expr {$b ? "hi" : "lo"}] $code] [expr {$v / 1e9}]
        bench::fig [format "f_model_%s_%02X_ghz" [expr {$b ? "hi" : "lo"}] $code] [expr {[fit::f_ac $r $b $code] / 1e9}] }
    bench::fig fit_core_seconds [dict get $r core_seconds]
    puts "written $params"
}
