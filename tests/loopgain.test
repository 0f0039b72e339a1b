# Middlebrook's double injection (scripts/bench.tcl, bench::loopgain) on a loop whose gain is known:
# each side's gate node x (GA, GB) has an input admittance Yf = 1/Rin + jwCin to ground; each return
# node (GAT, GBT) is a Thevenin source a v(own x) + b v(other x) behind Zr = Rr + jwLr. The probes
# VPRA, VPRB and the injections sit as in the DUT (benches/dut.sp, cells/bhandclip.sp). The loop gain
# is A = (a -+ b) / (1 + Zr Yf), DM with the minus. ngspice writes the same four AC files as the
# tune benches; the test compares the proc's A with the formula at every frequency.
source [file join [file dirname [file normalize [info script]]] fixtures common.tcl]
source [file join $::root scripts bench.tcl]

set ::lg_a 3.0; set ::lg_b -1.0
set ::lg_rin 200.0; set ::lg_cin 0.4e-12; set ::lg_rr 20.0; set ::lg_lr 1.0e-9

proc lg_run {} {
    set deck [file join $::work lg.sp]
    set f [open $deck w]
    puts $f "* known loop for bench::loopgain
.subckt half x y o
RIN x 0 $::lg_rin
CIN x 0 $::lg_cin
EY ny 0 VOL='$::lg_a*v(x) + $::lg_b*v(o)'
RR ny nr $::lg_rr
LR nr y $::lg_lr
.ends
.subckt dut
XA ga gat gb half
XB gb gbt ga half
VPRA gat ga 0
VPRB gbt gb 0
.ends
XDUT dut
IINA 0 xdut.ga dc 0 ac 0
IINB 0 xdut.gb dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter @v.xdut.vpra\[acmag\] = 1
alter @v.xdut.vprb\[acmag\] = 1
alter @v.xdut.vprb\[acphase\] = 180
ac dec 20 1e9 10e9
wrdata $::work/lgdv_0 v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)
destroy all
alter @v.xdut.vprb\[acphase\] = 0
ac dec 20 1e9 10e9
wrdata $::work/lgcv_0 v(xdut.ga) v(xdut.gat) v(xdut.gb) v(xdut.gbt)
destroy all
alter @v.xdut.vpra\[acmag\] = 0
alter @v.xdut.vprb\[acmag\] = 0
alter iina acmag = 1
alter iinb acmag = 1
alter iinb acphase = 180
ac dec 20 1e9 10e9
wrdata $::work/lgdi_0 i(v.xdut.vpra) i(v.xdut.vprb)
destroy all
alter iinb acphase = 0
ac dec 20 1e9 10e9
wrdata $::work/lgci_0 i(v.xdut.vpra) i(v.xdut.vprb)
.endc
.end"
    close $f
    exec ngspice -b $deck > [file join $::work lg.log] 2>@1
}

# largest relative error of the proc's A against the formula, over the sweep
proc lg_err {mode} {
    set k [expr {$mode eq "d" ? $::lg_a - $::lg_b : $::lg_a + $::lg_b}]
    lassign [bench::loopgain $::work $mode 0] fr gain
    set worst 0.0
    foreach f $fr g $gain {
        set w [expr {2 * acos(-1) * $f}]
        set zy [bench::cmul [list $::lg_rr [expr {$w * $::lg_lr}]] [list [expr {1.0 / $::lg_rin}] [expr {$w * $::lg_cin}]]]
        set want [bench::cdiv [list $k 0.0] [bench::cadd {1.0 0.0} $zy]]
        set e [expr {[bench::cabs [bench::csub $g $want]] / [bench::cabs $want]}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

test loopgain-dm {bench::loopgain: DM loop gain of a known loop within 1e-6} -setup lg_run -body {
    expr {[lg_err d] < 1e-6}
} -result 1
test loopgain-cm {bench::loopgain: CM loop gain of a known loop within 1e-6} -body {
    expr {[lg_err c] < 1e-6}
} -result 1

cleanupTests
