#!/usr/bin/env tclsh
# isf.tcl: impulse sensitivity function (ISF) of an oscillator by charge injection (architecture,
# "Phase noise estimate: ISF and noise", steps 1 and 2; findings DR9 and DR10).
#
# tclsh scripts/isf.tcl --circuit FILE --pos NODE --neg NODE --inject "NODE=C ..."
#     [--mirror "DA=DB ..."] --settle-ns N [--cycles 20] [--phases 32] --dq CHARGE --out DIR
#     [--step-ps 1] [--options "method=gear reltol=1e-4"] [--lin-phases N] [--settle-check fail|report]
#     [--supply VSOURCE=NODE] [--reuse-settle 1] [--coarse-ps C --fine-ns 20] [--node-cycles "NODE=N ..."]
#
# 1. Settles for N ns; settled means the amplitude of v(pos,neg) over two 20-cycle windows 200 ns
#    apart agrees within 0.1% (settle_err_pct). The same ngspice session then runs on to within about
#    a time step of the next rising zero crossing of v(pos,neg), saves the whole simulator state there
#    with snsave (node voltages, branch currents and device states, OSDI internal nodes included),
#    and runs on, unperturbed, for cycles+3 periods. Every later run restarts from that snapshot
#    (snload) with the settling run's time step. Every run, the continuation included, stops once
#    0.4 period after the snapshot and resumes (see tpre below). A plain restored run must repeat
#    the unperturbed crossings within 1e-4 of a period, else the run fails.
# 2. One reference run, then for each injection node `phases` runs, each injecting charge dq (a
#    trapezoidal current pulse T/100 wide) at phase k/phases of the second cycle, cycles+2 cycles a run.
#    The reference and every injection run carry the corners of all the phases' pulses (charge in
#    one pulse, or none), so that all of them land on the same breakpoints.
#    dphi is the mean shift of the last 5 rising crossings; Gamma = dphi q_max / dq, q_max = C V_amp.
#    Mirrored nodes get the same ISF half a period later: the symmetry is assumed, not measured.
# 3. Linearity on the whole Gamma (DR9): the first node's runs repeated at 2 dq; rms(Gamma) must move
#    by less than max(2% of rms, 0.005 absolute), else the run fails. With --lin-phases N (N divides
#    phases) only every (phases/N)-th phase is repeated and both rms values are taken over those N
#    phases: a cheaper check of the same quantity, for circuits where a run is costly.
# --settle-check report: an unsettled circuit does not end the run; settle_err_pct is printed with a
#    "# not settled" line, and the caller judges it (fail, the default, ends the run with an error).
# --supply VSOURCE=NODE: also prints supply_power_mw, -mean(i(VSOURCE)) x mean(v(NODE)) over the
#    settle check's later 20-cycle window.
# The injection sources (one a node, zero until a run sets its PWL) are in the circuit from the
# settling run on, so the restored circuit is the saved one.
# --coarse-ps C: settling in two stages, C ps up to --settle-ns (the settle check there), then
#    --fine-ns at --step-ps before the snapshot (see "settle, save, run on unperturbed" below); prints
#    settle_fine_err_pct (the fine stage's last 20 cycles against 20 cycles half the stage earlier) and
#    settle_fine_vs_coarse_pct (its amplitude against the coarse stage's last 20 cycles).
# --node-cycles NODE=N: that node's injection runs end after N + 2 periods (N from 8 to --cycles) and
#    its shift is the mean of the 5 crossings before the last; for nodes whose shift has settled by
#    then (measured on the DCO: pn_chain.tcl's header). The linearity runs take the first node's N.
# --phase-step 2: injection runs at the even phases only; each odd phase's shift is the periodic cubic
#    through its four injected neighbours, (-a + 9 b + 9 c - d) / 16 (all runs still carry the corners
#    of every phase's pulse). The linearity check repeats injected phases only (--lin-phases must
#    pick even ones). Measured on the DCO in pn_chain.tcl's header.
# --reuse-settle 1: a settling deck identical to one already run in DIR is not run again; its output,
#    snapshot and cost (settle.cost) are taken (for re-running a chain's later steps; benches never).
# Writes DIR/isf.tsv, DIR/dphi.tsv, DIR/state, DIR/state.snap, DIR/circuit_snap.cir; prints
# name = number.

source [file join [file dirname [file normalize [info script]]] spice.tcl]
set spice::prog isf.tcl

