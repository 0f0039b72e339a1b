# stress_post.tcl: figures of the stress bench from its four raw files in $SIGNOFF_DIR (or the
# folder given as the first argument).
#   vgd_pk_v   gm devices (sg13_hv_nmos), largest VG - VD
#   vdg_pk_v   gm devices, largest VD - VG
#   vgs_pk_v   gm devices, largest |VG - VS|
#   sw_pk_v    bank switches (XM of each unit instance XU_* of bank_pri and bank_sec), largest terminal pair, bulk included
#   lv_pk_v    every sg13_lv device, largest terminal pair, bulk included
#   lv_jfwd_v  every sg13_lv device, largest forward bias of a source or drain junction
source [file join [file dirname [info script]] .. scripts dco.tcl]
source [file join [file dirname [info script]] .. scripts peaks.tcl]
set spice::prog stress_post
set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
set root [file normalize [file join [file dirname [info script]] ..]]
set devs [peaks::devices [list [file join $dir cells.spice] [file join $root cells tank.sp] \
    [file join $root cells bhandclip.sp]] bhandclip xdut [dco::dut_nets]]
set gd 0; set dg 0; set gs 0; set sw 0; set lv 0; set jf -1e9
foreach run {lo_0 lo_255 hi_0 hi_255} {
    foreach p [peaks::device_peaks $devs [file join $dir stress_$run.raw]] {
        lassign $p path kind vgs vgd vds pair jfwd gdp dgp
        if {[string match *.xgm.* $path] && $kind eq "sg13_hv_nmos"} {
            set gd [expr {max($gd, $gdp)}]; set dg [expr {max($dg, $dgp)}]; set gs [expr {max($gs, $vgs)}]
        }
        if {[string match sg13_lv_* $kind]} {
            set lv [expr {max($lv, $pair)}]
            set jf [expr {max($jf, $jfwd)}]
            if {[regexp {\.xb[ps]\.(xm_[^.]*|xu_[^.]*\.xm)$} $path]} { set sw [expr {max($sw, $pair)}] }
        }
    }
}
if {$gs == 0} { spice::die "no gm device found under xdut.xgm" }
if {$sw == 0} { spice::die "no bank switch found under xdut.xbp or xdut.xbs" }
puts "vgd_pk_v = [format %.4f $gd]"
puts "vdg_pk_v = [format %.4f $dg]"
puts "vgs_pk_v = [format %.4f $gs]"
puts "sw_pk_v = [format %.4f $sw]"
puts "lv_pk_v = [format %.4f $lv]"
puts "lv_jfwd_v = [format %.4f $jf]"
