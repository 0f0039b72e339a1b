#!/usr/bin/env tclsh
# stress_scan.tcl: which codes swing the gm devices hardest (FC6). For one range at one corner and
# supply, every coarse code C = 0 to 15 at both ends of the fine code (F = 0 and F = 15): a transient
# from the EN-low operating point (EN up at 1 ns, seeded thermal-level kick), 40 ns at 4 ps, start-up
# included, and the peak VDG, VGD and VGS of the gm pair over it. Prints first the netlist it
# simulates (RV8: by default the sign-off's, the merged extraction of the core with its routes), then
# one line a code, sorted by VDG, and the code of largest VDG. The stress bench runs the codes this
# scan finds beside the end codes; the scan itself is a design run (32 transients a range), not a CI
# bench.
#   make stress-scan [RANGE=lo] [CORNER=slow_cold] [VDD=1.26] [JOBS=4] [NETLIST=signoff|schematic|extracted]
#   tclsh scripts/stress_scan.tcl [--netlist N] RANGE CORNER VDD JOBS   (driver: runs the codes, JOBS at once)
#   tclsh scripts/stress_scan.tcl --one RANGE CODE CORNER VDD DIR CELLS (one code; used by the driver;
#                                     CELLS: the driver's cell file, or - for the schematic)
source [file join [file dirname [file normalize [info script]]] dco.tcl]
source [file join [file dirname [file normalize [info script]]] peaks.tcl]
set spice::prog stress_scan

# The default sparse solver, not KLU: KLU left the EN-low operating point unsolved at slow_cold with
# the drain split's cells (design failures 93).
proc one {range ctext cname vdd dir cells} {
    set c [dco::corner $cname]
    dict set c vdd [spice::need_number VDD $vdd 1]
    set code [dco::code $ctext]
    dco::rundir $dir
    if {$cells eq "-"} { set cells "" }
    dco::circuit [file join $dir circuit.cir] [dco::band $range] $code "" $cells $c
    spice::write_file [file join $dir scan.sp] [join [list \
        "* stress scan: range $range, code [format 0x%02X $code], corner $cname, VDD $vdd" \
        ".include circuit.cir" ".options method=gear" ".control" "set num_threads=1" \
        "set filetype=binary" "save v(xdut.dac) v(xdut.dbc) v(xdut.gac) v(xdut.gbc) v(xdut.t)" \
        "tran 4p 40n" "write scan.raw" ".endc" ".end"] \n]\n
    set cwd [pwd]; cd $dir; spice::run scan.sp; cd $cwd
    set gm {}
    # the devices as simulated: the cell file (extracted core and the other leaves) or cells/*.sp
    if {$cells ne ""} { set files [list $cells] } else { set files [lmap x $dco::cells {file join $dco::root cells $x.sp}] }
    foreach d [peaks::devices [concat $files \
            [lmap x {tank core_routes bhandclip} {file join $dco::root cells $x.sp}]] bhandclip xdut [dco::dut_nets]] {
        if {[peaks::is_gm $d]} { lappend gm $d }
    }
    if {![llength $gm]} { spice::die "no gm device found (an sg13_hv_nmos with its gate off ground)" }
    set gd 0; set dg 0; set gs 0
    foreach p [peaks::device_peaks $gm [file join $dir scan.raw]] {
        lassign $p path kind vgs vgd vds pair jfwd gdp dgp
        set gd [expr {max($gd, $gdp)}]; set dg [expr {max($dg, $dgp)}]; set gs [expr {max($gs, $vgs)}]
    }
    spice::write_file [file join $dir result] "[format 0x%02X $code] $dg $gd $gs\n"
    file delete [file join $dir scan.raw]
}

if {[lindex $argv 0] eq "--one"} {
    if {[llength $argv] != 7} { spice::die "usage: stress_scan.tcl --one RANGE CODE CORNER VDD DIR CELLS" }
    one {*}[lrange $argv 1 end]
    exit 0
}
set netlist signoff
if {[lindex $argv 0] eq "--netlist"} {
    if {[llength $argv] < 2} { spice::die "option --netlist needs a value" }
    set netlist [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 4} { spice::die "usage: stress_scan.tcl \[--netlist signoff|schematic|extracted\] RANGE CORNER VDD JOBS; RANGE lo|hi" }
lassign $argv range cname vdd jobs
dco::band $range
dco::corner $cname
spice::need_number VDD $vdd 1
if {![string is integer -strict $jobs] || $jobs < 1} { spice::die "JOBS '$jobs' is not a whole number >= 1" }
set out [file join $dco::root build stress_scan ${range}_${cname}_${vdd}_$netlist]
file mkdir $out
lassign [dco::netlist $netlist $out] cells nline
puts $nline
if {$cells eq ""} { set cells - }
set args {}
for {set cc 0} {$cc < 16} {incr cc} {
    foreach f {0 15} {
        set code [expr {16 * $cc + $f}]
        file delete [file join $out [format %02X $code] result]
        append args "--one $range $code $cname $vdd [file join $out [format %02X $code]] $cells\n"
    }
}
set script [info script]
catch {exec xargs -P $jobs -L 1 tclsh [file normalize $script] << $args 2>@1} err
set rows {}
for {set cc 0} {$cc < 16} {incr cc} {
    foreach f {0 15} {
        set r [file join $out [format %02X [expr {16 * $cc + $f}]] result]
        if {![file exists $r]} { spice::die "code [format 0x%02X [expr {16 * $cc + $f}]] gave no result: $err" }
        lappend rows [string trim [spice::read_file $r]]
    }
}
puts "# range $range, corner $cname at $vdd V: code vdg_pk vgd_pk vgs_pk (V), largest VDG first"
foreach r [lsort -real -decreasing -index 1 $rows] {
    lassign $r code dg gd gs
    puts [format "%s %.4f %.4f %.4f" $code $dg $gd $gs]
}
set top [lindex [lsort -real -decreasing -index 1 $rows] 0]
puts "worst_vdg_code = [lindex $top 0]"
puts "worst_vdg_v = [format %.4f [lindex $top 1]]"