set spec {
    {circuit file "" "!SPICE file: models, oscillator, supplies, seeded kick"}
    {pos string "" "!positive node of the differential output"}
    {neg string "" "!negative node (0 for single-ended)"}
    {inject string "" "!NODE=CAPACITANCE list"}
    {mirror string "" "DA_NODE=DB_NODE list"}
    {settle-ns posnumber "" "!settling transient length in ns"}
    {cycles posint 20 "cycles a run"}
    {phases posint 32 "injection phases a node"}
    {dq number "" "!injected charge in C"}
    {out dir "" "!output folder"}
    {step-ps posnumber 1 "largest time step of every run in ps"}
    {options string "" "extra ngspice options, e.g. method=gear reltol=1e-4"}
    {lin-phases posint 0 "phases repeated at 2 dq for the linearity check (0: all)"}
    {settle-check string fail "fail or report: what an unsettled circuit does"}
    {supply string "" "VSOURCE=NODE: print the supply power over the settled window"}
    {pulse-frac posnumber 0.01 "injection pulse width as a fraction of the period"}
    {reuse-settle int 0 "1: reuse the settling run already in --out if its deck is the same"}
    {node-cycles string "" "NODE=N list: fewer cycles (8 to --cycles) for the runs of these injection nodes"}
    {phase-step posint 1 "1: inject at every phase; 2: at every other phase, the rest interpolated"}
    {coarse-ps number 0 "step of the settling transient in ps (0: --step-ps throughout; else two stages)"}
    {fine-ns posnumber 20 "with --coarse-ps: the fine stage before the snapshot in ns"}
}
set o [spice::parse_opts $argv $spec]
set dq [dict get $o dq]
if {$dq == 0} { spice::die "--dq: must be non-zero (a charge in C, e.g. 1e-15)" }
set phases [dict get $o phases]
if {$phases < 4} { spice::die "--phases: $phases is too few; give 4 or more (32 in the benches)" }
set cycles [dict get $o cycles]
if {$cycles < 8} { spice::die "--cycles: $cycles is too few; give 8 or more (20 in the benches)" }
set linph [dict get $o lin-phases]
if {$linph == 0} { set linph $phases }
if {$linph > $phases || $phases % $linph} { spice::die "--lin-phases: $linph does not divide --phases $phases; give a divisor such as [expr {$phases / 4}]" }
set scheck [dict get $o settle-check]
if {$scheck ni {fail report}} { spice::die "--settle-check: '$scheck' is not valid; valid: fail report" }
set supply [spice::parse_pairs --supply [dict get $o supply] 0]
if {[dict size $supply] > 1} { spice::die "--supply: give one VSOURCE=NODE pair" }
set inject [spice::parse_pairs --inject [dict get $o inject] 1]
if {[dict size $inject] == 0} { spice::die "--inject: empty; give NODE=CAPACITANCE pairs" }
set mirror [spice::parse_pairs --mirror [dict get $o mirror] 0]
set pstep [dict get $o phase-step]
if {$pstep ni {1 2}} { spice::die "--phase-step: '$pstep' is not valid; valid: 1 2" }
if {$pstep == 2 && ($phases % 2 || $phases < 8)} { spice::die "--phase-step 2: --phases must be even and 8 or more" }
if {$pstep == 2 && ($phases / $linph) % 2} { spice::die "--phase-step 2: --lin-phases $linph would repeat phases that are not injected; give at most [expr {$phases / 2}]" }
set ncyc [spice::parse_pairs --node-cycles [dict get $o node-cycles] 1]
dict for {n nc} $ncyc {
    if {![dict exists $inject $n]} { spice::die "--node-cycles: '$n' is not an --inject node; valid: [dict keys $inject]" }
    if {$nc != int($nc) || $nc < 8 || $nc > $cycles} { spice::die "--node-cycles: $n=$nc; give a whole number of cycles from 8 to --cycles ($cycles)" }
    dict set ncyc $n [expr {int($nc)}]
}
dict for {a b} $mirror {
    if {![dict exists $inject $a]} { spice::die "--mirror: '$a' is not an --inject node; valid: [dict keys $inject]" }
    if {$phases % 2} { spice::die "--phases: must be even when --mirror is given" }
}
set pos [string tolower [dict get $o pos]]
set neg [string tolower [dict get $o neg]]
set circuit [dict get $o circuit]
set out [dict get $o out]
set settle [expr {[dict get $o settle-ns] * 1e-9}]
set step [expr {[dict get $o step-ps] * 1e-12}]
set extra [dict get $o options]
file mkdir $out
set t_start [clock milliseconds]

