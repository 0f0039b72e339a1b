#!/usr/bin/env tclsh
# ctrl_flow.tcl: the ORFS flow of the control logic (rtl/dco_ctrl.sv) on ihp-sg13g2 to GDS, then
# its figures:
#   setup_slack_ns, hold_slack_ns  worst over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
#                                  corners, OpenSTA in OpenROAD on 6_final.odb with the flow's final
#                                  extraction (6_final.spef), one corner a session
#   drc_violations                 the detailed router's violations left, plus the markers of the
#                                  kit's KLayout DRC deck (run_drc.py, one thread) on 6_final.gds
#   code_skew_ps                   the window in which the eight code pins change after one clock
#                                  edge: latest late arrival less earliest early arrival, worst corner
#   pin_cone_logic                 DCO pins (code, band, en_core, en_lo) whose fan-in holds more than
#                                  one register or a cell of more than one input (glitch risk)
#   gate_failures                  failed checks of the logic's bench (tests/rtl/dco_ctrl_tb.sv,
#                                  +define+GATE) on the routed netlist 6_final.v with the kit's cell
#                                  models, in Icarus, cells without delays
#   antenna_nets                   nets the detailed router left with an antenna violation
#   tclsh scripts/ctrl_flow.tcl [--reuse 1] [--klayout 0|1]
# --reuse 1 reads an earlier run under build/flow without running the flow again; --klayout 0 leaves
# the KLayout deck out (drc_violations is then the router's count alone, and says so).
# Prints "name = number" lines (signoff's figures); a figure that cannot be read ends the script
# with an error exit, never a zero.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set reuse 0
set klayout 1
foreach {k v} $argv {
    switch -- $k {
        --reuse { set reuse $v }
        --klayout { set klayout $v }
        default { puts stderr "ctrl_flow.tcl: unknown option '$k' (valid: --reuse 0|1, --klayout 0|1)"; exit 2 }
    }
}
if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/Makefile]} {
    puts stderr "ctrl_flow.tcl: FLOW_HOME is not an ORFS flow folder ('[expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : {}}]')"
    exit 2
}
set flow $::env(FLOW_HOME)
set work [file join $root build flow]
set config [file join $root flow dco_ctrl config.mk]
set sub ihp-sg13g2/dco_ctrl/base
set results [file join $work results $sub]
set logs [file join $work logs $sub]
set reports [file join $work reports $sub]
file mkdir $work
set make [list make -f $flow/Makefile FLOW_HOME=$flow DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]
# The flow's make runs as a make of its own, one target at a time: under `make test` (make -j2) the
# parent's job server reached it through MAKEFLAGS, and the flow's Makefile, run in parallel, asked
# for 2_1_floorplan.sdc before it was made (design failures, entry 91).
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }

proc fail {msg} { puts stderr "ctrl_flow.tcl: $msg"; exit 1 }

if {!$reuse} {
    # a fresh run each time: the flow's own results of an earlier configuration are not reused
    if {[catch {exec {*}$make clean_all >& [file join $work clean.log]} err]} { fail "make clean_all failed: $err" }
    set log [file join $work flow.log]
    if {[catch {exec {*}$make finish >& $log} err]} {
        fail "the flow stopped (make finish); its log: $log\n[exec tail -30 $log]"
    }
}
foreach f {6_final.odb 6_final.gds 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $f]]} { fail "no $f under $results" }
}

# --- DRC: the detailed router's count of violations left after its last iteration ---
set drc ""
set rj [file join $logs 5_2_route.json]
if {[file exists $rj]} {
    set fh [open $rj]; set txt [read $fh]; close $fh
    if {[regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $txt -> n]} { set drc $n }
}
if {$drc eq ""} { fail "no detailedroute__route__drc_errors in $rj" }

# --- antenna: the detailed router's check ---
if {![regexp {"detailedroute__antenna__violating__nets"\s*:\s*([0-9]+)} $txt -> antenna]} {
    fail "no detailedroute__antenna__violating__nets in $rj"
}

# --- the logic's bench on the routed netlist (Icarus; the cells' specify blocks left out) ---
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set gdir [file join $work gate_sim]
file delete -force $gdir
file mkdir $gdir
if {[catch {exec iverilog -g2012 -gno-specify -DGATE -I $root/rtl -s dco_ctrl_tb -o $gdir/gate.vvp $results/6_final.v \
        $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v $root/tests/rtl/dco_ctrl_tb.sv >& $gdir/build.log} err]} {
    if {![file exists $gdir/gate.vvp]} { fail "gate-level build failed: [exec tail -20 $gdir/build.log]" }
}
catch {exec vvp -n $gdir/gate.vvp >& $gdir/run.log}
set fh [open $gdir/run.log]; set gtxt [read $fh]; close $fh
if {![regexp -line {^failures = ([0-9]+)$} $gtxt -> gate]} { fail "no failure count from the gate-level bench in $gdir/run.log" }
foreach line [split $gtxt \n] {
    if {[string match "# FAIL*" $line]} { puts "# gate level: [string range $line 2 end]" }
}

# --- KLayout: the kit's deck on the flow's GDS, one thread. Density rules left out: the block has
# no metal fill (USE_FILL 0); density is the chip's, after its fill. ---
set kdrc ""
if {$klayout} {
    set deck $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
    if {![file exists $deck]} { fail "no KLayout DRC deck at $deck" }
    set kdir [file join $work klayout_drc]
    file delete -force $kdir
    file mkdir $kdir
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $py $deck --path=$results/6_final.gds --topcell=dco_ctrl --run_dir=$kdir --mp=1 --density_thr=1 --no_density >& $kdir/run.log} err]} {
        fail "KLayout DRC failed: [exec tail -20 $kdir/run.log]"
    }
    set dbs [glob -nocomplain -directory $kdir *.lyrdb]
    if {![llength $dbs]} { fail "KLayout DRC wrote no report under $kdir" }
    set kdrc 0
    foreach db $dbs {
        set fh [open $db]; set txt [read $fh]; close $fh
        if {![string match "*</report-database>*" $txt]} { fail "KLayout DRC report $db is not complete" }
        incr kdrc [regexp -all {<item>} $txt]
    }
}

