#!/usr/bin/env tclsh
# ds_runs.tcl: the datasheet's runs (docs/datasheet.md; `make datasheet-runs`). Each run is one worker
# process in its own folder under build/datasheet/ (one ngspice at a time, one thread); --jobs of them
# run at once. Every figure is written as a small CSV under build/datasheet/ (never committed), which
# scripts/ds_plot.py draws.
#
#   tclsh scripts/ds_runs.tcl [--jobs 2] [--only "push startup standby pn fcode"]
#       [--pn-codes "lo 0x00 lo 0xFF hi 0x00 hi 0xFF"] [--core auto|schematic|extracted] [--collect 1]
#
# The cells are those the sign-off simulates (dco::cellfile): the extracted core
# (build/extracted/core_merged.spice, `make pex`) once the core cell of signoff/bhandclip.toml has a
# `layout` or `extracted` key, else the schematic (cells/*.sp); --core overrides it. The corner headers
# are dco.tcl's, from the locked corners.
#
# Runs, with fixed settings:
#   push     supply pushing: hi 0x88 and lo 0x88 at VDD 1.14, 1.20, 1.26 V, typ (process tt, 27 C), the
#            tune benches' transient (EN up at 1 ns from the EN-low op, 45 ns at 2 ps, frequency from
#            the rising crossings of v(DA)-v(DB) over 25 to 45 ns, bench::freq) and IDD, the mean
#            supply current over the same window. MHz/V: the least-squares line through the three.
#            push.csv: range,code,vdd_v,f_ghz,idd_ma; one worker a run (6).
#   startup  start-up at hi 0xFF, typ, the startup bench's set-up (262 ns at 4 ps, reltol 1e-4, EN up at
#            1 ns): startup_wave.csv (v(DA)-v(DB), 0 to 16 ns, at the 4 ps step, 4,000 points) and
#            startup_env.csv (each cycle's amplitude, half its peak-to-peak between two rising
#            crossings, over the whole run); t90 as the startup bench's post script reads it.
#   standby  IDD with EN low (the EN-low operating point) and at the EN operating point (enabled, not
#            yet oscillating), hi 0xFF, at typ, at fast_hot (the most leakage: fast devices at 85 C)
#            and at fast_hot with VDD 1.26 V; checked against a 20 ns transient with EN held low (an
#            op that failed over to a transient one would not be the op meant). The reference
#            current (50 uA from VDD into IBIAS, the fixture's) is part of IDD. standby.csv.
#   pn       L(f) against offset, 10 kHz to 10 MHz at 20 points a decade, and FoM, at the end codes
#            of --pn-codes, typ: scripts/fom.tcl --codes CODE --curve "dec 20 1e4 1e7" (the
#            phase-noise chain with --power 1; the curve is the chain's estimate, pn.tcl --curve),
#            one worker a code. pn_offset.csv: range,code,offset_hz,l_dbc_hz,l_4ghz_dbc_hz;
#            fom.csv: range,code,f0_ghz,l_1m_dbc_hz,p_mw,fom_dbc_hz,status with
#            FoM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW) (L at the code's own f0).
#   fcode    frequency against code: build/model/CORNER/table.csv of the model's runs (band,code,
#            f_model_ghz,f_tran_ghz; typ, slow_cold, fast_hot) copied with their corner into
#            f_code.csv where they exist; no simulation. Missing tables are listed in run_fcode.txt.
# Each run also writes run_RUN.txt: its date, commit, command, cells and settings, its figures and its
# workers' core-seconds, which the datasheet's captions name. --collect 1 makes only the CSVs and
# records again from the workers' folders (their own date and commit), running nothing.
# Costs: core-seconds are the wall seconds of a worker's ngspice runs (spice::seconds, or the chain's
# own chain_core_seconds), one thread each.
# Measured (make datasheet PN_CODES="hi 0xFF" on a clean clone of f23fe27, 2026-12-21 13:38 UTC,
# --jobs 2, the schematic, beside 4 to 8 other simulations on the 8 cores): pn_hi_ff 1536.2
# core-seconds (95 runs), startup 725.5, push 113.6 to 147.2 a run (789.0 for the six), standby 83.8:
# 3134.5 core-seconds, 26 minutes. A development run of the same just before: 1671.7, 778.6, 856.9,
# 63.9, the same figures. --core extracted (standby alone, the merged extraction of that commit's
# layout): 117.2 core-seconds, IDD with EN low the same to 0.001 uA. With all four chains (the
# default) the chains alone are about 4 x 1,600 core-seconds.
# Exit status: 0 when every run asked for succeeded; 1 otherwise (each failed run named on stderr, its
# error in build/datasheet/RUN/err; the others' CSVs are still written).