proc vname {n} { return [expr {$n eq "0" ? "0" : "v($n)"}] }
proc vdiff_expr {} {
    global pos neg
    if {$neg eq "0"} { return "v($pos)" }
    return "v($pos)-v($neg)"
}
# The circuit as run and as saved: the given file, the extra options, a zero injection source on
# each injection node. The settling deck includes it; snload loads it.
proc ikey {n} { return [regsub -all {[^a-z0-9]} [string tolower $n] _] }
set snapckt [file join $out circuit_snap.cir]
set snap [file join $out state.snap]
set body "* circuit of the ISF runs (written by isf.tcl)\n.include $circuit\n"
if {$extra ne ""} { append body ".options $extra\n" }
dict for {n C} $inject { append body "iisf_[ikey $n] 0 $n PWL(0 0 1 0)\n" }
spice::write_file $snapckt $body
proc header {title} {
    global snapckt
    return "* $title (written by isf.tcl)\n.include $snapckt\n"
}
proc control {body} {
    return ".control\nset num_threads=1\nset wr_vecnames\nset wr_singlescale\n$body\n.endc\n.end\n"
}

# --- vector names (short pre-run) -------------------------------------------------------------
set d [file join $out names.cir]
# on the circuit as given: the injection sources would make a mistyped --inject node exist
set opts [expr {$extra ne "" ? ".options $extra\n" : ""}]
spice::write_file $d "* names (written by isf.tcl)\n.include $circuit\n$opts[control "tran $step [expr {3 * $step}]\nwrdata [file join $out names.txt] all"]"
spice::run $d
set names [lrange [string tolower [lindex [split [spice::read_file [file join $out names.txt]] \n] 0]] 1 end]
set names [lsort -unique [lsearch -all -inline -not -exact $names time]]
set watch [list $pos]
if {$neg ne "0"} { lappend watch $neg }
foreach n [concat [dict keys $inject] [dict values $mirror]] { if {$n ni $watch} { lappend watch $n } }
foreach n $watch {
    if {$n ni $names} {
        set nodes [lsearch -all -inline -not -regexp $names {#}]
        spice::die "node '$n' is not in the circuit; nodes are: [join [lrange $nodes 0 40] { }]"
    }
}
set saves {}
foreach n $watch { lappend saves "v($n)" }
dict for {vs node} $supply {
    if {$node ni $names} { spice::die "--supply: node '$node' is not in the circuit" }
    lappend saves "i($vs)"
    if {"v($node)" ni $saves} { lappend saves "v($node)" }
}

# --- settle, save, run on unperturbed -----------------------------------------------------------------
# One session: stop at the end of settling, measure the period near the end, stop again at the first
# time step after the predicted next rising crossing (as ngspice rounds it, to 6 digits) and snsave
# there, then run on (cycles+3) periods. tstop only bounds the session: the settling check below
# allows T < (settle - 200 ns) / 21.
# --coarse-ps C (two stages): the settling transient up to --settle-ns runs at the coarse step C, and
# the settle check reads its two windows there; it ends with a snapshot (coarse.snap), whose largest
# time step is then set to --step-ps (a copy, coarse_fine.snap: ngspice keeps the transient's final
# time, print step and largest step as three doubles in a row, found by their values; every
# occurrence is rewritten, and none found ends the run). The second stage restores that copy and
# runs --fine-ns at the fine step before the period measurement, the snapshot and the unperturbed
# continuation above, so that every later run restores a state settled at the fine step. The coarse
# stage runs at reltol 1e-4: at the default 1e-3 the integration error of the tail device's gate
# current (its gate-drain displacement current at 2 f0) leaves a DC error on the filtered gate NG,
# whose only DC path is its 1 Mohm filter resistor, and the amplitude drifts (design failures 52):
# hi 00 at fast_cold read settle_err_pct 0.16 at 1e-3 and 0.0087 at 1e-4, for 628 core-seconds of
# settling against about 250 (pn_chain.tcl, 2026-12-21). The later stages keep ngspice's default. Its largest
# time step is checked from its output (at most the fine step). The ISF's amplitudes and the
# supply's power are read over the last 20 cycles of the fine stage.
set coarse [expr {[dict get $o coarse-ps] * 1e-12}]
set two [expr {$coarse > 0}]
set fine [expr {$two ? [dict get $o fine-ns] * 1e-9 : 0.0}]
set send [expr {$settle + $fine}]
set tbound [expr {max(1.2 * $send, $send + ($cycles + 5) * ($settle - 200e-9) / 21.0 + 1e-9)}]
set td [expr {$two ? $send - 0.5 * $fine : 0.9 * $settle}]
set d [file join $out settle.cir]
set sfile [file join $out settle.txt]
set csnap [file join $out coarse.snap]
set cfsnap [file join $out coarse_fine.snap]
set cfile [file join $out settle_coarse.txt]
if {$two} {
    set start "setcs isf_ckt = \"$snapckt\"
setcs isf_csnap = \"$cfsnap\"
snload \$isf_ckt \$isf_csnap
stop when time > $send
resume"
} else {
    set start "save [join $saves { }]
stop when time > $settle
tran $step $tbound 0 $step"
}
set body "set numdgt=15
$start
let isf_vd = [vdiff_expr]
let isf_t1 = -1
let isf_t2 = -1
meas tran isf_t1 when isf_vd=0 rise=1 td=$td
meas tran isf_t2 when isf_vd=0 rise=2 td=$td
if isf_t2 < 0
echo isfmark nocrossing
wrdata $sfile $saves
quit
end
let isf_per = isf_t2 - isf_t1
let isf_tnext = isf_t1 + isf_per * (1 + floor((time\[length(time) - 1\] - isf_t1) / isf_per))
delete all
stop when time > \$&isf_tnext
resume
setcs isf_snap = \"$snap\"
snsave \$isf_snap
let isf_tsave = time\[length(time) - 1\]
echo isfmark saved
print isf_tsave
let isf_tend = isf_tsave + [expr {$cycles + 3}] * isf_per
let isf_tpre = isf_tsave + 0.4 * isf_per
print isf_tpre
delete all
stop when time > \$&isf_tpre
resume
delete all
stop when time > \$&isf_tend
resume
wrdata $sfile $saves
quit"
set deck [expr {$two ? "*ng_script: settle, fine stage (written by isf.tcl)\n[control $body]" : "[header settle][control $body]"}]
set cdeck ""
if {$two} {
    set cdeck "[header {settle, coarse stage}][control "set numdgt=15
save [join $saves { }]
stop when time > $settle
option reltol=1e-4
tran $coarse $tbound 0 $coarse
wrdata $cfile $saves
setcs isf_csnap = \"$csnap\"
snsave \$isf_csnap
quit"]"
}
set costf [file join $out settle.cost]
# the circuit as it is now, includes inlined: a reused snapshot must come from this very circuit
set ckttext [join [spice::expand $snapckt] \n]
set cktf [file join $out settle.circuit]
set cd [file join $out settle_coarse.cir]
if {[dict get $o reuse-settle] && [file readable $d] && [spice::read_file $d] eq $deck
        && (!$two || ([file readable $cd] && [spice::read_file $cd] eq $cdeck && [file readable $cfile]))
        && [file readable $cktf] && [spice::read_file $cktf] eq $ckttext
        && [file readable $sfile] && [file readable $snap] && [file readable $costf]} {
    # the same deck already ran in this folder: its output, snapshot and cost are taken as they are
    set log [spice::read_file [file rootname $d].log]
    lassign [spice::read_file $costf] r0 s0
    incr spice::runs $r0
    set spice::seconds [expr {$spice::seconds + $s0}]
} else {
    file delete $costf $sfile $snap $cktf $cfile $csnap $cfsnap
    spice::write_file $cktf $ckttext
    set r0 $spice::runs
    set s0 $spice::seconds
    if {$two} {
        spice::write_file $cd $cdeck
        spice::run $cd
        if {![file readable $csnap]} { spice::die "coarse settling run: no snapshot saved (log [file tail [file rootname $cd]].log)" }
        # the snapshot's largest step (and print step) set to the fine step: the triple final time,
        # print step, largest step of the coarse transient, wherever it stands
        set f [open $csnap rb]; set bin [read $f]; close $f
        set pat [binary format q3 [list $tbound $coarse $coarse]]
        set rep [binary format q3 [list $tbound $step $step]]
        set hits 0
        set at 0
        while {[set i [string first $pat $bin $at]] >= 0} {
            set bin [string replace $bin $i [expr {$i + 23}] $rep]
            set at [expr {$i + 24}]
            incr hits
        }
        if {$hits == 0} { spice::die "coarse settling run: the snapshot holds no (final time, step, largest step) of its transient; the fine step cannot be set" }
        set f [open $cfsnap wb]; puts -nonewline $f $bin; close $f
    }
    spice::write_file $d $deck
    set log [spice::run $d {measure .* out of interval|meas tran .* failed}]
    spice::write_file $costf "[expr {$spice::runs - $r0}] [expr {$spice::seconds - $s0}]\n"
}
set settle_runs $spice::runs
set settle_secs $spice::seconds
# the settle check on the (coarse) settling transient
set s [spice::read_wrdata [expr {$two ? $cfile : $sfile}] $settle $saves]
set t [dict get $s time]
set vd [dict get $s v($pos)]
if {$neg ne "0"} { set vd [spice::diff $vd [dict get $s v($neg)]] }
set rc [lmap c [spice::crossings $t $vd 1] {if {$c <= $settle} {set c} else continue}]
if {[llength $rc] < 25} { spice::die "no oscillation: [llength $rc] rising crossings of [vdiff_expr] in $settle s (need 25)" }
set T [expr {([lindex $rc end] - [lindex $rc end-20]) / 20.0}]
if {$settle < 200e-9 + 21 * $T} {
    spice::die "--settle-ns: [dict get $o settle-ns] is too short; settling compares two 20-cycle windows 200 ns apart, give more than [format %.0f [expr {(200e-9 + 21 * $T) * 1e9}]]"
}
set a2 [spice::amplitude $t $vd [expr {$settle - 20 * $T}] $settle]
set a1 [spice::amplitude $t $vd [expr {$settle - 200e-9 - 20 * $T}] [expr {$settle - 200e-9}]]
set settle_err [expr {100.0 * abs($a2 - $a1) / $a2}]
if {$settle_err > 0.1 && $scheck eq "fail"} {
    spice::die "not settled: amplitude windows 200 ns apart differ by [format %.3f $settle_err]% (limit 0.1%); give a longer --settle-ns"
}
set a_coarse $a2
# the fine stage (or the one stage): period, amplitudes, power, the continuation's crossings
if {$two} {
    set s [spice::read_wrdata $sfile $send $saves]
    set t [dict get $s time]
    set vd [dict get $s v($pos)]
    if {$neg ne "0"} { set vd [spice::diff $vd [dict get $s v($neg)]] }
    set maxdt 0.0
    for {set j 1} {$j < [llength $t]} {incr j} { set maxdt [expr {max($maxdt, [lindex $t $j] - [lindex $t [expr {$j - 1}]])}] }
    if {$maxdt > 1.001 * $step} { spice::die "fine settling stage: time steps up to [format %.3g $maxdt] s, above the fine step $step s; the snapshot's step was not set" }
}
set rc_all [spice::crossings $t $vd 1]
set rc [lmap c $rc_all {if {$c <= $send} {set c} else continue}]
if {[llength $rc] < 22} { spice::die "no oscillation: [llength $rc] rising crossings of [vdiff_expr] before $send s (need 22)" }
set T [expr {([lindex $rc end] - [lindex $rc end-20]) / 20.0}]
set f0 [expr {1.0 / $T}]
set w2a [expr {$send - 20 * $T}]
set a2 [spice::amplitude $t $vd $w2a $send]
# the fine stage's last 20 cycles against the coarse stage's last 20 (the step's bias)
set fine_vs_coarse [expr {100.0 * ($a2 - $a_coarse) / $a2}]
if {$two} {
    # settling of the fine stage itself: its last 20 cycles against 20 cycles half the stage earlier
    set a_mid [spice::amplitude $t $vd [expr {$send - 0.5 * $fine - 20 * $T}] [expr {$send - 0.5 * $fine}]]
    set fine_err [expr {100.0 * abs($a2 - $a_mid) / $a2}]
}
set power ""
dict for {vs node} $supply {
    # time averages (trapezoid) over the last 20 cycles before the snapshot
    set ia 0.0; set va 0.0; set tw 0.0
    set ii [dict get $s i($vs)]; set vv [dict get $s v($node)]
    for {set j 1} {$j < [llength $t]} {incr j} {
        set ta [lindex $t [expr {$j - 1}]]; set tb [lindex $t $j]
        if {$ta < $w2a || $tb > $send} { continue }
        set dt [expr {$tb - $ta}]
        set ia [expr {$ia + 0.5 * $dt * ([lindex $ii [expr {$j - 1}]] + [lindex $ii $j])}]
        set va [expr {$va + 0.5 * $dt * ([lindex $vv [expr {$j - 1}]] + [lindex $vv $j])}]
        set tw [expr {$tw + $dt}]
    }
    if {$tw <= 0} { spice::die "--supply: no samples in the settled window" }
    set power [expr {-($ia / $tw) * ($va / $tw)}]
}
set vamp [dict create]
foreach n $watch { dict set vamp $n [spice::amplitude $t [dict get $s v($n)] $w2a $send] }
if {![regexp {isfmark saved\s+isf_tsave\s*=\s*(\S+)} $log -> tsave] || ![file readable $snap]} {
    spice::die "settling run: no snapshot saved (log [file tail [file rootname $d]].log)"
}
spice::need_number "snapshot time" $tsave 1
# Every run, the unperturbed continuation above included, stops once at tpre, 0.4 period after the
# snapshot, and resumes. A stop lands on its time as a breakpoint; a source sets its next breakpoint
# only at a time point that is one, and after the restart none was pending, so without this stop an
# injection pulse shorter than the step was passed over or cut (at 4 ps, 21 of 32 phases of a
# 4.4 GHz oscillator got no charge). At tpre the injection source sets its first corner, and its
# corners then follow one another. All runs stop there, so they take the same steps up to the pulse.
if {![regexp {isf_tpre\s*=\s*(\S+)} $log -> tpre]} { spice::die "settling run: no restart stop time (log [file tail [file rootname $d]].log)" }
spice::need_number "restart stop time" $tpre 1
# the unperturbed crossings after the snapshot
set cont [lmap c $rc_all {if {$c > $tsave} {set c} else continue}]
set tcont [lindex $t end]
unset s t vd

# --- reference run and restart check -----------------------------------------------------------
set tstop [expr {$tsave + ($cycles + 2) * $T}]
if {$tstop >= $tcont} { spice::die "settling run: the unperturbed run ends at $tcont s, before the reference run's end $tstop s" }
proc one_run {tag alters {tend ""}} {
    global out tstop pos neg snapckt snap tpre
    if {$tend eq ""} { set tend $tstop }
    append alters "\nstop when time > $tpre\nresume\ndelete all"
    set sv "v($pos)"
    if {$neg ne "0"} { lappend sv "v($neg)" }
    set r [spice::restored [file join $out $tag.cir] "$tag (written by isf.tcl)" $snapckt $snap $tend $alters $sv]
    set v [dict get $r v($pos)]
    if {$neg ne "0"} { set v [spice::diff $v [dict get $r v($neg)]] }
    return [spice::crossings [dict get $r time] $v 1]
}
set rst [one_run restart ""]
if {[llength $rst] < $cycles} { spice::die "restart run: [llength $rst] rising crossings in [expr {$tstop - $tsave}] s, expected about [expr {$cycles + 2}] (truncated transient?)" }
# each crossing of the restored run against the unperturbed run's nearest crossing: the snapshot sits
# within a step of a rising crossing, so that one may fall on either side of it in the two runs and
# counting crossings from the snapshot could pair each with its neighbour one period away (on the
# extracted core at typ this read an error of 1.00 period). A restored run that drifts shows as a
# growing error all the same; one with no crossing near a crossing of the unperturbed run fails.
set restart_err 0.0
foreach c $rst {
    set k [lsearch -real -sorted -bisect $cont $c]
    set e 1e9
    foreach j [list $k [expr {$k + 1}]] {
        if {$j >= 0 && $j < [llength $cont]} { set e [expr {min($e, abs($c - [lindex $cont $j]) / $T)}] }
    }
    if {$e > $restart_err} { set restart_err $e }
}
if {$restart_err > 1e-4} {
    spice::die "restart does not repeat the settled crossings: error [format %.2e $restart_err] of a period (limit 1e-4); the snapshot does not restore the circuit's state"
}
set c1 [lindex $rst [lsearch -exact [lmap c $rst {expr {$c > $tsave + 0.5 * $T}}] 1]]
if {$c1 - 0.5 * $T * [dict get $o pulse-frac] <= $tpre} { spice::die "the first injection would come before the restart's first stop (internal error)" }

# --- injection runs ------------------------------------------------------------------------------
set width [expr {$T * [dict get $o pulse-frac]}]
if {$width * $phases > $T} { spice::die "--pulse-frac: pulses of [dict get $o pulse-frac] of a period overlap at $phases phases; give at most [expr {1.0 / $phases}]" }
# The injection source of a run carries the corners of all the phases' pulses, with charge in pulse
# k alone (none in the reference run), so that every run lands on the same breakpoints and takes the
# same steps: the phase shifts are of order 1e-4 of a period, the size of the numerical difference
# that different breakpoints make at a 4 ps step (rms(Gamma) moved 39% from dq to 2 dq on the DCO
# with one pulse's corners a run). The first corner is set at the stop at tpre (a PWL source sets its
# first corner while the time is before it, then each next one on landing).
proc pulse {node k q} {
    global c1 T phases width
    set ipk [expr {$q / (0.75 * $width)}]
    set pts {}
    for {set j 0} {$j < $phases} {incr j} {
        set tc [expr {$c1 + $j * $T / double($phases)}]
        set a [expr {$j == $k ? $ipk : 0}]
        lappend pts [expr {$tc - $width / 2}] 0 [expr {$tc - $width / 4}] $a [expr {$tc + $width / 4}] $a [expr {$tc + $width / 2}] 0
    }
    return "alter @iisf_[ikey $node]\[pwl\] = \[ [join $pts { }] \]"
}
set ref [one_run ref [pulse [lindex [dict keys $inject] 0] -1 0]]
if {[llength $ref] < $cycles} { spice::die "reference run: [llength $ref] rising crossings (truncated transient?)" }
# a node's runs end after its own cycles (--node-cycles) + 2 periods; the shift is the mean over the
# 5 crossings before the last one the reference has by then (with cycles: its last 5 but one)
proc node_end {node} {
    global ncyc cycles tsave T
    set nc [expr {[dict exists $ncyc $node] ? [dict get $ncyc $node] : $cycles}]
    return [expr {$tsave + ($nc + 2) * $T}]
}
proc shift_of {tag node k q} {
    global ref T
    set tend [node_end $node]
    set m [llength [lmap x $ref {if {$x < $tend} {set x} else continue}]]
    set tail [lrange $ref [expr {$m - 6}] [expr {$m - 2}]]
    set c [one_run $tag [pulse $node $k $q] $tend]
    if {[llength $c] < 5} { spice::die "$tag: [llength $c] rising crossings (truncated transient?)" }
    set sum 0.0
    foreach r $tail {
        set best ""
        foreach x $c { if {$best eq "" || abs($x - $r) < abs($best - $r)} { set best $x } }
        if {abs($best - $r) > 0.25 * $T} { spice::die "$tag: crossings do not match the reference (shift above a quarter period; dq too large?)" }
        set sum [expr {$sum + ($r - $best)}]
    }
    # positive dphi: the waveform advances (crossings come earlier)
    return [expr {2 * acos(-1) * $sum / [llength $tail] / $T}]
}
set gamma [dict create]
set dphi [dict create]
set cnode [dict create]
dict for {n C} $inject {
    set q [expr {$C * [dict get $vamp $n]}]
    dict set cnode $n [list $C [dict get $vamp $n] $q]
    set p {}
    for {set k 0} {$k < $phases} {incr k} {
        if {$k % $pstep} { lappend p ""; continue }
        lappend p [shift_of inj_[regsub -all {[^a-z0-9]} $n _]_$k $n $k $dq]
    }
    # --phase-step 2: the phases between two injected ones from the periodic cubic through the four
    # injected neighbours, (-a + 9 b + 9 c - d) / 16
    if {$pstep == 2} {
        for {set k 1} {$k < $phases} {incr k 2} {
            set a [lindex $p [expr {($k - 3 + $phases) % $phases}]]
            set b [lindex $p [expr {($k - 1) % $phases}]]
            set c [lindex $p [expr {($k + 1) % $phases}]]
            set d [lindex $p [expr {($k + 3) % $phases}]]
            lset p $k [expr {(-$a + 9 * $b + 9 * $c - $d) / 16.0}]
        }
    }
    dict set gamma $n [lmap ph $p {expr {$ph * $q / $dq}}]
    dict set dphi $n $p
}
# the tables (written again with the mirrored nodes; first here, so that a failed check leaves them)
proc write_tables {} {
    global gamma dphi phases out
    set nodes [dict keys $gamma]
    foreach {file src} [list isf.tsv $gamma dphi.tsv $dphi] {
        set txt "phase\t[join $nodes \t]\n"
        for {set k 0} {$k < $phases} {incr k} {
            set row [format %.6f [expr {double($k) / $phases}]]
            foreach n $nodes { append row \t[format %.6e [lindex [dict get $src $n] $k]] }
            append txt $row\n
        }
        spice::write_file [file join $out $file] $txt
    }
}
write_tables
# linearity on the whole Gamma (DR9), over every (phases/linph)-th phase
set n1 [lindex [dict keys $inject] 0]
set q1 [lindex [dict get $cnode $n1] 2]
set g1 {}
set g2 {}
for {set k 0} {$k < $phases} {incr k [expr {$phases / $linph}]} {
    lappend g1 [lindex [dict get $gamma $n1] $k]
    lappend g2 [expr {[shift_of lin_$k $n1 $k [expr {2 * $dq}]] * $q1 / (2 * $dq)}]
}
set r1 [spice::rms $g1]
set r2 [spice::rms $g2]
set lin_change [expr {abs($r2 - $r1)}]
set lin_pct [expr {$r1 > 0 ? 100.0 * $lin_change / $r1 : 100.0}]
if {$lin_change > max(0.02 * $r1, 0.005)} {
    spice::die "ISF not linear in dq: rms(Gamma) moves [format %.2f $lin_pct]% from dq to 2 dq (limit 2%, floor 0.005); give a smaller --dq"
}
# mirrored nodes: the same ISF half a period later (symmetry assumed)
dict for {a b} $mirror {
    set g {}
    set p {}
    for {set k 0} {$k < $phases} {incr k} {
        set j [expr {($k + $phases / 2) % $phases}]
        lappend g [lindex [dict get $gamma $a] $j]
        lappend p [lindex [dict get $dphi $a] $j]
    }
    set C [lindex [dict get $cnode $a] 0]
    dict set cnode $b [list $C [dict get $vamp $b] [expr {$C * [dict get $vamp $b]}]]
    dict set gamma $b $g
    dict set dphi $b $p
}

# --- outputs -----------------------------------------------------------------------------------
write_tables
set nodes [dict keys $gamma]
set runs $spice::runs
set short_runs [expr {$runs - $settle_runs}]
set secs [expr {($spice::seconds - $settle_secs) / $short_runs}]
set statef [dict create circuit $circuit pos $pos neg $neg period $T f0 $f0 phases $phases \
    cycles $cycles options $extra nodes $cnode mirror $mirror \
    vamp_diff $a2 snap $snap snapckt $snapckt tsave $tsave tstep $step \
    isf_runs $runs isf_core_seconds $spice::seconds]
spice::write_file [file join $out state] "$statef\n"

proc key {n} { return [regsub -all {[^a-z0-9]} [string tolower $n] _] }
set lines {}
lappend lines "f0_ghz = [format %.6f [expr {$f0 / 1e9}]]"
lappend lines "vamp_v = [format %.6f $a2]"
foreach n $nodes {
    lappend lines "vamp_[key $n]_v = [format %.6f [lindex [dict get $cnode $n] 1]]"
}
foreach n $nodes {
    lappend lines "isf_rms_[key $n] = [format %.6f [spice::rms [dict get $gamma $n]]]"
    lappend lines "isf_mean_[key $n] = [format %.6f [spice::mean [dict get $gamma $n]]]"
}
lappend lines "settle_err_pct = [format %.5f $settle_err]"
if {$two} {
    lappend lines "settle_fine_err_pct = [format %.5f $fine_err]"
    lappend lines "settle_fine_vs_coarse_pct = [format %.4f $fine_vs_coarse]"
}
if {$settle_err > 0.1} { lappend lines "# not settled: amplitude windows 200 ns apart differ by [format %.3f $settle_err]% (limit 0.1%)" }
if {$power ne ""} { lappend lines "supply_power_mw = [format %.4f [expr {$power * 1e3}]]" }
lappend lines "restart_err_period = [format %.3e $restart_err]"
lappend lines "isf_lin_change_pct = [format %.4f $lin_pct]"
lappend lines "isf_lin_phases = $linph"
lappend lines "isf_runs = $runs"
lappend lines "isf_settle_seconds = [format %.1f $settle_secs]"
lappend lines "isf_sec_per_short_run = [format %.3f $secs]"
lappend lines "isf_core_seconds = [format %.1f $spice::seconds]"
lappend lines "isf_seconds = [format %.1f [expr {([clock milliseconds] - $t_start) / 1000.0}]]"
foreach n [dict keys $mirror] { lappend lines "# [dict get $mirror $n]: ISF of $n shifted by half a period (symmetry assumed)" }
puts [join $lines \n]
