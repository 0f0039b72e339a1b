#!/usr/bin/env tclsh
# tune.tcl: one code of the DCO at one corner (make tune RANGE=lo CODE=0x5A CORNER=ss [NETLIST=...]).
# A transient from the EN-low operating point (EN up at 1 ns, seeded thermal-level kick), 60 ns at the
# benches' 2 ps step, every node saved. Prints first the netlist it simulates (RV8), then the frequency
# and the drain and gate swing over the last 20 ns, then the peak VGS, VGD, VDS and junction forward
# bias of every transistor, and the worst of each by type.
#   tclsh scripts/tune.tcl [--netlist signoff|schematic|extracted] RANGE CODE CORNER [OUTDIR]
# --netlist: signoff (default) simulates the cells as the sign-off does (the merged extraction of the
# core once it has its layout, dco::netlist); schematic the cells' schematics (cells/*.sp).
source [file join [file dirname [file normalize [info script]]] dco.tcl]
source [file join [file dirname [file normalize [info script]]] peaks.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]
set spice::prog tune
set netlist signoff
if {[lindex $argv 0] eq "--netlist"} {
    if {[llength $argv] < 2} { spice::die "option --netlist needs a value" }
    set netlist [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3 || [llength $argv] > 4} { spice::die "usage: tune.tcl \[--netlist signoff|schematic|extracted\] RANGE CODE CORNER \[OUTDIR\]; RANGE lo|hi, CODE 0x00 to 0xFF" }
lassign $argv range ctext cname outdir
set band [dco::band $range]
set code [dco::code $ctext]
set c [dco::corner $cname]
if {$outdir eq ""} { set outdir [file join $dco::root build tune ${range}_[format %02X $code]_${cname}_$netlist] }
# the deck includes its netlists from the run folder by absolute path: a relative OUTDIR is taken from here
set outdir [file normalize $outdir]
dco::rundir $outdir
lassign [dco::netlist $netlist $outdir] cellfile nline
puts $nline
dco::circuit [file join $outdir circuit.cir] $band $code "" $cellfile $c
spice::write_file [file join $outdir tune.sp] [join [list \
    "* tune: range $range, code [format 0x%02X $code], corner $cname" \
    ".include circuit.cir" \
    ".options method=gear" \
    ".control" \
    "set num_threads=1" \
    "set filetype=binary" \
    "save all" \
    "tran 2p 60n" \
    "write tune.raw" \
    "linearize v(xdut.da) v(xdut.db) v(xdut.ga) v(xdut.gb) v(xdut.t)" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "option numdgt=10" \
    "wrdata tune.txt v(xdut.da) v(xdut.db) v(xdut.ga) v(xdut.gb) v(xdut.t)" \
    ".endc" ".end"] \n]\n
set cwd [pwd]
cd $outdir
spice::run tune.sp
cd $cwd
set d [spice::read_wrdata [file join $outdir tune.txt] 60e-9 {v(xdut.da) v(xdut.db) v(xdut.ga) v(xdut.gb) v(xdut.t)}]
set t [dict get $d time]
set i0 [lsearch -real -sorted -bisect $t 40e-9]
foreach k {da db ga gb t} { set w($k) [lrange [dict get $d v(xdut.$k)] $i0 end] }
set tw [lrange $t $i0 end]
set f [bench::freq $tw [spice::diff $w(da) $w(db)]]
puts "range = $range"
puts "code = [format 0x%02X $code]"
puts "corner = $cname"
bench::fig f_ghz [expr {$f / 1e9}]
bench::fig drain_swing_v [spice::amplitude $tw $w(da) 40e-9 60e-9]
bench::fig gate_swing_v [spice::amplitude $tw $w(ga) 40e-9 60e-9]
bench::fig t_mean_v [spice::mean $w(t)]
# the devices as simulated: the cell file (extracted core and the other leaves) or cells/*.sp
if {$cellfile ne ""} { set files [list $cellfile] } else { set files [lmap x $dco::cells {file join $dco::root cells $x.sp}] }
lappend files {*}[lmap x {tank core_routes bhandclip} {file join $dco::root cells $x.sp}]
set devs [peaks::devices $files bhandclip xdut [dco::dut_nets]]
puts [format "%-34s %-13s %7s %7s %7s %7s %7s" device kind vgs_pk vgd_pk vds_pk pair_pk jfwd_pk]
foreach p [peaks::device_peaks $devs [file join $outdir tune.raw]] {
    lassign $p path kind vgs vgd vds pair jf
    puts [format "%-34s %-13s %7.3f %7.3f %7.3f %7.3f %7.3f" $path $kind $vgs $vgd $vds $pair $jf]
    foreach q {vgs vgd vds pair jf} {
        if {![info exists worst($kind,$q)] || [set $q] > [lindex $worst($kind,$q) 0]} { set worst($kind,$q) [list [set $q] $path] }
    }
}
puts "worst by type (V, device):"
foreach kind [lsort -unique [lmap p $devs {lindex $p 1}]] {
    foreach q {vgs vgd vds pair jf} {
        lassign $worst($kind,$q) v path
        puts [format "  %-13s %-5s %7.3f  %s" $kind $q $v $path]
    }
}