set here [file dirname [file normalize [info script]]]
source [file join $here dco.tcl]
source [file join $here bench.tcl]
set spice::prog ds_runs.tcl

set spec {
    {jobs posint 2 "workers at once (each one ngspice, one thread)"}
    {only string "push startup standby pn fcode" "runs to make"}
    {pn-codes string "lo 0x00 lo 0xFF hi 0x00 hi 0xFF" "end codes of L(f) and FoM"}
    {core string auto "auto (as signoff/bhandclip.toml), schematic or extracted"}
    {out dir "" "output folder (default build/datasheet)"}
    {collect int 0 "1: no runs, only the CSVs and records from the workers' folders"}
    {worker string "" "internal: run one worker (NAME ARGS)"}
}
set o [spice::parse_opts $argv $spec]
set out [dict get $o out]
if {$out eq ""} { set out [file join $dco::root build datasheet] }
set tclsh [info nameofexecutable]

# fixed settings
set S(push_vdd) {1.14 1.20 1.26}
set S(push_codes) {lo 0x88 hi 0x88}
set S(push_step) 2p
set S(push_stop) 45e-9
set S(push_from) 25e-9
set S(su_step) 4p
set S(su_stop) 262e-9
set S(su_wave_to) 16e-9
set S(standby) {typ 0 fast_hot 0 fast_hot 1.26}
set S(curve) "dec 20 1e4 1e7"
set S(corner) typ
set S(fcode_corners) {typ slow_cold fast_hot}

# the circuit of one run at band and code: corner c (a dict), cells cellfile ("" the schematic)
proc circuit {dir band code c cellfile} {
    dco::rundir $dir
    dco::circuit [file join $dir circuit.cir] $band $code "" $cellfile $c
}

proc deck {dir lines} {
    spice::write_file [file join $dir run.sp] "[join $lines \n]\n"
}

proc run_in {dir} {
    set cwd [pwd]
    cd $dir
    spice::run run.sp
    cd $cwd
}

# ---- the workers ---------------------------------------------------------------------------------------
# Each prints name = value lines (its figures, and core_seconds) and writes its CSV into its folder.

proc worker_push {dir range code vdd cellfile} {
    global S
    set c [dco::corner $S(corner)]
    dict set c vdd $vdd
    circuit $dir [dco::band $range] [dco::code $code] $c $cellfile
    deck $dir [list "* datasheet, supply pushing: $range $code at VDD $vdd V, corner $S(corner) (written by ds_runs.tcl)" \
        ".include circuit.cir" ".options method=gear" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "option numdgt=10" "save v(xdut.da) v(xdut.db) i(vdd)" \
        "tran $S(push_step) $S(push_stop) $S(push_from)" "linearize v(xdut.da) v(xdut.db) i(vdd)" \
        "wrdata push v(xdut.da) v(xdut.db) i(vdd)" ".endc" ".end"]
    run_in $dir
    set d [spice::read_wrdata [file join $dir push] $S(push_stop) {v(xdut.da) v(xdut.db) i(vdd)}]
    set vd [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]
    set t [dict get $d time]
    set amp [spice::amplitude $t $vd [lindex $t 0] [lindex $t end]]
    if {$amp < 0.2} { spice::die "$range $code at $vdd V: the oscillator does not run (v(DA,DB) amplitude [format %.3f $amp] V)" }
    set f [bench::freq $t $vd]
    set idd [expr {-[spice::mean [dict get $d i(vdd)]] * 1e3}]
    spice::write_file [file join $dir push.csv] "range,code,vdd_v,f_ghz,idd_ma\n$range,$code,$vdd,[format %.6f [expr {$f / 1e9}]],[format %.4f $idd]\n"
    puts "f_ghz = [format %.6f [expr {$f / 1e9}]]"
    puts "idd_ma = [format %.4f $idd]"
    file delete [file join $dir push]
}

