# The device classes that the stress rows and the chain's held-op check read (scripts/peaks.tcl), on
# names as the schematic and the core's flat extraction give them. Each device is
# {path kind drain gate source bulk}.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts peaks.tcl]

proc classes {d} { list [peaks::is_gm $d] [peaks::is_hv_switch $d] [peaks::is_bank_switch $d] }

test peaks-gm {a gm finger, schematic and extraction: gm only} -body {
    list [classes {xdut.xcore.xgm.xm1 sg13_hv_nmos xdut.dac xdut.gac xdut.t 0}] \
         [classes {xdut.xcore.xm12 sg13_hv_nmos xdut.dac xdut.gac xdut.t 0}] \
         [classes {xdut.xcore.xm13 sg13_hv_nmos xdut.t xdut.gbc xdut.dbc 0}]
} -result {{1 0 0} {1 0 0} {1 0 0}}

test peaks-hv-switch {an hv ground switch, its source on the core's return VSSC or on VSS: not a gm device} -body {
    list [classes {xdut.xcore.xm40 sg13_hv_nmos xdut.xcore.net_10_2_3 xdut.xcore.net_11_2_3 xdut.vssc 0}] \
         [classes {xdut.xcore.xbp.xg_banda_0.xm sg13_hv_nmos xdut.xcore.xbp.xg_banda_0.x xdut.xcore.xbp.xg_banda_0.gi 0 0}] \
         [classes {xm40 sg13_hv_nmos net_10_2_3 net_11_2_3 VSSC VSS}] \
         [classes {xdut.xcore.xm15 sg13_hv_nmos xdut.vssc xdut.xcore.net_n122_27_78_41 xdut.xcore.net_n122_61_78_78 0}]
} -result {{0 1 0} {0 1 0} {0 1 0} {0 1 0}}

test peaks-dummy {a drawn hv dummy, every terminal on VSS: none} -body {
    classes {xdut.xcore.xm2 sg13_hv_nmos 0 0 0 0}
} -result {0 0 0}

test peaks-bank-switch {bank switches by name and by the extractor's generated inner nets} -body {
    list [classes {xdut.xcore.xbp.xu_c3_0.xm sg13_lv_nmos xdut.xcore.xbp.xu_c3_0.xa xdut.xcore.xbp.xu_c3_0.gi xdut.xcore.xbp.xu_c3_0.xb 0}] \
         [classes {xdut.xcore.xm44 sg13_lv_nmos xdut.xcore.xbp_xu_c0_0_xa xdut.xcore.xbp_xu_c0_0_gi xdut.xcore.xbp_xu_c0_0_xb 0}] \
         [classes {xdut.xcore.xm17 sg13_lv_nmos xdut.xcore.net_n73_74_167_38 xdut.xcore.net_n73_955_167_01 xdut.xcore.net_n74_21_167_38 0}]
} -result {{0 0 1} {0 0 1} {0 0 1}}

test peaks-not-switches {drivers on a rail, the tail's devices, MCC and the buffer: not bank switches} -body {
    list [classes {xdut.xcore.xm28 sg13_lv_nmos xdut.xcore.xbs_bn_f3 xdut.xcore.xbs_g_f3 xdut.xcore.xbs_vl 0}] \
         [classes {xdut.xcore.xm3 sg13_lv_nmos xdut.t xdut.xcore.xtail_enb2 xdut.xcore.xtail_nd 0}] \
         [classes {xdut.xcore.xm6 sg13_lv_nmos xdut.xcore.xtail_enb3 xdut.xcore.xtail_ng xdut.xcore.xtail_enb3 0}] \
         [classes {xdut.xbuf.xm1 sg13_lv_nmos xdut.xbuf.o1 xdut.xbuf.i1 xdut.xbuf.s 0}]
} -result {{0 0 0} {0 0 0} {0 0 0} {0 0 0}}

cleanupTests