# --- STA: each corner alone (signoff times one corner a session), the flow's final SPEF ---
set plat $flow/platforms/ihp-sg13g2
set libs [dict create slow $plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib fast $plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set setup {}; set hold {}; set skews {}
set dco_pins {code[0] code[1] code[2] code[3] code[4] code[5] code[6] code[7] band en_core en_lo}
dict for {corner lib} $libs {
    set sta [file join $work sta_$corner.tcl]
    set fh [open $sta w]
    puts $fh "read_liberty $lib"
    puts $fh "read_db $results/6_final.odb"
    puts $fh "read_sdc $results/6_final.sdc"
    puts $fh "set_propagated_clock \[all_clocks\]"
    puts $fh "read_spef $results/6_final.spef"
    puts $fh "report_parasitic_annotation"
    puts $fh "report_worst_slack -max -digits 4"
    puts $fh "report_worst_slack -min -digits 4"
    puts $fh "report_checks -to \[get_ports {code\[*\]}\] -path_delay max -group_path_count 8 -endpoint_path_count 1 -format end -digits 4"
    puts $fh "report_checks -to \[get_ports {code\[*\]}\] -path_delay min -group_path_count 8 -endpoint_path_count 1 -format end -digits 4"
    # each DCO pin's fan-in: its registers and its other cells with their input count
    puts $fh "set regset {}; foreach r \[all_registers -cells\] { lappend regset \[get_full_name \$r\] }"
    puts $fh "foreach p {$dco_pins} {"
    puts $fh "  set regs 0; set multi {}"
    puts $fh "  foreach c \[get_fanin -to \[get_ports \$p\] -only_cells\] {"
    puts $fh "    set lc \[get_lib_cells -quiet */\[get_property \$c ref_name\]\]"
    puts $fh "    if {\$lc eq {}} continue"
    puts $fh "    set nin \[llength \[get_lib_pins -quiet -of_objects \$lc -filter {direction == input}\]\]"
    puts $fh "    if {\[get_full_name \$c\] in \$regset} { incr regs } elseif {\$nin > 1} { lappend multi \[get_full_name \$c\] }"
    puts $fh "  }"
    puts $fh "  puts \"cone \$p registers \$regs multi_input {\$multi}\""
    puts $fh "}"
    puts $fh "report_checks -path_delay max -format full_clock_expanded -digits 3"
    puts $fh "report_checks -path_delay min -format full_clock_expanded -digits 3"
    puts $fh "report_check_types -max_slew -max_capacitance -max_fanout -violators"
    puts $fh "exit"
    close $fh
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $sta >& $log} err]} { fail "OpenSTA at $corner failed: [exec tail -20 $log]" }
    set fh [open $log]; set txt [read $fh]; close $fh
    if {![regexp -line {^worst slack max (-?[0-9.]+)} $txt -> s]} { fail "no setup slack in $log" }
    if {![regexp -line {^worst slack min (-?[0-9.]+)} $txt -> h]} { fail "no hold slack in $log" }
    lappend setup $s; lappend hold $h
    # code pins' arrivals: the max group first, then the min group
    set parts [regexp -inline -all -line {^code\[[0-7]\] \(output\)\s+\S+\s+(\S+)} $txt]
    if {[llength $parts] != 32} { fail "[expr {[llength $parts] / 2}] code-pin arrivals in $log, not 16" }
    set late {}; set early {}
    foreach {- a} [lrange $parts 0 15] { lappend late $a }
    foreach {- a} [lrange $parts 16 31] { lappend early $a }
    set skew [expr {1000.0 * ([tcl::mathfunc::max {*}$late] - [tcl::mathfunc::min {*}$early])}]
    lappend skews $skew
    set cones [regexp -inline -all -line {^cone (\S+) registers ([0-9]+) multi_input \{([^\}]*)\}} $txt]
    if {[llength $cones] != 4 * [llength $dco_pins]} { fail "fan-in of [expr {[llength $cones] / 4}] DCO pins in $log, not [llength $dco_pins]" }
    set bad_cones {}
    foreach {- p r m} $cones {
        if {$r != 1 || [string trim $m] ne ""} { lappend bad_cones "$p ($r registers[expr {[string trim $m] ne "" ? ", multi-input $m" : ""}])" }
    }
    puts "# $corner: setup slack $s ns, hold slack $h ns, code pins change within [format %.1f $skew] ps of each other (log $log)"
    if {[llength $bad_cones]} { puts "# $corner: DCO pins behind logic: [join $bad_cones {; }]" }
}
set ws [tcl::mathfunc::min {*}$setup]
set wh [tcl::mathfunc::min {*}$hold]
puts "# drc: detailed router $drc[expr {$klayout ? ", KLayout deck (main and extra rules, no density) $kdrc" : ", KLayout deck not run (--klayout 0)"}]"
puts "setup_slack_ns = $ws"
puts "hold_slack_ns = $wh"
puts "drc_violations = [expr {$drc + ($klayout ? $kdrc : 0)}]"
puts "drc_route = $drc"
if {$klayout} { puts "drc_klayout = $kdrc" }
puts "code_skew_ps = [format %.1f [tcl::mathfunc::max {*}$skews]]"
puts "pin_cone_logic = [llength $bad_cones]"
puts "gate_failures = $gate"
puts "antenna_nets = $antenna"