proc worker_startup {dir cellfile} {
    global S
    set c [dco::corner $S(corner)]
    circuit $dir 1 255 $c $cellfile
    deck $dir [list "* datasheet, start-up: hi 0xFF, corner $S(corner), the startup bench's set-up (written by ds_runs.tcl)" \
        ".include circuit.cir" ".options method=gear reltol=1e-4" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=10" "save v(xdut.da) v(xdut.db)" \
        "tran $S(su_step) [format %g $S(su_stop)]" "linearize v(xdut.da) v(xdut.db)" \
        "wrdata su v(xdut.da) v(xdut.db)" ".endc" ".end"]
    run_in $dir
    set d [spice::read_wrdata [file join $dir su] $S(su_stop) {v(xdut.da) v(xdut.db)}]
    set t [dict get $d time]
    set vd [spice::diff [dict get $d v(xdut.da)] [dict get $d v(xdut.db)]]
    lassign [bench::cycle_amps $t $vd] mids amps cr
    if {[llength $cr] < 100} { spice::die "start-up: only [llength $cr] rising crossings: the oscillator does not start" }
    set settled [spice::mean [lrange $amps end-19 end]]
    set t90 [bench::t_reach_ns $mids $amps $settled 1e-9]
    set csv "t_ns,vd_v\n"
    foreach x $t v $vd {
        if {$x > $S(su_wave_to)} { break }
        append csv "[format %.4f [expr {$x * 1e9}]],[format %.5f $v]\n"
    }
    spice::write_file [file join $dir startup_wave.csv] $csv
    set csv "t_ns,amp_v\n"
    foreach x $mids a $amps { append csv "[format %.4f [expr {$x * 1e9}]],[format %.5f $a]\n" }
    spice::write_file [file join $dir startup_env.csv] $csv
    puts "t90_ns = [format %.3f $t90]"
    puts "amp_v = [format %.4f $settled]"
    file delete [file join $dir su]
}

proc worker_standby {dir cellfile} {
    global S
    set csv "corner,vdd_v,temp_c,idd_en_low_ua,idd_en_low_tran_ua,idd_en_op_ma,iref_ua\n"
    foreach {cname vdd} $S(standby) {
        set c [dco::corner $cname]
        if {$vdd != 0} { dict set c vdd $vdd }
        set v [dict get $c vdd]
        set sub [file join $dir ${cname}_$v]
        circuit $sub 1 255 $c $cellfile
        # EN held low in the transient as well (the fixture raises it at 1 ns)
        set cir [file join $sub circuit.cir]
        set text [spice::read_file $cir]
        if {![regsub {(?n)^(VEN EN ENDC dc 0) pwl\([^)]*\)} $text {\1} text]} { spice::die "standby: the fixture's VEN line is not in the circuit" }
        spice::write_file $cir $text
        deck $sub [list "* datasheet, standby current: hi 0xFF, corner $cname at $v V (written by ds_runs.tcl)" \
            ".include circuit.cir" ".options method=gear" ".control" "set num_threads=1" "set wr_singlescale" \
            "set wr_vecnames" "option numdgt=10" \
            "alterparam en_ac=0" "reset" "op" "echo ds_off" "print i(vdd) v(en) v(xdut.da)" \
            "alterparam en_ac=1" "reset" "op" "echo ds_on" "print i(vdd) v(en) v(xdut.t)" \
            "alterparam en_ac=0" "reset" "save i(vdd)" "tran 10p 20n" "linearize i(vdd)" "wrdata sb i(vdd)" \
            ".endc" ".end"]
        set cwd [pwd]
        cd $sub
        set log [spice::run run.sp]
        cd $cwd
        if {[regexp -nocase {transient op} $log]} {
            spice::die "standby, $cname at $v V: the operating point failed over to a transient op (log [file join $sub run.log]); not the op meant"
        }
        set sect ""
        foreach line [split $log \n] {
            if {[regexp {^ds_(off|on)} $line -> sect]} { continue }
            if {$sect ne "" && [regexp {^\s*(i\(vdd\)|vdd#branch|v\(en\)|en)\s*=\s*(\S+)} $line -> nm val]} {
                set key [expr {[string match *en* $nm] ? "en" : "i"}]
                set r($sect,$key) [spice::need_number "standby $nm" $val]
            }
        }
        foreach k {off,i off,en on,i on,en} {
            if {![info exists r($k)]} { spice::die "standby, $cname at $v V: no $k in the log (log [file join $sub run.log])" }
        }
        if {abs($r(off,en)) > 1e-6 || abs($r(on,en) - $v) > 1e-3} { spice::die "standby, $cname at $v V: EN at $r(off,en) / $r(on,en) V in the two ops, not 0 and VDD" }
        set d [spice::read_wrdata [file join $sub sb] 20e-9 {i(vdd)}]
        set t [dict get $d time]
        set i0 [lsearch -real -sorted -bisect $t 10e-9]
        set itr [expr {-[spice::mean [lrange [dict get $d i(vdd)] $i0 end]]}]
        set ioff [expr {-$r(off,i)}]
        if {abs($itr - $ioff) > 0.01 * abs($ioff) + 1e-7} {
            spice::die "standby, $cname at $v V: the EN-low op's IDD [format %.4g $ioff] A and the transient's [format %.4g $itr] A differ by more than 1%"
        }
        append csv "$cname,$v,[dict get $c temp],[format %.3f [expr {$ioff * 1e6}]],[format %.3f [expr {$itr * 1e6}]],[format %.4f [expr {-$r(on,i) * 1e3}]],[format %.1f [expr {[dict get $c iref] * 1e6}]]\n"
        puts "idd_off_${cname}_${v}_ua = [format %.3f [expr {$ioff * 1e6}]]"
        puts "idd_on_op_${cname}_${v}_ma = [format %.4f [expr {-$r(on,i) * 1e3}]]"
        file delete [file join $sub sb]
        unset r
    }
    spice::write_file [file join $dir standby.csv] $csv
}

# L(f) and FoM at one end code: scripts/fom.tcl with that code alone, its chain writing the curve
proc worker_pn {dir range code cellfile} {
    global S here tclsh
    file mkdir $dir
    set args [list --corner $S(corner) --codes "$range $code" --out $dir --curve $S(curve)]
    # the chain's own default is the sign-off's netlist: the schematic is asked for by name
    if {$cellfile ne ""} { lappend args --cells $cellfile } else { lappend args --netlist schematic }
    set rc [catch {exec $tclsh [file join $here fom.tcl] {*}$args 2> [file join $dir fom.err]} res opts]
    set status valid
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS" || [lindex $ec 2] != 2} {
            spice::die "fom.tcl: [lindex [split [string trim [spice::read_file [file join $dir fom.err]]] \n] end]"
        }
        set status "not a valid estimate"
    }
    spice::write_file [file join $dir fom.out] $res
    set key [format %s_%02x $range [expr {$code}]]
    set f [dict create]
    foreach l [split [spice::read_file [file join $dir $key.out]] \n] { if {[regexp {^(\S+) = (\S+)$} $l -> k v]} { dict set f $k $v } }
    if {![regexp -line "^fom_$key = (\\S+)" $res -> fom]} { spice::die "fom.tcl printed no fom_$key" }
    set f0 [dict get $f f0_ghz]
    set L [expr {[dict get $f pn_1m_dbc] + 20 * log10($f0 / 4.0)}]
    spice::write_file [file join $dir fom.csv] "range,code,f0_ghz,l_1m_dbc_hz,l_1m_4ghz_dbc_hz,p_mw,fom_dbc_hz,status\n$range,$code,$f0,[format %.2f $L],[dict get $f pn_1m_dbc],[dict get $f p_mw],[format %.2f [expr {-$fom}]],$status\n"
    set cv [file join $dir $key pn curve.csv]
    if {![file readable $cv]} { spice::die "the chain wrote no curve ($cv)" }
    set csv ""
    foreach l [lrange [split [string trim [spice::read_file $cv]] \n] 1 end] { append csv "$range,$code,$l\n" }
    spice::write_file [file join $dir pn_offset.csv] "range,code,offset_hz,l_dbc_hz,l_4ghz_dbc_hz\n$csv"
    puts "fom_dbc_hz = [format %.2f [expr {-$fom}]]"
    puts "pn_1m_dbc = [dict get $f pn_1m_dbc]"
    puts "status = [string map {{ } _} $status]"
    puts "core_seconds = [dict get $f chain_core_seconds]"
    puts "chain_runs = [dict get $f chain_runs]"
}

if {[dict get $o worker] ne ""} {
    set w [dict get $o worker]
    set name [lindex $w 0]
    set dir [lindex $w 1]
    if {[info commands worker_$name] eq ""} { spice::die "--worker: unknown run '$name'" }
    worker_$name $dir {*}[lrange $w 2 end]
    if {$name ne "pn"} { puts "core_seconds = [format %.1f $spice::seconds]" }
    exit 0
}

# ---- the master ----------------------------------------------------------------------------------------
set only [dict get $o only]
foreach r $only { if {$r ni {push startup standby pn fcode}} { spice::die "--only: unknown run '$r'; valid: push startup standby pn fcode" } }
set pncodes [dict get $o pn-codes]
if {[llength $pncodes] == 0 || [llength $pncodes] % 2} { spice::die "--pn-codes: '$pncodes' is not range and code pairs" }
foreach {range code} $pncodes {
    if {$range ni {lo hi} || ![regexp -nocase {^0x(00|ff)$} $code]} { spice::die "--pn-codes: '$range $code' is not an end code; valid: lo 0x00 lo 0xFF hi 0x00 hi 0xFF" }
}
if {[dict get $o core] ni {auto schematic extracted}} { spice::die "core '[dict get $o core]' is not valid; valid: auto schematic extracted" }
set collect [dict get $o collect]
if {$collect ni {0 1}} { spice::die "--collect: '$collect' is not valid; valid: 0 1" }
file mkdir $out

# the workers of each run, by folder name
set workers(pn) [lmap {range code} $pncodes {format pn_%s_%02x $range [expr {$code}]}]
set workers(startup) startup
set workers(push) {}
foreach {range code} $S(push_codes) { foreach v $S(push_vdd) { lappend workers(push) push_${range}_$v } }
set workers(standby) standby
set workers(fcode) {}
set settings(pn) "L(f) and FoM at [join $pncodes { }], $S(corner): scripts/fom.tcl --codes CODE --curve \"$S(curve)\" (the chain's own settings)"
set settings(startup) "hi 0xFF, $S(corner), EN up at 1 ns, tran $S(su_step) to [format %g $S(su_stop)] s, reltol 1e-4"
set settings(push) "[join $S(push_codes) { }] at VDD [join $S(push_vdd) {, }] V, $S(corner), tran $S(push_step) to [format %g $S(push_stop)] s, frequency and IDD from [format %g $S(push_from)] s"
set settings(standby) "hi 0xFF, EN-low and EN operating points at [join [lmap {c v} $S(standby) {expr {$v == 0 ? $c : "$c at $v V"}}] {, }], checked by a 20 ns transient with EN low"
set settings(fcode) "the model's tables build/model/CORNER/table.csv at [join $S(fcode_corners) {, }]"

set t0 [clock seconds]
set stamp [list date [clock format $t0 -gmt 1 -format {%Y-%m-%d %H:%M UTC}] \
    commit "[string trim [exec git -C $dco::root rev-parse --short HEAD]][expr {[string trim [exec git -C $dco::root status --porcelain --untracked-files=no]] ne "" ? " (with uncommitted changes)" : ""}]" \
    command "make datasheet-runs (tclsh scripts/ds_runs.tcl --jobs [dict get $o jobs] --only \"$only\" --pn-codes \"$pncodes\" --core [dict get $o core])"]
dict set stamp cells "not recorded (a worker folder without its stamp)"
if {!$collect} {
    set cellfile [dco::cellfile $out [dict get $o core]]
    dict set stamp cells [expr {$cellfile eq "" ? "schematic (cells/*.sp)" : "extracted core (build/extracted/core_merged.spice) with the other leaves' schematics"}]
    set tasks {}
    proc task {name args} {
        global tasks out tclsh here cellfile stamp
        set dir [file join $out $name]
        file delete -force $dir
        file mkdir $dir
        spice::write_file [file join $dir stamp] $stamp
        set cmd [list $tclsh [file join $here ds_runs.tcl] --out $out --worker [list [lindex $args 0] $dir {*}[lrange $args 1 end] $cellfile]]
        lappend tasks [list $name $cmd [file join $dir out] [file join $dir err]]
    }
    # the longest first: the chains, then start-up, then the short runs
    if {"pn" in $only} { foreach {range code} $pncodes { task [format pn_%s_%02x $range [expr {$code}]] pn $range $code } }
    if {"startup" in $only} { task startup startup }
    if {"push" in $only} {
        foreach {range code} $S(push_codes) { foreach v $S(push_vdd) { task push_${range}_$v push $range $code $v } }
    }
    if {"standby" in $only} { task standby standby }
    proc report {name rc} {
        puts stderr "ds_runs.tcl: $name [expr {$rc ? "failed (exit $rc)" : "done"}], [clock format [clock seconds] -gmt 1 -format %H:%M:%S]"
    }
    dco::pool [dict get $o jobs] $tasks report
}

# ---- CSVs and the record: for each run, its CSVs and run_RUN.txt -----------------------------------------
proc figs {file} {
    set f [dict create]
    if {[file readable $file]} {
        foreach l [split [spice::read_file $file] \n] { if {[regexp {^(\S+) = (\S+)$} $l -> k v]} { dict set f $k $v } }
    }
    return $f
}
# one CSV of each kind, joined from the workers' (headers once)
proc join_csv {files file} {
    global out
    set text ""
    foreach f $files {
        if {![file readable $f]} { continue }
        set rows [split [string trim [spice::read_file $f]] \n]
        if {$text eq ""} { append text [lindex $rows 0] \n }
        foreach r [lrange $rows 1 end] { append text $r \n }
    }
    file delete [file join $out $file]
    if {$text ne ""} { spice::write_file [file join $out $file] $text }
    return [expr {$text ne ""}]
}
set failed {}
set summary {}
foreach kind $only {
    set record {}
    set total 0.0
    set st $stamp
    set ok {}
    foreach w $workers($kind) {
        set dir [file join $out $w]
        if {[file readable [file join $dir stamp]]} { set st [spice::read_file [file join $dir stamp]] }
        set f [figs [file join $dir out]]
        if {[dict exists $f core_seconds]} {
            set total [expr {$total + [dict get $f core_seconds]}]
            lappend ok $w
            lappend record "# worker $w: [dict get $f core_seconds] core-seconds"
        } else {
            set err [expr {[file readable [file join $dir err]] ? [lindex [split [string trim [spice::read_file [file join $dir err]]] \n] end] : "not run"}]
            lappend failed $w
            lappend record "# worker $w: failed: $err"
            puts stderr "ds_runs.tcl: $w failed: $err"
        }
    }
    switch -- $kind {
        push {
            if {[join_csv [lmap w $ok {file join $out $w push.csv}] push.csv]} {
                # MHz/V: least-squares line of f against VDD, each range
                foreach {range code} $S(push_codes) {
                    set xs {}; set ys {}
                    foreach r [lrange [split [string trim [spice::read_file [file join $out push.csv]]] \n] 1 end] {
                        lassign [split $r ,] rr cc v fg
                        if {$rr eq $range} { lappend xs $v; lappend ys [expr {$fg * 1e3}] }
                    }
                    if {[llength $xs] < 2} { continue }
                    set mx [spice::mean $xs]; set my [spice::mean $ys]
                    set sxy 0.0; set sxx 0.0
                    foreach x $xs y $ys { set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]; set sxx [expr {$sxx + ($x - $mx) ** 2}] }
                    lappend record "push_${range}_mhz_per_v = [format %.1f [expr {$sxy / $sxx}]]"
                }
            }
        }
        startup {
            foreach c {startup_wave.csv startup_env.csv} {
                file delete [file join $out $c]
                if {"startup" in $ok} { file copy -force [file join $out startup $c] $out }
            }
            set f [figs [file join $out startup out]]
            foreach k {t90_ns amp_v} { if {[dict exists $f $k]} { lappend record "startup_$k = [dict get $f $k]" } }
        }
        standby {
            file delete [file join $out standby.csv]
            if {"standby" in $ok} { file copy -force [file join $out standby standby.csv] $out }
            dict for {k v} [figs [file join $out standby out]] { if {$k ne "core_seconds"} { lappend record "$k = $v" } }
        }
        pn {
            join_csv [lmap w $ok {file join $out $w pn_offset.csv}] pn_offset.csv
            join_csv [lmap w $ok {file join $out $w fom.csv}] fom.csv
            set foms {}
            foreach w $ok {
                set f [figs [file join $out $w out]]
                lappend foms [dict get $f fom_dbc_hz]
                lappend record "[string range $w 3 end]_fom_dbc_hz = [dict get $f fom_dbc_hz]" \
                    "[string range $w 3 end]_pn_1m_dbc = [dict get $f pn_1m_dbc]" "[string range $w 3 end]_estimate = [dict get $f status]"
            }
            if {[llength $foms] == 4} {
                lappend record "fom_spread_db = [format %.2f [expr {[tcl::mathfunc::max {*}$foms] - [tcl::mathfunc::min {*}$foms]}]]"
            } else {
                lappend record "# fom_spread: [llength $foms] of the four end codes run (--pn-codes)"
            }
        }
        fcode {
            set text ""
            set missing {}
            foreach cn $S(fcode_corners) {
                set tf [file join $dco::root build model $cn table.csv]
                if {![file readable $tf]} { lappend missing $cn; continue }
                set rows [split [string trim [spice::read_file $tf]] \n]
                if {[string trim [lindex $rows 0]] ne "band,code,f_model_ghz,f_tran_ghz"} { spice::die "$tf: header '[lindex $rows 0]', not band,code,f_model_ghz,f_tran_ghz" }
                if {$text eq ""} { append text "corner,[lindex $rows 0]\n" }
                foreach r [lrange $rows 1 end] { append text "$cn,[string trim $r]\n" }
                lappend record "# table: build/model/$cn/table.csv, [llength [lrange $rows 1 end]] rows, written [clock format [file mtime $tf] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
            }
            file delete [file join $out f_code.csv]
            if {$text ne ""} { spice::write_file [file join $out f_code.csv] $text }
            if {[llength $missing]} { lappend record "# no model table for [join $missing {, }] (build/model/CORNER/table.csv, the model's runs)" }
            dict set st cells "the model's tables"
        }
    }
    set head [list "# $kind: [dict get $st date], commit [dict get $st commit]" "# command: [dict get $st command]" \
        "# cells: [dict get $st cells]" "# settings: $settings($kind)" "core_seconds = [format %.1f $total]"]
    spice::write_file [file join $out run_$kind.txt] "[join [concat $head $record] \n]\n"
    lappend summary {*}[concat $head $record]
}
puts [join $summary \n]
if {[llength $failed]} {
    puts stderr "ds_runs.tcl: failed: [join $failed { }]"
    exit 1
}
