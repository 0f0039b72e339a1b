# stress_post.tcl: figures of the stress bench from its raw files stress_RANGE_CODE.raw in $SIGNOFF_DIR
# (or the folder given as the first argument), one a code the deck ran.
#   vgd_pk_v   gm devices (sg13_hv_nmos with its source on T: not the drawn dummies, all on VSS, nor
#              the drain split's hv ground switches, source on VSS), largest VG - VD
#   vdg_pk_v   gm devices, largest VD - VG
#   vgs_pk_v   gm devices, largest |VG - VS|
#   sw_pk_v    bank switches (lv NMOS between two bank nodes, peaks::is_bank_switch), largest
#              terminal pair, bulk included
#   lv_pk_v    every sg13_lv device, largest terminal pair, bulk included
#   lv_jfwd_v  every sg13_lv device, largest forward bias of a source or drain junction
#   hv_sw_pk_v     the drain split's hv ground switches (peaks::is_hv_switch), largest terminal pair,
#                  bulk included; hv_sw_vgd_pk_v their largest |VG - VD| (off: gate at VSS, drain
#                  swinging about VDD); hv_sw_jfwd_v their largest junction forward bias. Design
#                  figures beside the process specification's hv NMOS ratings (section 2.4)
# and vdg_pk_RANGE_CODE_v, the gm devices' VD - VG of each code.
# Devices are told apart by their nets, so that the schematic and the core's extraction read alike.
source [file join [file dirname [info script]] .. scripts dco.tcl]
source [file join [file dirname [info script]] .. scripts peaks.tcl]
set spice::prog stress_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set root [file normalize [file join [file dirname [info script]] ..]]
set devs [peaks::devices [list [file join $dir cells.spice] [file join $root cells tank.sp] \
    [file join $root cells core_routes.sp] [file join $root cells bhandclip.sp]] bhandclip xdut [dco::dut_nets]]
set class [dict create]
foreach d $devs { dict set class [lindex $d 0] [list [peaks::is_gm $d] [peaks::is_bank_switch $d] [peaks::is_hv_switch $d]] }
set runs [lsort -dictionary [glob -nocomplain -directory $dir stress_*.raw]]
if {[llength $runs] < 4} { spice::die "[llength $runs] raw files stress_*.raw in $dir, expected the four end codes and more" }
set gd 0; set dg 0; set gs 0; set sw 0; set lv 0; set jf -1e9; set hvn 0; set hvpk 0; set hvgd 0; set hvjf -1e9
foreach raw $runs {
    regexp {stress_(.*)\.raw$} [file tail $raw] -> run
    set dgrun 0
    foreach p [peaks::device_peaks $devs $raw] {
        lassign $p path kind vgs vgd vds pair jfwd gdp dgp
        lassign [dict get $class $path] gm switch hvsw
        if {$hvsw} {
            incr hvn
            set hvpk [expr {max($hvpk, $pair)}]; set hvgd [expr {max($hvgd, $vgd)}]; set hvjf [expr {max($hvjf, $jfwd)}]
        }
        if {$gm} {
            set gd [expr {max($gd, $gdp)}]; set dg [expr {max($dg, $dgp)}]; set gs [expr {max($gs, $vgs)}]
            set dgrun [expr {max($dgrun, $dgp)}]
        }
        if {[string match sg13_lv_* $kind]} {
            set lv [expr {max($lv, $pair)}]
            set jf [expr {max($jf, $jfwd)}]
            if {$switch} { set sw [expr {max($sw, $pair)}] }
        }
    }
    puts "vdg_pk_${run}_v = [format %.4f $dgrun]"
}
if {$gs == 0} { spice::die "no gm device found (an sg13_hv_nmos with its gate off ground)" }
if {$sw == 0} { spice::die "no bank switch found (an sg13_lv_nmos between two nodes of xbp or xbs)" }
puts "vgd_pk_v = [format %.4f $gd]"
puts "vdg_pk_v = [format %.4f $dg]"
puts "vgs_pk_v = [format %.4f $gs]"
puts "sw_pk_v = [format %.4f $sw]"
puts "lv_pk_v = [format %.4f $lv]"
puts "lv_jfwd_v = [format %.4f $jf]"
if {$hvn} {
    puts "hv_sw_pk_v = [format %.4f $hvpk]"
    puts "hv_sw_vgd_pk_v = [format %.4f $hvgd]"
    puts "hv_sw_jfwd_v = [format %.4f $hvjf]"
} else {
    puts "# no hv ground switch found (an sg13_hv_nmos with its source on VSS and its gate off it)"
}
